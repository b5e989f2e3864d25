# Stage capacitances and current
import argparse
import csv
import itertools
import math
import shutil
import sys
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plumbdelay import chains, spice, stacks, states
from plumbdelay.cells import NetlistError, Stage
from plumbdelay.kit import ROOT, Kit, KitError
from plumbdelay.tables import Plane

BUILD = ROOT / "build"
CELLS = ("sg13g2_inv_2",)

# Two output ramp lengths: charge through a conducting channel grows with the ramp time and the
# state charge does not, so the pair separates them
RAMP_SHORT = 10e-12
RAMP_LONG = 20e-12
INPUT_RAMP = 50e-12
SETTLE = 1e-9

# The swing deck of a stage leaves out the free copy, which the check does not use and which made
# ngspice 45 abort with "timestep too small" for buf_8's output stage. With every port held by a
# source the rest settles within picoseconds, so the deck runs a tenth of the settle time and gave
# buf_8's first stage the same charges to four digits.
STAGE_SETTLE = 0.1e-9

# A step or stop time that divides the waveform's segments evenly can make ngspice 45 abort with
# "timestep too small" or loop, so both are kept off round multiples
STEP = 0.927051e-13
STOP_OFFSET = 0.618034


class CapsError(RuntimeError):
    pass


# Stage states
@dataclass(frozen=True)
class StageState:
    stage: Stage
    moving: str
    static: tuple = ()
    arcs: tuple = field(default=(), compare=False)

    @property
    def cell(self):
        return self.stage.cell

    @property
    def output(self):
        return self.stage.output

    @property
    def levels(self):
        return dict(self.static)

    @property
    def key(self):
        return chains.state_key(self.output, self.moving, self.static)

    def instance(self, name, input_node, output_node):
        nets = {self.output: output_node, self.moving: input_node, "VDD": "vdd", "VSS": "vss"}
        nets.update((net, "vdd" if level else "vss") for net, level in self.static)
        return f"x{name} " + " ".join(nets[port] for port in self.stage.ports) + f" {self.stage.name}"


def stage_states(kit, cell):
    """The stage states that the chains of a cell's arcs need, each with the arcs that need it.

    A state is a stage, the input that drives it and its other inputs at their levels after the
    edge, so a stage whose other input moves beside it (mux2_1's net6 in the S arcs) has a state
    for each edge.
    """
    subckt = kit.subckt(cell)
    order = {stage.output: number for number, stage in enumerate(subckt.stages())}
    found = {}
    for arc in states.arcs(kit, cell):
        for input_edge in ("rise", "fall"):
            try:
                links = chains.chain(kit, cell, arc, input_edge)
            except (chains.ChainError, stacks.StackError) as error:
                raise CapsError(str(error)) from None
            for link in links:
                state = StageState(link.stage, link.driving, link.static)
                labels = found.setdefault(state, [])
                if arc.label not in labels:
                    labels.append(arc.label)

    # order by stage, then by the first arc that needs the state
    ordered = sorted(found, key=lambda state: order[state.output])
    return [StageState(state.stage, state.moving, state.static, tuple(found[state])) for state in ordered]


def stage_keys(kit, cell):
    """Every stage state whose plane the caps stage writes for a cell, with its key."""
    return stage_states(kit, cell)


def sole_state(kit, cell):
    """The state of a cell of one stage and one input, whose files also go by the cell's name alone,
    or None."""
    subckt = kit.subckt(cell)
    if len(subckt.stages()) != 1 or len(subckt.inputs()) != 1:
        return None
    states = stage_keys(kit, cell)
    return states[0] if len(states) == 1 else None


def _state(kit, target):
    if isinstance(target, StageState):
        return target
    state = sole_state(kit, target)
    if state is None:
        keys = ", ".join(s.key for s in stage_keys(kit, target))
        raise CapsError(f"{target} has more than one stage or input, give a stage state ({keys})")
    return state


def _instance(subckt, name, input_node, output_node):
    inputs, outputs = subckt.inputs(), subckt.outputs()
    if len(inputs) != 1 or len(outputs) != 1:
        raise CapsError(f"{subckt.name}: the caps stage takes a one-input cell, found inputs {inputs}")
    nets = {inputs[0]: input_node, outputs[0]: output_node, "VDD": "vdd", "VSS": "vss"}
    return f"x{name} " + " ".join(nets[p] for p in subckt.ports) + f" {subckt.name}"


def _windows(settle=SETTLE):
    """Start times of the input edges and of the four output ramps."""
    t = settle
    edges = []
    for ramp in (RAMP_SHORT, RAMP_SHORT, RAMP_LONG, RAMP_LONG):
        edges.append((t, ramp))
        t += ramp + settle
    return edges, t


