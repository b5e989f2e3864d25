# Sensitising states from the netlist
import itertools
from dataclasses import dataclass, field

from plumbdelay.cells import NetlistError

SENSES = ("negative_unate", "positive_unate")


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    side: dict = field(default_factory=dict, hash=False)
    when: str = ""

    def __post_init__(self):
        if self.sense not in SENSES:
            raise NetlistError(f"{self.cell} {self.pin}: sense {self.sense!r} is not one of {', '.join(SENSES)}")

    @property
    def edges(self):
        """Output edge for the rising input and for the falling input."""
        return ("fall", "rise") if self.sense == "negative_unate" else ("rise", "fall")

    @property
    def label(self):
        text = f"{self.pin} to {self.output}"
        return f"{text} when {self.when}" if self.when else text

    @property
    def folder(self):
        if not self.when:
            return self.pin
        return self.pin + "." + self.when.replace("&", "_").replace("!", "n")


def logic(subckt, levels):
    """Static net levels for given input levels, from conducting paths to the rails."""
    nets = {"VDD": 1, "VSS": 0, **levels}
    while True:
        on = [d for d in subckt.devices if nets.get(d.gate) == (1 if d.kind == "nmos" else 0)]
        found = {}
        for rail in ("VDD", "VSS"):
            reached, pending = set(), [rail]
            while pending:
                net = pending.pop()
                for device in on:
                    if net not in (device.drain, device.source):
                        continue
                    other = device.source if net == device.drain else device.drain
                    if other in reached or other in ("VDD", "VSS") or other in levels:
                        continue
                    reached.add(other)
                    pending.append(other)
            for net in reached:
                if net in found and found[net] != nets[rail]:
                    raise NetlistError(f"{subckt.name}: {net} is driven to both rails at {levels}")
                found[net] = nets[rail]
        if all(nets.get(net) == level for net, level in found.items()):
            return nets
        nets.update(found)


def arcs(kit, cell):
    """Every sensitised arc of a cell, one per state of the other inputs."""
    subckt = kit.subckt(cell)
    inputs, outputs = subckt.inputs(), subckt.outputs()
    found = []
    for output, pin in itertools.product(outputs, inputs):
        others = [p for p in inputs if p != pin]
        for state in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, state))
            low = logic(subckt, {**side, pin: 0}).get(output)
            high = logic(subckt, {**side, pin: 1}).get(output)
            if low is None or high is None:
                raise NetlistError(f"{cell}: {output} floats with {pin} and {side}")
            if low == high:
                continue
            sense = "negative_unate" if high == 0 else "positive_unate"
            when = "&".join(p if level else "!" + p for p, level in side.items())
            found.append(Arc(cell, pin, output, sense, side, when))
    if not found:
        raise NetlistError(f"{cell}: no input switches an output")
    return found
