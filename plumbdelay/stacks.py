# Series stacks
import argparse
import csv
import dataclasses
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import elementwise, least_squares

from plumbdelay import devices, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.devices import FitError, Law, SmoothLaw
from plumbdelay.kit import Kit, KitError

BUILD = devices.BUILD
DECK = "stack_sweep.sp"
STACK_TABLE = "stacks.dat"
BODY_TABLE = "body.dat"
RAILS = ("VDD", "VSS")
FORMS = ("hard", "smooth")
LABEL = re.compile(r"(nmos|pmos)_w(\d+)_l(\d+)_ng(\d+)")

# Source levels of the body-effect sweep, from 0 to VDD / 2 in VDD / 12 steps. An upper device of
# the cells' stacks sits a few hundred millivolts above the rail at most.
BODY_LEVELS = 7

# The reduction's current at VGS = VDS = VDD must lie within 16 % of the direct fit's. Both are fits
# of the same law, and one device's law misses its own sweep by up to 8 % in saturation (the hard
# law's worst in devices.csv at tt, ss and ff), so two such misses of opposite sign add up to 16 %.
BOUND = 0.16


class StackError(RuntimeError):
    pass


# topology
@dataclass(frozen=True)
class Stack:
    """A conducting series chain from a stage output to its rail, one tuple of parallel devices a
    level, the first level at the output."""
    cell: str
    kind: str
    output: str
    levels: tuple
    switching: str

    @property
    def position(self):
        return next(number for number, level in enumerate(self.levels, 1)
                    if any(d.name == self.switching for d in level))

    @property
    def gate(self):
        return self.device(self.switching).gate

    @property
    def rail(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def circuit(self):
        """Key of the stack as a circuit: cell, device lines by level and the switching position.
        Stacks of a cell with equal keys sweep and reduce alike."""
        lines = "/".join("+".join(sorted(_params(d) for d in level)) for level in self.levels)
        return f"{self.cell}:{self.kind}:{lines}:{self.position}"

    @property
    def devices(self):
        return "/".join("+".join(d.name for d in level) for level in self.levels)

    def device(self, name):
        return next(d for level in self.levels for d in level if d.name == name)


@dataclass(frozen=True)
class Use:
    """A stack in one arc state: the input edge that turns it on and the cell output's edge."""
    arc: object
    input_edge: str
    output_edge: str
    stack: Stack

    @property
    def state(self):
        return self.arc.when or "-"


def stage_outputs(subckt):
    """Nets that devices drive and that are a cell port or another device's gate."""
    driven = {net for d in subckt.devices for net in (d.drain, d.source)} - set(RAILS)
    gates = {d.gate for d in subckt.devices}
    return sorted(net for net in driven if net in subckt.signals or net in gates)


def chain(subckt, output, levels):
    """The devices that conduct from a stage output to its rail at given net levels, by level."""
    kind = "nmos" if levels[output] == 0 else "pmos"
    rail = "VSS" if kind == "nmos" else "VDD"
    on = [d for d in subckt.devices
          if d.kind == kind and levels.get(d.gate) == (1 if kind == "nmos" else 0)]

    # devices on some conducting path to the rail
    conducting = set()

    def walk(net, path, seen):
        for device in on:
            if net not in (device.drain, device.source) or device.name in path:
                continue
            other = device.source if net == device.drain else device.drain
            if other == rail:
                conducting.update(path + (device.name,))
            elif other not in RAILS and other not in seen:
                walk(other, path + (device.name,), seen | {other})
    walk(output, (), {output})

    # group into levels of parallel devices between two nets
    found, net, used = [], output, set()
    while net != rail:
        step = [d for d in on if d.name in conducting and d.name not in used and net in (d.drain, d.source)]
        if not step:
            raise StackError(f"{subckt.name}: no conducting path from {output} to {rail} at {levels}")
        following = {d.source if net == d.drain else d.drain for d in step}
        if len(following) != 1:
            raise StackError(f"{subckt.name}: the path from {output} to {rail} branches at {net} "
                             f"({', '.join(d.name for d in step)}), not a series chain")
        used.update(d.name for d in step)
        found.append(tuple(step))
        net = following.pop()
    return kind, tuple(found)


def uses(kit, cell):
    """Every stack of two or more levels that an arc of the cell turns on, per state and input edge."""
    subckt = kit.subckt(cell)
    outputs = stage_outputs(subckt)
    found = []
    for arc in states.arcs(kit, cell):
        for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
            start = 0 if input_edge == "rise" else 1
            before = states.logic(subckt, {**arc.side, arc.pin: start})
            after = states.logic(subckt, {**arc.side, arc.pin: 1 - start})
            for net in outputs:
                if before.get(net) == after.get(net):
                    continue
                kind, levels = chain(subckt, net, after)
                if len(levels) < 2:
                    continue
                switched = [d for level in levels for d in level if before.get(d.gate) != after.get(d.gate)]
                names = "/".join("+".join(d.name for d in level) for level in levels)
                if len(switched) != 1:
                    raise StackError(f"{cell} {arc.label}: {len(switched)} devices of the stack {names} switch "
                                     f"at once, expected one")
                level = next(level for level in levels if switched[0] in level)
                if len(level) != 1:
                    raise StackError(f"{cell} {arc.label}: {switched[0].name} switches beside a device that "
                                     f"is already on in the stack {names}")
                found.append(Use(arc, input_edge, output_edge, Stack(cell, kind, net, levels, switched[0].name)))
    return found


def library_uses(kit, cells):
    found = []
    for cell in cells:
        found += uses(kit, cell)
    return found


def circuits(found):
    """One stack of each circuit key, in the order found."""
    stacks = {}
    for use in found:
        stacks.setdefault(use.stack.circuit, use.stack)
    return list(stacks.values())


# sweep deck
@dataclass(frozen=True)
class Column:
    label: str


def _params(device):
    return " ".join(f"{k}={v}" for k, v in device.params if k in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))