def deck(kit, corner, target):
    """The charge deck of a one-input cell (by name), or the swing deck of a stage state."""
    # charge.sp includes the cell netlist only, so a stage's own subcircuit takes the free copy's place
    stage = isinstance(target, StageState)
    if stage:
        instance, free, settle = target.instance, target.stage.text(), STAGE_SETTLE
    else:
        subckt = kit.subckt(target)

        def instance(name, input_node, output_node):
            return _instance(subckt, name, input_node, output_node)
        free, settle = instance("free", "inf", "outf"), SETTLE
    vdd = corner.vdd
    edges, stop = _windows(settle)
    output_wave = ["0 0"]
    level = 0.0
    for start, ramp in edges:
        rail = vdd if level == 0.0 else 0.0
        output_wave += [f"{start:.6g} {level:g}", f"{start + ramp:.6g} {rail:g}"]
        level = rail
    input_wave = ["0 0", f"{settle:.6g} 0", f"{settle + INPUT_RAMP:.6g} {vdd:g}",
                  f"{2 * settle + INPUT_RAMP:.6g} {vdd:g}", f"{2 * settle + 2 * INPUT_RAMP:.6g} 0"]
    measures = []
    pin_windows = [("pin_rise", 0.5 * settle, 1.5 * settle + INPUT_RAMP),
                   ("pin_fall", 1.5 * settle + INPUT_RAMP, 2.5 * settle + 2 * INPUT_RAMP)]
    for name, start, end in pin_windows if not stage else ():
        measures.append(f"meas tran {name} integ i(vinf) from={start:.6g} to={end:.6g}")
    for index, (start, ramp) in enumerate(edges):
        begin, end = start, start + ramp
        for state in ("l", "h"):
            measures.append(f"meas tran qin{state}{index} integ i(vin{state}) from={begin:.6g} to={end:.6g}")
            measures.append(f"meas tran qout{state}{index} integ i(vout{state}) from={begin:.6g} to={end:.6g}")
    names = [m.split()[2] for m in measures]
    measures += [f'echo "RESULT {name} $&{name}"' for name in names]
    text = spice.fill(spice.template("charge.sp"), section=corner.section, temp=corner.temp, vdd=vdd,
                      input_wave=" ".join(input_wave), output_wave=" ".join(output_wave),
                      instance_free=free,
                      instance_low=instance("low", "inl", "outl"),
                      instance_high=instance("high", "inh", "outh"),
                      step=f"{STEP:.6g}", stop=f"{stop + STOP_OFFSET * STEP:.9g}",
                      measures="\n".join(measures))
    return text, names


def charges(kit, corner, target, run_dir):
    run_dir = Path(run_dir)
    text, names = deck(kit, corner, target)
    stdout = spice.run(kit, text, run_dir, "charge.sp")
    values = {row[0]: row[1] for row in spice.results(stdout, run_dir / "charge.sp", names)}
    return values


def capacitances(values, vdd):
    """Capacitances in farads from the measured charges (source currents are negative when they deliver)."""
    caps = {}
    caps["cin_rise"] = -values["pin_rise"] / vdd
    caps["cin_fall"] = values["pin_fall"] / vdd
    caps["cin"] = 0.5 * (caps["cin_rise"] + caps["cin_fall"])
    caps.update(swing_capacitances(values, vdd))
    caps["cgd"] = 0.5 * (caps["cgd_in_low"] + caps["cgd_in_high"])
    # output falls with the input high and rises with it low; the coupling is counted in C_GD
    caps["co_fall"] = caps["cout_fall_in_high"] - caps["cgd"]
    caps["co_rise"] = caps["cout_rise_in_low"] - caps["cgd"]
    _positive(caps)
    return caps


def _positive(caps):
    for name, value in caps.items():
        if not value > 0:
            raise CapsError(f"capacitance {name} = {value:g} F is not positive")


def swing_capacitances(values, vdd):
    """Output and gate-to-drain capacitances in farads over the output swing at each input rail."""
    caps = {}
    # output ramps 0 and 2 rise, 1 and 3 fall; the short pair first
    for state, level in (("l", "low"), ("h", "high")):
        cgd = [(-1) ** index * values[f"qin{state}{index}"] / vdd for index in range(4)]
        caps[f"cgd_in_{level}"] = sum(cgd) / 4
        for edge, (short, long_) in (("rise", (0, 2)), ("fall", (1, 3))):
            sign = -1 if edge == "rise" else 1
            q_short = sign * values[f"qout{state}{short}"]
            q_long = sign * values[f"qout{state}{long_}"]
            state_charge = (RAMP_LONG * q_short - RAMP_SHORT * q_long) / (RAMP_LONG - RAMP_SHORT)
            caps[f"cout_{edge}_in_{level}"] = state_charge / vdd
    return caps


# Planes over the input and output voltage
PLANE_STEP = 0.05
CURRENT_STEP = 0.005
SPLIT_CHANGE = 0.02
BEND_LIMIT = 1e-3

# The capacitances come from the change of the port currents between the lowest and highest
# frequency. A real part that grows with frequency leaks into that change (0.4 % at 1 to 2 GHz
# for inv_2), so low frequencies are used and the deck prints 16 digits to keep the change resolved.
FREQUENCIES = (1e6, 1.5e6, 2e6)

# An internal net of a stack that hangs from a channel in weak inversion settles over microseconds,
# which moved C_OI of nand3_1 by up to 60 % at 1 MHz and failed the line check. Stages with internal
# nets are measured at 100 to 200 Hz, within 0.2 % of 10 Hz. At 100 Hz rounding costs C_IO of inv_2
# 1e-4, so stages without internal nets stay at 1 MHz.
STACK_FREQUENCIES = (100.0, 150.0, 200.0)


# Stage copies per AC run at most. Every copy costs its own model cards at start-up, because the
# kit's device wrapper holds them, and the operating point of a run iterates until its slowest copy
# has converged. At tt a state of mux2_1's net6 took 3.4 to 3.8 s with four copies and 5.1 s with 25,
# and inv_2 took 0.7 s with either.
COPIES = 4


def frequencies(state):
    return STACK_FREQUENCIES if state.stage.internal else FREQUENCIES


