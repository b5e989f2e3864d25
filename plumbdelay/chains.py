# Stage chains of arcs
from dataclasses import dataclass

from plumbdelay import stacks, states


class ChainError(RuntimeError):
    pass


def state_key(output, moving, static):
    """Name of a stage state: output.moving.static, each static input named when high and with an n
    when low (Y.B1.nA1_A2)."""
    key = f"{output}.{moving}"
    if static:
        key += "." + "_".join(net if level else "n" + net for net, level in static)
    return key


@dataclass(frozen=True)
class Link:
    """One stage of an arc's chain for one input edge."""
    stage: object      # cells.Stage
    driving: str       # the input net whose edge drives the stage
    input_edge: str    # that net's edge
    turning_on: stacks.Stack
    turning_off: stacks.Stack
    static: tuple      # the stage's other inputs at their levels after the edge

    @property
    def output(self):
        return self.stage.output

    @property
    def output_edge(self):
        return "fall" if self.input_edge == "rise" else "rise"

    @property
    def key(self):
        """The key of the stage state's capacitance plane."""
        return state_key(self.output, self.driving, self.static)


def _network(subckt, output, levels, before, after, cell, label):
    """The devices that conduct from a stage output to its rail at the given levels, as a stack whose
    switching device is the one whose gate the edge moves."""
    kind, found = stacks.chain(subckt, output, levels)
    switched = [d for level in found for d in level if before.get(d.gate) != after.get(d.gate)]
    if len(switched) != 1:
        names = "/".join("+".join(d.name for d in level) for level in found)
        raise ChainError(f"{cell} {label}: {len(switched)} devices of {names} switch at once, expected one")
    return stacks.Stack(cell, kind, output, found, switched[0].name)


def chain(kit, cell, arc, input_edge):
    """The stages from an arc's pin to its output that the input edge switches, in signal order, each
    with the input that drives it.

    The input that drives a stage is the gate of the one device that switches in the network that
    turns on. Another input of the stage may move too (mux2_1's S and Sb), but its devices lie in
    branches that stay off, so it is held at its level after the edge.
    """
    subckt = kit.subckt(cell)
    start = 0 if input_edge == "rise" else 1
    before = states.logic(subckt, {**arc.side, arc.pin: start})
    after = states.logic(subckt, {**arc.side, arc.pin: 1 - start})
    links, edges = [], {arc.pin: input_edge}
    for stage in subckt.stages():
        if None in (before.get(stage.output), after.get(stage.output)):
            raise ChainError(f"{cell}: {stage.output} floats in the arc {arc.label}")
        if before[stage.output] == after[stage.output]:
            continue
        label = f"{arc.label} {input_edge} input"
        turning_on = _network(subckt, stage.output, after, before, after, cell, label)
        turning_off = _network(subckt, stage.output, before, before, after, cell, label)
        driving = turning_on.gate
        if turning_off.gate != driving:
            raise ChainError(f"{cell} {label}: {stage.output} turns on through {driving} and off through "
                             f"{turning_off.gate}")
        if driving not in edges:
            raise ChainError(f"{cell} {label}: {stage.output} is driven by {driving}, which no earlier stage moves")
        static = tuple((net, after[net]) for net in stage.inputs if net != driving)
        links.append(Link(stage, driving, edges[driving], turning_on, turning_off, static))
        edges[stage.output] = "fall" if edges[driving] == "rise" else "rise"
    if not links or links[-1].output != arc.output:
        raise ChainError(f"{cell} {arc.label}: the chain does not end at {arc.output}")

    # keep the stages on the path from the pin to the output; a stage that switches beside it
    # (mux2_1's select inverter when S drives net6 itself) is left out
    by_output = {link.output: link for link in links}
    path, net = [], arc.output
    while net != arc.pin:
        path.append(by_output[net])
        net = by_output[net].driving
    return path[::-1]