def stack_lines(stack, number):
    """One stack with its rail at 0, its top behind a current meter on the VDS source and every gate
    but the switching one held on."""
    side = "n" if stack.kind == "nmos" else "p"
    top = f"t{number}"

    def node(net):
        if net == stack.output:
            return top
        if net == stack.rail:
            return "0"
        return f"s{number}_{net}"
    lines = [f"vs{number} d{side} {top} 0" if side == "n" else f"vs{number} {top} d{side} 0"]
    for level in stack.levels:
        for device in level:
            gate = f"g{side}" if device.name == stack.switching else f"on{side}"
            lines.append(f"x{number}_{device.name.lower()} {node(device.drain)} {gate} {node(device.source)} 0 "
                         f"{device.model} {_params(device)}")
    return lines


def raised_lines(device, number, levels):
    """One copy of a device size for each source level, gate and drain referred to the source."""
    side = "n" if device.kind == "nmos" else "p"
    sign = 1.0 if side == "n" else -1.0
    lines = []
    for step, level in enumerate(levels):
        name = f"{number}_{step}"
        lines += [f"vr{name} r{name} 0 {sign * level:.9g}",
                  f"eg{name} g{name} r{name} g{side} 0 1",
                  f"ed{name} e{name} r{name} d{side} 0 1",
                  f"vb{name} e{name} b{name} 0",
                  f"xb{name} b{name} g{name} r{name} 0 {device.model} {_params(device)}"]
    return lines


def body_levels(vdd):
    return np.linspace(0.0, vdd / 2, BODY_LEVELS)


def stack_sizes(stacks):
    """One device of each size that the stacks hold, by size label."""
    sizes = {}
    for stack in stacks:
        for level in stack.levels:
            for device in level:
                sizes.setdefault(size_label(device), device)
    return sizes


def size_label(device):
    return devices.Size(device.kind, device.w, device.l, device.ng, ()).label


def sweep_deck(corner, stacks, sizes):
    lines, raised = [], []
    for number, stack in enumerate(stacks):
        lines += stack_lines(stack, number)
    for number, device in enumerate(sizes.values()):
        raised += raised_lines(device, number, body_levels(corner.vdd))
    body_vectors = [f"i(vb{number}_{step})" for number in range(len(sizes)) for step in range(BODY_LEVELS)]
    return spice.fill(spice.template(DECK), section=corner.section, temp=corner.temp, vdd=corner.vdd,
                      stacks="\n".join(lines), raised="\n".join(raised), low=-devices.OVERSHOOT,
                      high=round(corner.vdd + devices.OVERSHOOT, 6), step=devices.STEP,
                      stack_table=STACK_TABLE, stack_vectors=" ".join(f"i(vs{k})" for k in range(len(stacks))),
                      body_table=BODY_TABLE, body_vectors=" ".join(body_vectors))