ENTRIES = ("coo", "coi", "cio", "cii")
PLANE_COLUMNS = ("vin_v", "vout_v") + tuple(f"{name}_ff" for name in ENTRIES)

# The output overshoots the rails in fast transients, so every plane runs this far past them
OVERSHOOT = 0.3

# The plane and the charge over swing agree within 0.95 % at tt, ss and ff for inv_2, so 2 % is
# kept. A factor of 2 or a swapped sign is off by 50 % or more.
SWING_LIMIT_PCT = 2.0


@dataclass(frozen=True)
class StagePlane:
    vdd: float
    coo: Plane
    coi: Plane
    cio: Plane
    cii: Plane


def output_range(vdd):
    return -OVERSHOOT, vdd + OVERSHOOT


def axis(low, high, step):
    """Equal steps of at most step that end exactly on low and high."""
    count = max(1, math.ceil((high - low) / step - 1e-9))
    values = np.round(low + (high - low) * np.arange(count + 1) / count, 12)
    values[0], values[-1] = low, high
    return values


def split_points(axis_in, axis_out, tables, change=SPLIT_CHANGE):
    """Midpoints of the intervals of either axis over which some table changes by more than change.

    tables holds 2-D arrays over (axis_in, axis_out), and a change is relative to the larger
    magnitude of the two neighbours.
    """
    stack = np.asarray(tables, dtype=float)
    midpoints = []
    for dimension, values in ((1, np.asarray(axis_in, dtype=float)), (2, np.asarray(axis_out, dtype=float))):
        lower = np.take(stack, np.arange(values.size - 1), axis=dimension)
        upper = np.take(stack, np.arange(1, values.size), axis=dimension)
        steep = np.abs(upper - lower) > change * np.maximum(np.abs(lower), np.abs(upper))
        split = steep.any(axis=tuple(a for a in range(3) if a != dimension))
        midpoints.append(np.round(0.5 * (values[:-1] + values[1:])[split], 12))
    return tuple(midpoints)


# plane sessions
def _compose(values):
    return " ".join(f"({v:.12g})" if v < 0 else f"{v:.12g}" for v in values)


def sweep_layout(vdd, copies):
    """Input offsets of the copies in the current sweep, their places on the 5 mV axis, the number
    of levels each copy sweeps, and the axis itself."""
    levels = axis(0.0, vdd, CURRENT_STEP)
    span = max(2, math.ceil(levels.size / copies))
    starts = np.minimum(np.arange(copies) * span, levels.size - span)
    return levels[starts], starts, span, levels


def plane_layout(count):
    """Copies of the stage in a session and the number of blocks of input levels they take in turn."""
    blocks = math.ceil(count / COPIES)
    return math.ceil(count / blocks), blocks


def plane_deck(kit, corner, target, axis_in, axis_out, sweep=False, rows="rows.dat", table="current.dat"):
    state = _state(kit, target)
    low, high = output_range(corner.vdd)
    copies, blocks = plane_layout(axis_in.size)
    offsets, _, span, levels = sweep_layout(corner.vdd, copies)
    step_in = levels[1] - levels[0]
    step_out = (high - low) / (axis(low, high, CURRENT_STEP).size - 1)

    # the last block repeats the highest level where the levels do not fill it
    in_levels = np.concatenate([axis_in, np.full(copies * blocks - axis_in.size, axis_in[-1])])
    stages = []
    for k in range(copies):
        stages += [f"vin{k} in{k} i dc {in_levels[k]:.12g}", f"vout{k} out{k} o dc 0",
                   state.instance(str(k), f"in{k}", f"out{k}")]
    used = frequencies(state)
    return spice.fill(spice.template("cap_plane.sp"), section=corner.section, temp=corner.temp, vdd=corner.vdd,
                      subckt=state.stage.text(), stages="\n".join(stages), copies=copies, blocks=blocks,
                      out_axis=_compose(axis_out), in_levels=_compose(in_levels), sweep_levels=_compose(offsets),
                      frequency_count=len(used), frequency_low=f"{used[0]:g}", frequency_high=f"{used[-1]:g}",
                      rows=rows, ports=" ".join(f"i(vout{k}) i(vin{k})" for k in range(copies)),
                      sweep=int(sweep), table=table, out_low=f"{low:.12g}", out_high=f"{high:.12g}",
                      sweep_out_step=f"{step_out:.12g}", sweep_span=f"{(span - 1) * step_in:.12g}",
                      sweep_in_step=f"{step_in:.12g}", currents=" ".join(f"i(vout{k})" for k in range(copies)))


