# Cell topology from the kit netlist
import re
from dataclasses import dataclass, field
from pathlib import Path

SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = ("VDD", "VSS")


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
    line: str = field(default="", compare=False)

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

    def stages(self):
        """Channel-connected stages in the order the signal passes them, from the cell inputs on."""
        components = _components(self.devices)
        gates = [{d.gate for d in devices} for devices, _ in components]
        stages = []
        for number, (devices, nets) in enumerate(components):
            elsewhere = set().union(*(g for k, g in enumerate(gates) if k != number))
            outputs = [net for net in sorted(nets, key=_natural) if net in self.signals or net in elsewhere]
            names = ", ".join(d.name for d in devices)
            if len(outputs) != 1:
                found = f"{len(outputs)} ({', '.join(outputs)})" if outputs else "none"
                raise NetlistError(f"{self.source}: {self.name}: the stage of {names} must have exactly one "
                                   f"output net (a cell port or another stage's gate), found {found}")
            stages.append((outputs[0], devices, nets))
        return _ordered(self, stages)


@dataclass(frozen=True)
class Stage:
    cell: str
    output: str
    devices: tuple
    inputs: tuple
    internal: tuple

    @property
    def name(self):
        return f"{self.cell}_{self.output}"

    @property
    def ports(self):
        return (self.output, *self.inputs, *RAILS)

    def text(self):
        """The stage as a subcircuit of its own, every device line as the netlist gives it."""
        missing = [d.name for d in self.devices if not d.line]
        if missing:
            raise NetlistError(f"{self.cell}: no netlist line for {', '.join(missing)}")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.line for d in self.devices]
        return "\n".join(lines + [".ends"]) + "\n"


def _natural(net):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", net)]


def _components(devices):
    """Groups of devices joined through drain and source nets other than the rails, with those nets."""
    groups = []
    for device in devices:
        nets = {device.drain, device.source} - set(RAILS)
        joined = [group for group in groups if group[1] & nets]
        merged = ([device], set(nets))
        for group in joined:
            groups.remove(group)
            merged = (group[0] + merged[0], group[1] | merged[1])
        groups.append(merged)

    # keep the netlist order of the devices
    order = {device.name: number for number, device in enumerate(devices)}
    groups = [(tuple(sorted(found, key=lambda d: order[d.name])), nets) for found, nets in groups]
    return sorted(groups, key=lambda group: order[group[0][0].name])


def _ordered(subckt, found):
    """Stages with their inputs, each placed after the stages that drive its gates."""
    driven = {output: number for number, (output, _, _) in enumerate(found)}
    pending, stages, done = list(range(len(found))), [], set()
    while pending:
        ready = [number for number in pending
                 if all(driven[d.gate] in done or d.gate == found[number][0]
                        for d in found[number][1] if d.gate in driven)]
        if not ready:
            raise NetlistError(f"{subckt.source}: {subckt.name}: stages {', '.join(found[k][0] for k in pending)} "
                               f"drive each other's gates")
        number = ready[0]
        pending.remove(number)
        done.add(number)
        output, devices, nets = found[number]

        # name the cell inputs in port order, then the nets of earlier stages
        gates = {d.gate for d in devices} - set(RAILS)
        for gate in gates:
            if gate not in subckt.signals and gate not in driven:
                raise NetlistError(f"{subckt.source}: {subckt.name}: gate net {gate} of the stage of {output} "
                                   f"is neither a port nor a stage output")
        inputs = [p for p in subckt.ports if p in gates]
        inputs += sorted((g for g in gates if g not in inputs), key=lambda g: driven[g])
        internal = sorted(nets - {output}, key=_natural)
        stages.append(Stage(subckt.name, output, devices, tuple(inputs), tuple(internal)))
    return stages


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
    for line, raw in lines:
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
            body.devices.append(_device(words, path, cell, raw))
        elif not head.startswith("*"):
            raise NetlistError(f"{path}: {cell}: line not understood: {line[:80]}")
    if body is None:
        raise NetlistError(f"unknown cell {cell!r}: not in {path}")
    raise NetlistError(f"{path}: {cell} has no .ends")


def _joined(text):
    """Logical lines with continuations joined, each with its text as written."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + raw[1:], lines[-1][1] + "\n" + raw)
        else:
            lines.append((raw, raw))
    return lines


def _device(words, path, cell, raw=""):
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5 or nets[4] not in DEVICE_MODELS:
        raise NetlistError(f"{path}: {cell}: device line not understood: {' '.join(words)[:80]}")
    try:
        return Device(words[0], nets[0], nets[1], nets[2], nets[3], nets[4],
                      number(params["w"]), number(params["l"]), int(float(params.get("ng", "1"))),
                      tuple(sorted(params.items())), raw.rstrip())
    except KeyError as missing:
        raise NetlistError(f"{path}: {cell}: {words[0]} lacks {missing}") from None