def run_sweeps(kit, corner, stacks, run_dir):
    """One ngspice session per corner: every stack, and every stack size at each source level.

    Returns the stack sweeps by circuit key, the raised sweeps of each size label by source level,
    and the session's seconds.
    """
    sizes = stack_sizes(stacks)
    run_dir = Path(run_dir)
    started = time.time()
    stdout = spice.run(kit, sweep_deck(corner, stacks, sizes), run_dir, DECK)
    seconds = time.time() - started
    points = int(spice.results(stdout, run_dir / DECK, ["points"])[0][1])
    return (*read_tables(run_dir, stacks, sizes, corner.vdd, points), seconds)


def read_tables(run_dir, stacks, sizes, vdd, points=None):
    """The stack and raised sweeps of one session; a missing, short or garbled table raises FitError."""
    columns = [Column(stack.circuit) for stack in stacks]
    swept = devices.read_sweeps(Path(run_dir) / STACK_TABLE, columns, vdd, points)
    columns = [Column(f"{label}@{step}") for label in sizes for step in range(BODY_LEVELS)]
    raised = devices.read_sweeps(Path(run_dir) / BODY_TABLE, columns, vdd, points)
    return swept, {label: [raised[f"{label}@{step}"] for step in range(BODY_LEVELS)] for label in sizes}


# body effect
@dataclass(frozen=True)
class Body:
    """Threshold shift with the source raised V_SB above the bulk: gamma (sqrt(2 phi + V_SB) - sqrt(2 phi))."""
    gamma: float = 0.0
    phi2: float = 0.6

    def shift(self, vsb):
        vsb = np.maximum(np.asarray(vsb, dtype=float), 0.0)
        return self.gamma * (np.sqrt(self.phi2 + vsb) - math.sqrt(self.phi2))


def threshold_shifts(law, sweeps, vdd):
    """The threshold that best fits each raised sweep with the law's other parameters held, less the
    one at the rail."""
    thresholds = []
    for vgs, vds, current in sweeps:
        grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
        window = (grid_vds >= 0) & (grid_vds <= vdd + 1e-9)
        full = float(np.max(np.abs(current[window])))
        if not np.isfinite(full) or full <= 0:
            raise FitError("raised sweep has no current")

        def residual(vth):
            shifted = dataclasses.replace(law, vth=float(vth[0]))
            return (shifted.current(grid_vgs[window], grid_vds[window]) - current[window]) / full
        result = least_squares(residual, [law.vth], bounds=([0.0], [vdd]), xtol=1e-12)
        thresholds.append(float(result.x[0]))
    return np.array(thresholds) - thresholds[0]


def fit_body(levels, shifts, size):
    """gamma and 2 phi of the threshold shifts of a size (by label) at the source levels."""
    levels, shifts = np.asarray(levels), np.asarray(shifts)
    if np.any(np.diff(shifts) <= 0):
        raise FitError(f"{size}: the threshold does not rise with the source level ({np.round(shifts * 1e3, 2)} mV "
                       f"at {np.round(levels, 3)} V)")

    def residual(values):
        return Body(*values).shift(levels) - shifts
    result = least_squares(residual, [0.3, 0.8], bounds=([0.0, 0.1], [3.0, 3.0]), xtol=1e-12)
    if not result.success:
        raise FitError(f"{size}: body-effect fit did not converge: {result.message}")
    return Body(*map(float, result.x))


# series solution
@dataclass(frozen=True)
class Part:
    """One device of a stack as the reduction sees it: its law, a drive scale and its body effect."""
    name: str
    law: Law
    drive: float = 1.0
    body: Body = Body()


def level_current(level, gate, top, bottom):
    """Current of one level of parallel parts, gate and both ends measured from the rail."""
    total = 0.0
    for part in level:
        total = total + part.drive * part.law.current(gate - bottom - part.body.shift(bottom), top - bottom)
    return total