def _read_rows(path, deck, runs, copies, expected=FREQUENCIES):
    """Port currents of the AC runs, a line per frequency holding (frequency, real, imaginary) per port."""
    if not path.exists():
        raise CapsError(f"{deck}: row table {path} not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != runs or any(len(words) != 6 * copies for words in lines):
        raise CapsError(f"{path}: {len(lines)} lines, expected {runs} of {6 * copies} columns ({deck})")
    try:
        data = np.array(lines, dtype=float).reshape(runs, 2 * copies, 3)
    except ValueError:
        raise CapsError(f"{path}: non-numeric entry ({deck})") from None
    if not np.all(np.isfinite(data)):
        raise CapsError(f"{path}: an entry is not finite ({deck})")
    column = np.resize(expected, runs)[:, None]
    if np.any(np.abs(data[:, :, 0] - column) > 1e-6 * column):
        raise CapsError(f"{path}: lines are not at {', '.join(f'{f:g}' for f in expected)} Hz in turn ({deck})")
    return data[:, :, 1] + 1j * data[:, :, 2]


def _run_plane(kit, corner, state, run_dir, name, axis_in, axis_out, sweep):
    run_dir.mkdir(parents=True, exist_ok=True)
    rows = Path(name).stem + ".rows.dat"
    # remove the tables of an earlier run, because the deck appends to its row table
    for stale in (rows, "current.dat") if sweep else (rows,):
        (run_dir / stale).unlink(missing_ok=True)
    text = plane_deck(kit, corner, state, axis_in, axis_out, sweep, rows=rows)
    copies, blocks = plane_layout(axis_in.size)
    started = spice.child_seconds()
    stdout = spice.run(kit, text, run_dir, name)
    seconds = spice.child_seconds() - started
    deck = run_dir / name

    # check the rows against the grid they were asked for, once per block
    levels = [row for row in spice.results(stdout, deck) if row[0] == "row"]
    echoed = np.array([row[2] for row in levels])
    expected = np.tile(axis_out, blocks)
    if len(levels) != expected.size or [int(row[1]) for row in levels] != list(range(axis_out.size)) * blocks \
            or np.any(np.abs(echoed - expected) > 1e-5 * np.abs(expected) + 1e-9):
        raise CapsError(f"{deck}: {len(levels)} rows of output levels do not match the {axis_out.size} asked for "
                        f"in each of {blocks} blocks")

    # The change of a source current with omega is -j C for the output drive and C for the input
    # drive, which is in quadrature. Each copy's output port comes first.
    used = frequencies(state)
    currents = _read_rows(run_dir / rows, deck, len(used) * blocks * axis_out.size, copies, used)
    low, middle, high = (currents[k::len(used)] for k in range(len(used)))
    slope = (high - low) / (2 * math.pi * (used[-1] - used[0]))

    # The currents must lie on a line over frequency, as they do for quasi-static devices
    bend = np.abs(middle - 0.5 * (low + high)) / np.abs(high - low)
    if bend.max() > BEND_LIMIT:
        raise CapsError(f"{deck}: port currents depart from a line over frequency by {bend.max():.4g} of "
                        f"their change, more than {BEND_LIMIT:g}")

    # lines run block by block, so each block's copies take the next input levels
    slope = slope.reshape(blocks, axis_out.size, 2 * copies).transpose(0, 2, 1)
    output = slope[:, 0::2].reshape(blocks * copies, axis_out.size)[:axis_in.size]
    input_ = slope[:, 1::2].reshape(blocks * copies, axis_out.size)[:axis_in.size]
    tables = np.stack([-output.imag, output.real, -input_.imag, input_.real])
    return tables, stdout, seconds


def _read_current(run_dir, stdout, corner, copies):
    deck = run_dir / "cap_plane.sp"
    low, high = output_range(corner.vdd)
    axis_out = axis(low, high, CURRENT_STEP)
    _, starts, span, axis_in = sweep_layout(corner.vdd, copies)
    count = [row[1] for row in spice.results(stdout, deck, ["points"]) if row[0] == "points"][0]
    table = run_dir / "current.dat"
    data = spice.read_wrdata(table, copies + 1)
    if data.shape[0] != span * axis_out.size or count != data.shape[0]:
        raise CapsError(f"{table}: current sweep has {data.shape[0]} rows, expected {span * axis_out.size} "
                        f"({deck} swept {count:g} points)")
    if not np.all(np.isfinite(data)):
        raise CapsError(f"{table}: an entry is not finite ({deck})")

    # The inner sweep is the output, the outer one the shared input offset
    swept_out, offset = data[:, 0].reshape(span, -1), data[:, 1].reshape(span, -1)
    step_in = axis_in[1] - axis_in[0]
    if np.abs(swept_out - axis_out).max() > 1e-6 or np.abs(offset - step_in * np.arange(span)[:, None]).max() > 1e-6:
        raise CapsError(f"{table}: current sweep is off the {CURRENT_STEP * 1e3:g} mV grid ({deck})")

    # each copy fills its own run of input levels, overlapping the last
    current = np.full((axis_in.size, axis_out.size), np.nan)
    for k, start in enumerate(starts):
        current[start:start + span] = data[:, 2 * k + 3].reshape(span, -1)
    return Plane(axis_in, axis_out, current, name="current")


def halves(values):
    """The axis with the midpoint of every interval added, as split_points places them."""
    values = np.asarray(values, dtype=float)
    return np.union1d(values, np.round(0.5 * (values[:-1] + values[1:]), 12))


def measure_plane(kit, corner, target, run_dir, with_current=True):
    """Capacitance plane, DC current plane (None without it) and the ngspice seconds of one stage state."""
    state = _state(kit, target)
    run_dir = Path(run_dir)
    low, high = output_range(corner.vdd)
    axis_in, axis_out = axis(0.0, corner.vdd, PLANE_STEP), axis(low, high, PLANE_STEP)

    # Measure every point that a split could ask for in one session. The stack stages split nearly
    # every interval, and a second session would pay the start-up and the coarse points again.
    fine_in, fine_out = halves(axis_in), halves(axis_out)
    tables, stdout, seconds = _run_plane(kit, corner, state, run_dir, "cap_plane.sp", fine_in, fine_out,
                                         sweep=with_current)
    copies, _ = plane_layout(fine_in.size)
    current = _read_current(run_dir, stdout, corner, copies) if with_current else None

    # split the coarse grid where it bends, and keep the points of the split grid only
    coarse = np.ix_(np.isin(fine_in, axis_in), np.isin(fine_out, axis_out))
    new_in, new_out = split_points(axis_in, axis_out, tables[:, coarse[0], coarse[1]])
    axis_in, axis_out = np.union1d(axis_in, new_in), np.union1d(axis_out, new_out)
    kept = np.ix_(np.isin(fine_in, axis_in), np.isin(fine_out, axis_out))
    tables = tables[:, kept[0], kept[1]]

    plane = StagePlane(corner.vdd, *(Plane(axis_in, axis_out, table, name=name)
                                     for name, table in zip(ENTRIES, tables)))
    return plane, current, seconds


# plane files
# A stage state's files carry its key. The plane of a cell of one stage and one input is written
# under the cell's name as well, which the loaders read when they are given no key.
def _stem(cell, stage):
    key = getattr(stage, "key", stage)
    return f"{cell}.{key}" if key else cell


def plane_path(build, corner, cell, stage=None):
    return Path(build) / "cap" / corner / f"{_stem(cell, stage)}.plane.csv"


def current_path(build, corner, cell, stage=None):
    return Path(build) / "cap" / corner / f"{_stem(cell, stage)}.current.npz"


def _not_found(kind, path, corner, cell, stage):
    command = f"run python -m plumbdelay caps --corner {corner} --cell {cell}"
    if stage is None:
        return CapsError(f"{kind} file {path} not found; {command}")

    # list the keys written for the cell
    suffix = path.name[len(_stem(cell, stage)):]
    written = sorted(found.name[len(cell) + 1:-len(suffix)] for found in path.parent.glob(f"{cell}.*{suffix}"))
    present = f" (present: {', '.join(written)})" if written else ""
    return CapsError(f"{kind} file {path} not found, no key {stage} for {cell}{present}; {command}")


def write_plane(path, plane):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PLANE_COLUMNS)
        for i, vin in enumerate(plane.coo.axis_1):
            for j, vout in enumerate(plane.coo.axis_2):
                writer.writerow([f"{vin:.10g}", f"{vout:.10g}"]
                                + [f"{getattr(plane, name).values[i, j] * 1e15:.6g}" for name in ENTRIES])


