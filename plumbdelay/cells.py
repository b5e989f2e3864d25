# Cell topology from the kit netlist
import re
from dataclasses import dataclass, field
from pathlib import Path

SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int
    params: tuple

    @property
    def kind(self):
        return DEVICE_MODELS[self.model]

    @property
    def size(self):
        """Key of a device size: polarity, width, length and fingers."""
        return (self.kind, round(self.w * 1e9), round(self.l * 1e9), self.ng)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: Path | None = None

    @property
    def supplies(self):
        return [p for p in self.ports if p in ("VDD", "VSS")]

    @property
    def signals(self):
        return [p for p in self.ports if p not in ("VDD", "VSS")]

    def driving(self, net):
        """Devices whose drain or source is the net."""
        return [d for d in self.devices if net in (d.drain, d.source)]

    def outputs(self):
        """Ports that are a device's drain or source and no device's gate."""
        gates = {d.gate for d in self.devices}
        return [p for p in self.signals if p not in gates and self.driving(p)]

    def inputs(self):
        return [p for p in self.signals if p not in self.outputs()]


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.strip())
    if not match:
        raise NetlistError(f"value {text!r} not understood")
    return float(match.group(1)) * SI[match.group(2)]


def read_subckt(path, cell):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"netlist {path} not found")
    lines = _joined(path.read_text(errors="replace"))
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            body = Subckt(cell, words[2:], source=path)
            continue
        if body is None:
            continue
        if head == ".ends":
            if not body.devices:
                raise NetlistError(f"{path}: {cell} has no devices")
            return body
        if head.startswith("x"):
            body.devices.append(_device(words, path, cell))
        elif not head.startswith("*"):
            raise NetlistError(f"{path}: {cell}: line not understood: {line[:80]}")
    if body is None:
        raise NetlistError(f"unknown cell {cell!r}: not in {path}")
    raise NetlistError(f"{path}: {cell} has no .ends")


def _joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _device(words, path, cell):
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5 or nets[4] not in DEVICE_MODELS:
        raise NetlistError(f"{path}: {cell}: device line not understood: {' '.join(words)[:80]}")
    try:
        return Device(words[0], nets[0], nets[1], nets[2], nets[3], nets[4],
                      number(params["w"]), number(params["l"]), int(float(params.get("ng", "1"))),
                      tuple(sorted(params.items())))
    except KeyError as missing:
        raise NetlistError(f"{path}: {cell}: {words[0]} lacks {missing}") from None