def solve(levels, gates, drain):
    """Current through a chain of levels and the voltage below each level but the last.

    The node below the top level lies where the top level's current (falling with the node) meets
    the current of the rest of the chain (rising with it), found by Chandrupatla's bracketing
    search, one per level. The body effect of a part that conducts backwards is left out, as in the
    laws.
    """
    drain = np.asarray(drain, dtype=float)
    if len(levels) == 1:
        return level_current(levels[0], gates[0], drain, 0.0), []
    shape = np.broadcast_shapes(drain.shape, *(np.shape(gate) for gate in gates))
    drain = np.broadcast_to(drain, shape)
    gates = [np.broadcast_to(np.asarray(gate, dtype=float), shape) for gate in gates]

    def excess(node, drain, *gates):
        return level_current(levels[0], gates[0], drain, node) - solve(levels[1:], gates[1:], node)[0]

    # The node lies between the rail and the drain, below the rail when the chain conducts
    # backwards. Where either end carries no current (a hard law below threshold) that end is the
    # node.
    low, high = np.minimum(drain, 0.0), np.maximum(drain, 0.0)
    at_low, at_high = excess(low, drain, *gates), excess(high, drain, *gates)
    node = np.where(at_low > 0, high, low)
    search = (at_low > 0) & (at_high < 0)
    if np.any(search):
        found = elementwise.find_root(excess, (low[search], high[search]),
                                      args=(drain[search], *(gate[search] for gate in gates)))
        if not np.all(found.success):
            raise StackError(f"the series solution did not settle at {np.count_nonzero(~found.success)} points")
        node[search] = found.x
    current, below = solve(levels[1:], gates[1:], node)
    return current, [node] + below


# reduction
@dataclass(frozen=True)
class Chain:
    """Levels of parts from the output down, with the switching part alone at its position (from 1)."""
    levels: tuple
    position: int
    vdd: float

    @property
    def switching(self):
        return self.levels[self.position - 1][0]

    def gates(self, gate):
        return [gate if number == self.position else self.vdd for number in range(1, len(self.levels) + 1)]

    def current(self, gate, drain):
        return solve(self.levels, self.gates(gate), drain)[0]


def reduce(chain, vgs, vds):
    """One law of the parts' form, fitted to the chain's series solution over the sweep grid the way
    a single device is fitted to its ngspice sweep; a chain of one part is its own equivalent."""
    if len(chain.levels) == 1 and len(chain.levels[0]) == 1:
        part = chain.switching
        return dataclasses.replace(part.law, B=part.law.B * part.drive)
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    current = chain.current(grid_vgs, grid_vds)
    hard = devices.fit_hard(vgs, vds, current, chain.vdd)
    if not isinstance(chain.switching.law, SmoothLaw):
        return hard
    return devices.fit_smooth(vgs, vds, current, chain.vdd, hard)


def missing_laws(stacks, laws, path):
    """Raise FitError naming the first device whose size has no law in the fit file."""
    for stack in stacks:
        for level in stack.levels:
            for device in level:
                if size_label(device) not in laws:
                    raise FitError(f"fit file {path} holds no law of {size_label(device)}, the size of "
                                   f"{stack.cell} {device.name}")


def parts(stack, laws, bodies):
    """The stack's levels as parts of one form, from the laws and body terms by size label.

    Each law is scaled by its device's W/L over that of the size it was fitted at. Every device of
    the six cells has a fitted size of its own, so the scale is 1 there.
    """
    levels = []
    for level in stack.levels:
        found = []
        for device in level:
            label = size_label(device)
            width, length = round(device.w * 1e9), round(device.l * 1e9)
            _, fitted_width, fitted_length, _ = LABEL.fullmatch(label).groups()
            drive = (width / length) / (int(fitted_width) / int(fitted_length))
            found.append(Part(device.name, laws[label], drive, bodies[label]))
        levels.append(tuple(found))
    return tuple(levels)


# stage
def reduce_circuit(stack, laws, bodies, vdd, sweep):
    """Reduction of one stack in both forms, and the direct fits to its ngspice sweep."""
    vgs, vds, current = sweep
    found = {}
    for form in FORMS:
        chain = Chain(parts(stack, laws[form], bodies), stack.position, vdd)
        found[("reduction", form)] = reduce(chain, vgs, vds)
    hard = devices.fit_hard(vgs, vds, current, vdd)
    found[("direct", "hard")] = hard
    found[("direct", "smooth")] = devices.fit_smooth(vgs, vds, current, vdd, hard)
    return found


def swept_current(sweep, gate, drain, name):
    """Current of a stack's sweep (named by its stack) at a point of its grid."""
    vgs, vds, current = sweep
    row, column = int(np.argmin(np.abs(vgs - gate))), int(np.argmin(np.abs(vds - drain)))
    if abs(vgs[row] - gate) > 1e-9 or abs(vds[column] - drain) > 1e-9:
        raise StackError(f"{name}: the sweep has no point at VGS = {gate:.9g} V, VDS = {drain:.9g} V")
    return float(current[row, column])


def relative_error(value, reference):
    return value / reference - 1.0


def within(value, reference, bound=BOUND):
    """Whether a current lies within the bound of the reference, the bound itself included."""
    return abs(relative_error(value, reference)) <= bound