def write_current(path, current):
    np.savez(path, vin_v=current.axis_1, vout_v=current.axis_2, current_a=current.values)


def _supply(corner, vdd):
    return Kit().corner(corner).vdd if vdd is None else float(vdd)


def _check_range(path, table, vdd):
    low, high = output_range(vdd)
    if not table.covers(0.0, vdd, low, high):
        raise CapsError(f"{path}: V_IN runs {table.axis_1[0]:g} to {table.axis_1[-1]:g} V and V_O "
                        f"{table.axis_2[0]:g} to {table.axis_2[-1]:g} V, the stage needs 0 to {vdd:g} V "
                        f"and {low:g} to {high:g} V")


def load_plane(corner, cell, build=BUILD, vdd=None, stage=None):
    """Capacitance plane in farads over (V_IN, V_O) of a stage state given by its key, or with no key of
    a cell of one stage and one input; a missing, garbled or short file raises an error naming it."""
    stage = getattr(stage, "key", stage)
    path = plane_path(build, corner, cell, stage)
    if not path.exists():
        raise _not_found("plane", path, corner, cell, stage)
    return read_plane(path, _supply(corner, vdd))


def read_plane(path, vdd):
    """The plane of one file, checked as load_plane checks it."""
    # read every point once
    points = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in PLANE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise CapsError(f"{path}: no column {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            try:
                key = (float(row["vin_v"]), float(row["vout_v"]))
                values = [float(row[f"{name}_ff"]) * 1e-15 for name in ENTRIES]
            except (TypeError, ValueError) as error:
                raise CapsError(f"{path}:{number}: garbled row ({error})") from None
            if key in points:
                raise CapsError(f"{path}:{number}: point ({key[0]:g}, {key[1]:g}) V is given twice")
            points[key] = values

    # the points must fill the grid of their axes
    axis_in, axis_out = sorted({key[0] for key in points}), sorted({key[1] for key in points})
    if not points or len(points) != len(axis_in) * len(axis_out):
        raise CapsError(f"{path}: {len(points)} points do not fill the {len(axis_in)} by {len(axis_out)} grid "
                        f"of their axes")
    values = np.array([[points[vin, vout] for vout in axis_out] for vin in axis_in])
    try:
        tables = [Plane(axis_in, axis_out, values[:, :, k], name=f"{path} {name}") for k, name in enumerate(ENTRIES)]
    except ValueError as error:
        raise CapsError(str(error)) from None
    _check_range(path, tables[0], vdd)
    return StagePlane(vdd, *tables)


def load_current(corner, cell, build=BUILD, vdd=None, stage=None):
    """DC current into the output in amperes over (V_IN, V_O), positive when it charges the output, of a
    stage state given by its key, or with no key of a cell of one stage and one input."""
    stage = getattr(stage, "key", stage)
    path = current_path(build, corner, cell, stage)
    if not path.exists():
        raise _not_found("current", path, corner, cell, stage)
    vdd = _supply(corner, vdd)
    try:
        with np.load(path) as data:
            arrays = [data[key] for key in ("vin_v", "vout_v", "current_a")]
    except KeyError as error:
        raise CapsError(f"{path}: no array {error}") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise CapsError(f"{path}: not readable ({error})") from None
    try:
        table = Plane(*arrays, name=str(path))
    except ValueError as error:
        raise CapsError(str(error)) from None
    _check_range(path, table, vdd)
    return table


# averages along lines of the plane
def _mean(table, low, high, vin=None, vout=None):
    """Mean along a line of fixed vin or fixed vout, exact for the bilinear lookup because every node is a sample."""
    nodes = table.axis_2 if vin is not None else table.axis_1
    x = np.union1d([low, high], nodes[(nodes > low) & (nodes < high)])
    y = table(vin, x) if vin is not None else table(x, vout)
    return float(np.trapezoid(y, x) / (high - low))


def trajectory_constants(plane, input_edge):
    """C_GD and C_O in farads, averaged along the fast-input path of an arc.

    The input swings rail to rail with the output at the rail it starts from, then the output
    swings with the input at its final rail. Both segments are VDD long and weigh the same.
    """
    if input_edge not in ("rise", "fall"):
        raise CapsError(f"input edge {input_edge!r} is neither rise nor fall")
    vdd = plane.vdd
    rail = vdd if input_edge == "rise" else 0.0

    def path_mean(table):
        return 0.5 * (_mean(table, 0.0, vdd, vout=rail) + _mean(table, 0.0, vdd, vin=rail))

    coupling = path_mean(plane.coi)
    return -coupling, path_mean(plane.coo) + coupling


SWINGS = (("cout_rise_in_low", "coo", "low", 1), ("cout_fall_in_low", "coo", "low", 1),
          ("cout_rise_in_high", "coo", "high", 1), ("cout_fall_in_high", "coo", "high", 1),
          ("cgd_in_low", "cio", "low", -1), ("cgd_in_high", "cio", "high", -1))


def swing_checks(plane, charges, vdd):
    """Rows (quantity, from_plane_ff, from_swing_ff, difference_pct) with the plane averaged over the
    output swing from 0 to vdd at each input rail."""
    rows = []
    for quantity, entry, level, sign in SWINGS:
        vin = 0.0 if level == "low" else vdd
        from_plane = sign * _mean(getattr(plane, entry), 0.0, vdd, vin=vin)
        from_swing = charges[quantity]
        rows.append((quantity, from_plane * 1e15, from_swing * 1e15, 100 * (from_plane - from_swing) / from_swing))
    return rows


def check_swing(rows, limit=SWING_LIMIT_PCT):
    for quantity, from_plane, from_swing, difference in rows:
        if not abs(difference) <= limit:
            raise CapsError(f"{quantity} is {from_plane:.4g} fF from the plane and {from_swing:.4g} fF by charge "
                            f"over swing, {difference:+.2f} % against a limit of {limit:g} %")


def write_checks(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "from_plane_ff", "from_swing_ff", "difference_pct"])
        for quantity, from_plane, from_swing, difference in rows:
            writer.writerow([quantity, f"{from_plane:.6g}", f"{from_swing:.6g}", f"{difference:.3f}"])


# stage
# The swing check covers stages without internal nets only. In the plane an internal net of a stack
# follows the output at its DC level, but in a 10 or 20 ps ramp a net behind an off or weakly
# conducting channel stays behind. At tt the two differed by up to 8.5 % for nand3_1's top input
# and by up to 150 % across the stack states.
def checked(state):
    return not state.stage.internal


def plain(stage):
    """True for a stage of one nMOS and one pMOS, whose pull-up and pull-down are the laws of one pair."""
    return len(stage.devices) == 2 and {device.kind for device in stage.devices} == {"nmos", "pmos"}


def wants_current(state, with_current):
    """Whether a state's DC current plane is measured: every state (True), none (False), or the plain
    inverter stages only ("plain"), whose planes the fit stage reads."""
    if with_current == "plain":
        return plain(state.stage)
    return bool(with_current)


def _write_caps(path, caps):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "value_ff"])
        for name, value in caps.items():
            writer.writerow([name, f"{value * 1e15:.6g}"])


def circuit(state):
    """The devices of a state's copy with their nets named by role and the internal nets numbered in
    the order that sorts first, so that two states that differ only in net names compare equal."""
    roles = {state.output: "out", state.moving: "in", "VDD": "vdd", "VSS": "vss"}
    roles.update((net, "vdd" if level else "vss") for net, level in state.static)
    internal = state.stage.internal
    if len(internal) > 6:
        return state.stage.name, state.key
    forms = []
    for order in itertools.permutations(range(len(internal))):
        names = roles | {net: f"net{number}" for net, number in zip(internal, order)}
        devices = [(device.model, *(names.get(net, net) for net in (device.drain, device.gate, device.source,
                                                                    device.bulk)), device.params)
                   for device in state.stage.devices]
        forms.append(tuple(sorted(devices)))
    return min(forms)