def rows(found, reduced, swept, corner):
    """One row per stack use and form, currents in uA."""
    vdd = corner.vdd
    table = []
    for use in found:
        stack = use.stack
        for form in FORMS:
            reduction = reduced[stack.circuit][("reduction", form)]
            direct = reduced[stack.circuit][("direct", form)]
            sweep, name = swept[stack.circuit], f"{stack.cell} {stack.kind} {stack.devices}"
            full = ([float(law.current(vdd, vdd)) for law in (reduction, direct)]
                    + [swept_current(sweep, vdd, vdd, name)])
            middle = ([float(law.current(vdd / 2, vdd / 2)) for law in (reduction, direct)]
                      + [swept_current(sweep, vdd / 2, vdd / 2, name)])
            table.append({
                "corner": corner.name, "cell": use.arc.cell, "arc": f"{use.arc.pin} to {use.arc.output}",
                "output_edge": use.output_edge, "state": use.state, "stage_net": stack.output,
                "stack": f"{stack.kind} {stack.devices}", "switching": stack.switching, "gate": stack.gate,
                "position": stack.position,
                "form": form, "reduction_ua": full[0] * 1e6, "direct_ua": full[1] * 1e6, "spice_ua": full[2] * 1e6,
                "error_pct": relative_error(full[0], full[1]) * 100,
                "spice_error_pct": relative_error(full[0], full[2]) * 100,
                "ok": within(full[0], full[1]),
                "mid_reduction_ua": middle[0] * 1e6, "mid_direct_ua": middle[1] * 1e6, "mid_spice_ua": middle[2] * 1e6,
                "mid_error_pct": relative_error(middle[0], middle[1]) * 100})
    return table


def law_rows(stacks, reduced, corner):
    table = []
    for stack in stacks:
        for (source, form), law in reduced[stack.circuit].items():
            row = {"corner": corner.name, "cell": stack.cell, "stack": f"{stack.kind} {stack.devices}",
                   "switching": stack.switching, "position": stack.position, "source": source, "form": form}
            row.update({name: getattr(law, name, 0.0) for name in devices.SMOOTH_PARAMETERS})
            table.append(row)
    return table


def body_rows(sizes, shifts, bodies, corner):
    table = []
    for label in sizes:
        for level, shift in zip(body_levels(corner.vdd), shifts[label]):
            table.append({"corner": corner.name, "size": label, "vsb_v": level, "shift_mv": shift * 1e3,
                          "fit_mv": float(bodies[label].shift(level)) * 1e3, "gamma": bodies[label].gamma,
                          "phi2_v": bodies[label].phi2})
    return table


def _severity(row):
    return abs(row["error_pct"]), row["error_pct"], row["corner"], row["form"], row["state"], row["stack"]


def misses(table):
    """One phrase per arc and edge whose stack misses the bound, the worst form and state of each,
    worst first."""
    worst = {}
    for row in table:
        if row["ok"]:
            continue
        name = f"{row['cell']} {row['arc']} {row['output_edge']}"
        if name not in worst or _severity(row) > _severity(worst[name]):
            worst[name] = row

    # worst first, ties by name
    ordered = sorted(worst.items(), key=lambda item: (-abs(item[1]["error_pct"]), item[0]))
    return [f"{name}: reduction {row['reduction_ua']:.1f} uA against the direct fit's {row['direct_ua']:.1f} uA "
            f"at VGS = VDS = VDD, {row['error_pct']:+.1f} %, past {BOUND * 100:g} % ({row['corner']}, {row['form']} "
            f"form, {row['stack']}, state {row['state']})" for name, row in ordered]