def caps_corner(kit, corner_name, cells=CELLS, build=BUILD, workers=None, with_current=True):
    corner = kit.corner(corner_name)
    build = Path(build)
    totals = {"planes": 0.0, "swing": 0.0}
    for cell in cells:
        run_dir = build / "run" / "caps" / corner.name / cell
        states = stage_states(kit, cell)
        sole = sole_state(kit, cell)

        # pin capacitance by charge over swing, one-input cells only
        pin = None
        if len(kit.subckt(cell).inputs()) == 1:
            started = spice.child_seconds()
            pin = capacitances(charges(kit, corner, cell, run_dir), corner.vdd)
            _write_caps(build / "cap" / corner.name / f"{cell}.csv", pin)
            print(f"caps {corner.name} {cell}: " + ", ".join(f"{k} {v * 1e15:.3f} fF" for k, v in pin.items())
                  + f", ngspice {spice.child_seconds() - started:.2f} s", flush=True)

        # One ngspice session per distinct circuit, spread over worker processes where there are several.
        # mux2_1's net6 stage is symmetric, so half of its states are another state's circuit with the
        # nets renamed, and they take that state's plane.
        first = {}
        for state in states:
            first.setdefault(circuit(state), state)
        unique = list(first.values())
        if len(unique) == 1 or workers == 1:
            results = [measure_plane(kit, corner, state, run_dir / state.key, wants_current(state, with_current))
                       for state in unique]
        else:
            with spice.pool(workers) as executor:
                jobs = [executor.submit(measure_plane, kit, corner, state, run_dir / state.key,
                                        wants_current(state, with_current))
                        for state in unique]
                results = [job.result() for job in jobs]
        found = dict(zip(unique, results))
        measured = []
        for state in states:
            twin = first[circuit(state)]
            plane, current, spent = found[twin]
            measured.append((plane, current, spent if twin == state else 0.0))
            if twin != state:
                print(f"caps {corner.name} {cell} {state.key}: the circuit of {twin.key} with its nets renamed, "
                      f"plane taken from it", flush=True)

        seconds = 0.0
        for state, (plane, current, spent) in zip(states, measured):
            label = cell if state == sole else f"{cell} {state.key}"
            seconds += spent
            ranges = ", ".join(f"{name} {getattr(plane, name).values.min() * 1e15:.3f} to "
                               f"{getattr(plane, name).values.max() * 1e15:.3f} fF" for name in ENTRIES)
            print(f"caps {corner.name} {label}: plane of {plane.coo.values.size} points "
                  f"({plane.coo.axis_1.size} by {plane.coo.axis_2.size}), {ranges}, ngspice {spent:.2f} s",
                  flush=True)
            files = [plane_path(build, corner.name, cell, state), current_path(build, corner.name, cell, state)]
            if state == sole:
                files += [plane_path(build, corner.name, cell), current_path(build, corner.name, cell)]

            # Remove the files of an earlier run when the check fails, so that no later stage reads a
            # plane that disagrees with the charge over swing
            if checked(state):
                try:
                    totals["swing"] += _check_state(kit, corner, state, plane, pin if state == sole else None,
                                                    build, run_dir / state.key, label)
                except CapsError as error:
                    for path in files:
                        path.unlink(missing_ok=True)
                    raise CapsError(f"{corner.name} {label}: {error}") from None

            # Write the state's files, and the cell's own for a cell of one stage and one input. A run
            # without the current plane removes an older one, so no stage reads a stale current.
            files[0].parent.mkdir(parents=True, exist_ok=True)
            write_plane(files[0], plane)
            if current is None:
                files[1].unlink(missing_ok=True)
            else:
                write_current(files[1], current)
            if state == sole:
                shutil.copyfile(files[0], files[2])
                if current is None:
                    files[3].unlink(missing_ok=True)
                else:
                    shutil.copyfile(files[1], files[3])
        print(f"caps {corner.name} {cell}: {len(states)} stage states, ngspice {seconds:.2f} s for the planes",
              flush=True)
        totals["planes"] += seconds
    print(f"caps {corner.name}: ngspice {totals['planes']:.2f} s for the planes, {totals['swing']:.2f} s for the "
          f"swing checks of stages", flush=True)


def _check_state(kit, corner, state, plane, pin, build, run_dir, label):
    """Hold a plane against the charge over swing of its stage; the cell's own charges serve a cell of
    one stage and one input. Returns the seconds of the stage's own swing deck."""
    seconds = 0.0
    swing = pin
    if swing is None:
        started = spice.child_seconds()
        swing = swing_capacitances(charges(kit, corner, state, run_dir), corner.vdd)
        _positive(swing)
        seconds = spice.child_seconds() - started
        print(f"caps {corner.name} {label}: charge over swing, ngspice {seconds:.2f} s", flush=True)
    rows = swing_checks(plane, swing, corner.vdd)
    name = label.replace(" ", ".")
    write_checks(build / "report" / f"caps_check_{corner.name}_{name}.csv", rows)
    for quantity, from_plane, from_swing, difference in rows:
        print(f"caps {corner.name} {label}: {quantity} plane {from_plane:.4f} fF, swing {from_swing:.4f} fF, "
              f"{difference:+.2f} %", flush=True)
    check_swing(rows)
    return seconds


def load(corner, cell, build=BUILD):
    """Capacitances in farads; a missing or garbled file raises an error naming it."""
    path = Path(build) / "cap" / corner / f"{cell}.csv"
    if not path.exists():
        raise CapsError(f"caps file {path} not found; run python -m plumbdelay caps --corner {corner}")
    caps = {}
    with path.open() as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                caps[row["quantity"]] = float(row["value_ff"]) * 1e-15
            except (KeyError, TypeError, ValueError) as error:
                raise CapsError(f"{path}:{number}: garbled row ({error})") from None
    for needed in ("cin", "cin_rise", "cin_fall", "cgd", "co_fall", "co_rise"):
        if needed not in caps:
            raise CapsError(f"{path}: no {needed}")
    return caps


# planes against reference planes
# A change is relative to the magnitude of the reference entry. An entry below FLOOR_SHARE of the
# largest magnitude in its table (one entry of one state over its whole plane) is judged against that
# share instead, because C_OI and C_IO can pass near zero, where any change is large against the entry.
# 5 % lies below the smallest entry of every plane of the library at tt, ss and ff (7.4 % of its table,
# C_OI of nand3_1's C input at ss), so the floor acts only on an entry that approaches zero.
COMPARE_LIMIT = 0.005
FLOOR_SHARE = 0.05


def compare_planes(reference, folder, vdd):
    """The entry of largest relative change of every plane file in a folder against the file of the same
    name in the reference folder, as rows (file stem, entry, V_IN, V_O, reference F, new F, change).

    A change is relative to the reference entry's magnitude, or to FLOOR_SHARE of the largest
    magnitude of that entry's table where the reference entry is smaller. A file in one folder and not
    the other, a garbled file or a grid that differs raises an error naming it.
    """
    reference, folder = Path(reference), Path(folder)
    names = {path.name for path in reference.glob("*.plane.csv")}
    found = {path.name for path in folder.glob("*.plane.csv")}
    if not names:
        raise CapsError(f"no plane file in the reference folder {reference}")
    for missing, present, place in ((names - found, reference, folder), (found - names, folder, reference)):
        if missing:
            raise CapsError(f"{', '.join(sorted(missing))} in {present} but not in {place}")

    rows = []
    for name in sorted(names):
        stem = name.removesuffix(".plane.csv")
        old, new = read_plane(reference / name, vdd), read_plane(folder / name, vdd)
        for axis, label in (("axis_1", "V_IN"), ("axis_2", "V_O")):
            before, after = getattr(old.coo, axis), getattr(new.coo, axis)
            if before.shape != after.shape or np.any(before != after):
                extra = np.setdiff1d(after, before)
                lost = np.setdiff1d(before, after)
                raise CapsError(f"{stem}: the {label} axis differs from the reference, "
                                f"points at {lost.tolist()} V lost and at {extra.tolist()} V added")
        worst = None
        for entry in ENTRIES:
            was, now = getattr(old, entry).values, getattr(new, entry).values
            scale = np.maximum(np.abs(was), FLOOR_SHARE * np.abs(was).max())
            change = (now - was) / scale
            i, j = np.unravel_index(np.argmax(np.abs(change)), change.shape)
            if worst is None or abs(change[i, j]) > abs(worst[-1]):
                worst = (stem, entry, old.coo.axis_1[i], old.coo.axis_2[j], was[i, j], now[i, j], change[i, j])
        rows.append(worst)
    return rows


def check_compare(rows, limit=COMPARE_LIMIT):
    failed = [row for row in rows if not abs(row[-1]) <= limit]
    if failed:
        raise CapsError("; ".join(f"{stem} {entry} at ({vin:g}, {vout:g}) V is {now * 1e15:.6g} fF against "
                                  f"{was * 1e15:.6g} fF, {100 * change:+.3f} %"
                                  for stem, entry, vin, vout, was, now, change in failed)
                        + f", more than {100 * limit:g} %")


def compare_corner(kit, corner_name, reference, build=BUILD):
    """Hold a corner's planes against the reference folder's planes of that corner."""
    corner = kit.corner(corner_name)
    rows = compare_planes(Path(reference) / corner.name, Path(build) / "cap" / corner.name, corner.vdd)
    for stem, entry, vin, vout, was, now, change in rows:
        print(f"compare {corner.name} {stem}: largest change {entry} at ({vin:g}, {vout:g}) V, "
              f"{now * 1e15:.6g} fF against {was * 1e15:.6g} fF, {100 * change:+.4f} %", flush=True)
    worst = max(rows, key=lambda row: abs(row[-1]))
    print(f"compare {corner.name}: {len(rows)} planes, largest change {100 * worst[-1]:+.4f} % "
          f"({worst[0]} {worst[1]} at ({worst[2]:g}, {worst[3]:g}) V), limit {100 * COMPARE_LIMIT:g} %", flush=True)
    check_compare(rows)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay caps")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--library", action="store_true", help="every cell of the library")
    currents = parser.add_mutually_exclusive_group()
    currents.add_argument("--no-current", action="store_true",
                          help="capacitance planes only, without the DC current plane (the 5 mV sweep)")
    currents.add_argument("--plain-current", action="store_true",
                          help="the DC current plane of the plain inverter stages only, which the fit reads")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--compare", type=Path, metavar="REFERENCE",
                        help="hold the built planes against REFERENCE/CORNER/*.plane.csv instead of measuring")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        cells = kit.library_cells() if args.library else tuple(args.cell or CELLS)
        for corner in args.corner or ["tt"]:
            if args.compare:
                compare_corner(kit, corner, args.compare, args.build)
            else:
                with_current = "plain" if args.plain_current else not args.no_current
                caps_corner(kit, corner, cells, args.build, args.jobs, with_current)
    except (CapsError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"caps: {error}", file=sys.stderr)
        return 1
    return 0


def input_capacitance(plane, input_edge):
    """Charge a stage draws at its input over a full edge, over VDD, along the fast-input path.

    The input swings rail to rail with the output at its starting rail, then the output swings
    with the input at its final rail, so the coupling to the output (C_IO) adds to C_II.
    """
    if input_edge not in ("rise", "fall"):
        raise CapsError(f"input edge {input_edge!r} is neither rise nor fall")
    vdd = plane.vdd
    start = vdd if input_edge == "rise" else 0.0
    final = vdd - start
    # the input and then the output move in opposite senses, so both terms add in magnitude
    return _mean(plane.cii, 0.0, vdd, vout=start) - _mean(plane.cio, 0.0, vdd, vin=final)