def check_corner(kit, corner_name, cells, build=BUILD, workers=None, log=print):
    corner = kit.corner(corner_name)
    vdd = corner.vdd

    # stacks and fits first, so that a missing input stops before ngspice
    found = library_uses(kit, cells)
    if not found:
        raise StackError(f"no series stack in {', '.join(cells)}")
    stacks = circuits(found)
    laws = {form: devices.load_laws(corner.name, build, form) for form in FORMS}
    for form in FORMS:
        missing_laws(stacks, laws[form], Path(build) / "fit" / corner.name / "devices.csv")

    # one session for the stacks and the raised sizes
    swept, raised, seconds = run_sweeps(kit, corner, stacks, Path(build) / "run" / "stacks" / corner.name)
    log(f"stacks {corner.name}: {len(stacks)} stacks of {len(found)} arc states and {len(raised)} sizes at "
        f"{BODY_LEVELS} source levels swept, ngspice {seconds:.1f} s")

    # body effect per size
    shifts, bodies = {}, {}
    for label, sweeps in raised.items():
        shifts[label] = threshold_shifts(laws["hard"][label], sweeps, vdd)
        bodies[label] = fit_body(body_levels(vdd), shifts[label], label)
        worst = np.max(np.abs(bodies[label].shift(body_levels(vdd)) - shifts[label]))
        log(f"stacks {corner.name} {label}: VTH rises {shifts[label][-1] * 1e3:.1f} mV at V_SB = {vdd / 2:g} V, "
            f"gamma {bodies[label].gamma:.4f} V^0.5, 2 phi {bodies[label].phi2:.4f} V, fit within "
            f"{worst * 1e3:.3f} mV")

    # reductions and direct fits, one job per stack
    started = time.time()
    with spice.pool(workers) as executor:
        jobs = {stack.circuit: executor.submit(reduce_circuit, stack, laws, bodies, vdd, swept[stack.circuit])
                for stack in stacks}
        reduced = {key: job.result() for key, job in jobs.items()}
    log(f"stacks {corner.name}: {len(stacks)} stacks reduced and fitted in {time.time() - started:.1f} s")

    table = rows(found, reduced, swept, corner)
    for row in table:
        log(f"stacks {corner.name} {row['cell']} {row['arc']} {row['output_edge']} ({row['state']}, {row['stack']}, "
            f"{row['switching']} at {row['position']}) {row['form']}: reduction {row['reduction_ua']:.2f} uA, "
            f"direct {row['direct_ua']:.2f} uA ({row['error_pct']:+.2f} %), ngspice {row['spice_ua']:.2f} uA "
            f"({row['spice_error_pct']:+.2f} %); at VDD/2 {row['mid_reduction_ua']:.3f}, {row['mid_direct_ua']:.3f} "
            f"and {row['mid_spice_ua']:.3f} uA; {'ok' if row['ok'] else 'MISS'}")
    report = Path(build) / "report"
    devices.write_rows(report / f"stacks_{corner.name}.csv", table)
    devices.write_rows(report / f"stacks_body_{corner.name}.csv", body_rows(raised, shifts, bodies, corner))
    # every stack that an arc uses gets its circuit's laws, under its own device names
    named = list({(use.stack.cell, use.stack.devices, use.stack.switching): use.stack for use in found}.values())
    devices.write_rows(Path(build) / "stack" / corner.name / "laws.csv", law_rows(named, reduced, corner))
    log(f"stacks {corner.name}: wrote {report / f'stacks_{corner.name}.csv'}")
    missed = misses(table)
    if missed:
        raise StackError("\n".join(missed))
    return table


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay stacks")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append", help="cell; may repeat (default: every cell of the library)")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            check_corner(kit, corner, tuple(args.cell or kit.library_cells()), args.build, args.jobs)
    except (StackError, FitError, KitError, NetlistError, spice.SpiceError) as error:
        # one line for each arc that misses, so every arc is named at the start of a line
        for line in str(error).splitlines():
            print(f"stacks: {line}", file=sys.stderr)
        return 1
    return 0


def load_law(corner, cell, stack, switching, form, build=BUILD, source="reduction"):
    """The equivalent law of a stack (named as in laws.csv, e.g. "nmos XN0/XN1/XN2") with its switching device."""
    path = Path(build) / "stack" / corner / "laws.csv"
    if not path.exists():
        raise StackError(f"stack laws {path} not found; run python -m plumbdelay stacks --corner {corner}")
    names = devices.SMOOTH_PARAMETERS if form == "smooth" else devices.PARAMETERS
    try:
        with path.open(newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), 2):
                if (row.get("cell"), row.get("stack"), row.get("switching"), row.get("form"), row.get("source")) != \
                        (cell, stack, switching, form, source):
                    continue
                try:
                    values = {name: float(row[name]) for name in names}
                except (KeyError, TypeError, ValueError):
                    raise StackError(f"{path}:{number}: garbled law row") from None
                if not all(math.isfinite(value) for value in values.values()):
                    raise StackError(f"{path}:{number}: a law parameter is not finite")
                return devices.SmoothLaw(**values) if form == "smooth" else devices.Law(**values)
    except UnicodeDecodeError:
        raise StackError(f"{path}: not a text file") from None
    raise StackError(f"{path} holds no {form} {source} law of {cell} {stack} switching at {switching}")
