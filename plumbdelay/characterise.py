# Direct ngspice characterisation
import argparse
import csv
import functools
import itertools
import json
import math
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, wait
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import chains, indexes, spice, stacks, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CACHE = BUILD / "cache"
CHAR = BUILD / "char"
RUNS = BUILD / "run" / "char"
DECK = "arc.sp"

COLUMNS = ("cell", "pin", "output", "when", "input_edge", "output_edge",
           "slew_ns", "load_pf", "delay_ns", "transition_ns", "input_cap_pf", "internal_pj")
NUMBERS = ("slew_ns", "load_pf", "delay_ns", "transition_ns", "input_cap_pf", "internal_pj")

# Start the input ramp a little after the operating point
LEAD = 50e-12

# Run each transient until its output has settled. The floor covers the stages before the output,
# and the slews are predicted ones (below) of the network that turns on in that edge. A scratch run
# of every arc-state at tt, ss and ff came no closer than 1.5 times the time its output took to
# enter the rail check's band.
SETTLE_FLOOR = 0.35e-9
SETTLE_SLEWS = 15

# Result checks, which are part of every cache key
SETTLED = 0.02
SLEW_FLOOR = 0.0

# The step has a floor of a fiftieth of the ramp, capped at 1 ps. With the default options the
# output of a slow ramp into a small load crosses in a small part of the ramp, and a step of
# ramp/10 puts the 20-80 % slew at 2.5 ns and 1 fF some 75 % high. Against runs at ramp/400 and
# 0.5 ps, a 2 ps cap left buf_8's rising transition at ff, 96.6 ps and 4 fF, 1.0 % (0.12 ps) off.
STEP_FRACTION = 50
STEP_CAP = 1e-12

# Above the floor the step follows the output: a fortieth of the predicted output slew, which is
# 0.7 ns/pF times the load times the path scale of the network that conducts in the arc, state and edge
# (its L/W against inv_2's). A 2 ps cap at every point spent 7,000 to 17,000 time points on a
# grid point of nand3_1 and mux2_1, almost all in the output's tail at large loads.
SLEW_PER_FARAD = 0.7e-9 / 1e-12
SLEW_STEPS = 40
SCALE_REFERENCE = "sg13g2_inv_2"

# The reference step that make bench-char holds the step rule to
FINE_FRACTION = 400
FINE_CAP = 0.5e-12

# End each run a fraction of a step after the last window that no round window or step lines up
# with, and at least that fraction of 0.5 ps
TAIL = 0.618034
TAIL_FLOOR = 0.5e-12

# Scale the step by a factor far from any simple fraction. When a PWL segment is a whole or
# half number of steps long, ngspice 45 reaches the next breakpoint a few hundred ulps short,
# then aborts with "timestep too small" or loops on the rest. Round grid slews and windows
# made this happen (buf_8 at ss, slew 1.263 ns, 0.312 pF, end of the falling ramp).
STEP_SKEW = 0.927051


class CharError(RuntimeError):
    pass


# Input edges
@dataclass(frozen=True)
class Shape:
    """An input edge: times from its start, in units of its 20 to 80 % time, and the share of the
    swing reached at each, from 0 to 1. A falling input is the mirror image, and a deck stretches the
    times so that the edge takes the table's slew between the library's slew thresholds."""
    name: str
    points: tuple

    def __post_init__(self):
        times, shares = zip(*self.points)
        if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
            raise CharError(f"shape {self.name}: must start at time 0 and share 0 and end at share 1")
        if any(b <= a for a, b in zip(times, times[1:])) or any(b <= a for a, b in zip(shares, shares[1:])):
            raise CharError(f"shape {self.name}: times and shares must both rise")

    @property
    def straight(self):
        return len(self.points) == 2

    def at(self, share):
        """Time at which the rising edge reaches a share of the swing."""
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if s0 <= share <= s1:
                return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
        raise CharError(f"shape {self.name}: share {share:g} is outside 0 to 1")

    def passes(self, share, edge):
        """Time at which the input of an edge passes a share of the swing."""
        return self.at(share if edge == "rise" else 1 - share)

    def scale(self, slew, header, edge):
        """Seconds per unit of the shape's times, for an input of a table slew."""
        low, high = header.slew_levels(edge)
        between = abs(self.passes(high, edge) - self.passes(low, edge))
        return slew * header.time_unit * header.derate / between

    def length(self, slew, header, edge):
        """Seconds from the edge's start to its end; a straight ramp's is ramp() itself."""
        if self.straight:
            return ramp(slew, header, edge)
        return self.points[-1][0] * self.scale(slew, header, edge)

    def settled(self, slew, header, edge):
        """Seconds from the edge's start until the input lies within SETTLED of its rail, where a deck's
        settle window begins; a straight ramp's window begins at its end. A window from the driver
        waveform's end ran 15 % more time points in a scratch run of inv_2 at tt, and the internal
        energy moved by 0.5 % at most."""
        if self.straight:
            return ramp(slew, header, edge)
        return self.at(1 - SETTLED) * self.scale(slew, header, edge)

    def crossing(self, slew, header, edge):
        """Seconds from the edge's start to the input's delay threshold."""
        threshold = header.delay_threshold["in_" + edge]
        if self.straight:
            return ramp(slew, header, edge) * threshold
        return self.passes(threshold, edge) * self.scale(slew, header, edge)

    def pwl(self, start, slew, header, edge, vdd):
        """PWL pairs of the edge starting at start seconds, after a first pair at time 0."""
        length, last = self.length(slew, header, edge), self.points[-1][0]
        pairs = [(0.0, 0.0 if edge == "rise" else vdd)]
        for time_, share in self.points:
            pairs.append((start + time_ / last * length, (share if edge == "rise" else 1 - share) * vdd))
        return pairs

    def signoff(self):
        """The shape as signoff's [models] waveform: time in units of the 20 to 80 % time, share."""
        return [[round(t, 6), s] for t, s in self.points]


# The straight ramp, which the formula variant, the fits and the calibration take, and the driver
# waveform that the spice library is characterised and timed with: a fixed shape rounded from the
# recorded edges of the nets along sta/paths.toml's six-stage path through gate-loaded nets at tt,
# ss and ff (doc/method.rst, Timed paths through gate-loaded nets). Its middle is steeper than a
# ramp's and its tail after 80 % longer, as those edges were.
RAMP = Shape("ramp", ((0.0, 0.0), (1 / 0.6, 1.0)))
DRIVER = Shape("driver", ((0.0, 0.0), (0.20, 0.02), (0.28, 0.05), (0.39, 0.1), (0.57, 0.2), (0.72, 0.3),
                          (0.86, 0.4), (1.0, 0.5), (1.15, 0.6), (1.34, 0.7), (1.57, 0.8), (1.87, 0.9),
                          (2.12, 0.95), (2.45, 0.98), (3.0, 1.0)))
SHAPES = {shape.name: shape for shape in (RAMP, DRIVER)}


def shape_named(name):
    if name not in SHAPES:
        raise CharError(f"input shape {name!r} is not one of {', '.join(SHAPES)}")
    return SHAPES[name]


def char_folder(build, shape):
    """Folder of the characterisation of one input shape (a Shape or its name): the ramp's is
    build/char, another's build/char-NAME; build None is CHAR's folder."""
    shape = shape_named(shape.name if isinstance(shape, Shape) else shape)
    base = CHAR.parent if build is None else Path(build)
    return base / ("char" if shape is RAMP else f"char-{shape.name}")


# Deck
def ramp(slew, header, edge):
    """Full-swing time in seconds of a straight input ramp with the given table slew."""
    return slew * header.time_unit * header.derate / header.slew_span(edge)


def path_resistance(subckt, net, rail, kind, visited=()):
    """Largest sum of L/W over the simple paths of one polarity from a net to a rail."""
    worst = None
    for device in subckt.devices:
        if device.kind != kind or net not in (device.drain, device.source):
            continue
        other = device.source if net == device.drain else device.drain
        if other == rail:
            rest = 0.0
        elif other in ("VDD", "VSS") or other in visited:
            continue
        else:
            rest = path_resistance(subckt, other, rail, kind, visited + (net,))
            if rest is None:
                continue
        worst = max(worst or 0.0, device.l / device.w + rest)
    return worst


def conducting_resistance(stack):
    """Sum over the levels of a conducting stack of L/W, parallel devices of a level combined."""
    return sum(1.0 / sum(device.w / device.l for device in level) for level in stack.levels)


@functools.lru_cache(maxsize=None)
def edge_scale(kit, arc, input_edge):
    """L/W of the network that turns on at the arc's output for one input edge, against inv_2's
    network of the same polarity."""
    reference = kit.subckt(SCALE_REFERENCE)
    try:
        stack = chains.chain(kit, arc.cell, arc, input_edge)[-1].turning_on
    except (chains.ChainError, stacks.StackError) as error:
        raise CharError(f"{arc.cell} {arc.label}: no conducting path for the {input_edge} input ({error})") from None
    base = path_resistance(reference, reference.outputs()[0], stack.rail, stack.kind)
    return conducting_resistance(stack) / base


def predicted_slew(load, scale):
    """Output slew in seconds predicted from the load in farads and the path scale."""
    return SLEW_PER_FARAD * load * scale


def settle_window(load, scale):
    """Time after the input ramp that a transient runs, in seconds."""
    return SETTLE_FLOOR + SETTLE_SLEWS * predicted_slew(load, scale)


def max_step(ramp_time, load=0.0, scale=0.0):
    """Largest time step: a fiftieth of the ramp up to 1 ps, or a fortieth of the predicted output
    slew at the load (farads) and path scale where that is larger, times the skew factor."""
    floor = min(ramp_time / STEP_FRACTION, STEP_CAP)
    return max(floor, predicted_slew(load, scale) / SLEW_STEPS) * STEP_SKEW


def fine_step(ramp_time, load=0.0, scale=0.0):
    """The reference step of make bench-char: a four-hundredth of the ramp up to 0.5 ps."""
    return min(ramp_time / FINE_FRACTION, FINE_CAP) * STEP_SKEW


def tail(step):
    """Time a run goes on after its last window, in seconds."""
    return TAIL * max(step, TAIL_FLOOR)


def _number(value):
    return f"{value:.9g}"


def _vector(values):
    # compose makes a scalar of one value, which cannot be indexed, so a lone value is repeated
    values = list(values)
    if len(values) == 1:
        values *= 2
    return " ".join(_number(v) for v in values)


def nets(subckt, arc):
    """Deck nets for the subcircuit's ports, in port order."""
    named = []
    for port in subckt.ports:
        if port == arc.pin:
            named.append("in")
        elif port == arc.output:
            named.append("out")
        elif port in arc.side:
            named.append("vdd" if arc.side[port] else "0")
        elif port == "VDD":
            named.append("vdd")
        elif port == "VSS":
            named.append("0")
        elif port in subckt.outputs():
            named.append("open_" + port.lower())
        else:
            raise CharError(f"{arc.cell}: input {port} has no level in the arc {arc.label}")
    return " ".join(named)


def _stop_lines(edge, window):
    """The step and the stop time of one edge: with window, a settle window after t1, else t1 itself."""
    if window:
        return f"  let t2 = t1 + windows_{edge}[k]\n  let step = steps_{edge}[k]\n  let stop = t2 + tails_{edge}[k]\n"
    return f"  let step = steps_{edge}[k]\n  let stop = t1 + tails_{edge}[k]\n"


def _ramp_input(edge, vdd, window=True):
    """The control lines of one edge of a straight ramp; with window, the run goes on a settle window
    after the ramp."""
    low, high = ("0", _number(vdd)) if edge == "rise" else (_number(vdd), "0")
    return (f"  let t1 = t0 + ramps_{edge}[k]\n{_stop_lines(edge, window)}"
            f"  alter @vin[pwl] = [ 0 {low} $&t0 {low} $&t1 {high} ]")


def _shaped_input(edge, vdd, count, window=True):
    """The control lines of one edge of a shaped input: the shape stretched to the point's slew, t1
    where the input has settled, and th where it passes its delay threshold."""
    share = "shape_v[i]" if edge == "rise" else "(1 - shape_v[i])"
    end = _stop_lines(edge, window)
    return (f"  * the input shape stretched to this point's slew; t1 where it has settled, th where it passes\n"
            f"  * the delay threshold\n"
            f"  let t1 = t0 + ends_{edge}[k]\n  let th = t0 + crossings_{edge}[k]\n{end}"
            f"  let scale = scales_{edge}[k]\n  let pts[1] = {_number(0 if edge == 'rise' else vdd)}\n"
            f"  let i = 0\n  while i < {count}\n    let pts[2 * i + 2] = t0 + shape_t[i] * scale\n"
            f"    let pts[2 * i + 3] = {share} * {_number(vdd)}\n    let i = i + 1\n  end\n"
            f"  alter @vin[pwl] = pts")


def input_lines(shape, header, slews, vdd, window=True):
    """Placeholders of a deck's input edges for a list of table slews: shape_vectors (after the last
    compose line), rise_input, fall_input, and rise_charge_to and fall_charge_to, where the input
    charge ends. A straight ramp leaves the decks as they were before shapes."""
    if shape.straight:
        return {"shape_vectors": "", "rise_input": _ramp_input("rise", vdd, window),
                "fall_input": _ramp_input("fall", vdd, window), "rise_charge_to": "$&t1", "fall_charge_to": "$&t1"}
    times, shares = zip(*shape.points)
    vectors = [("shape_t", times), ("shape_v", shares)]
    for edge in ("rise", "fall"):
        vectors += [(f"scales_{edge}", [shape.scale(s, header, edge) for s in slews]),
                    (f"ends_{edge}", [shape.settled(s, header, edge) for s in slews]),
                    (f"crossings_{edge}", [shape.crossing(s, header, edge) for s in slews])]
    return {"shape_vectors": "".join(f"\ncompose {name} values {_vector(values)}" for name, values in vectors)
            + f"\nlet pts = vector({2 * len(times) + 2})",
            "rise_input": _shaped_input("rise", vdd, len(times), window),
            "fall_input": _shaped_input("fall", vdd, len(times), window),
            "rise_charge_to": "$&th", "fall_charge_to": "$&th"}


def deck_text(kit, corner, header, arc, points, models=None, dut=None, step=max_step, shape=RAMP):
    """The arc deck filled for a list of (slew, load) points in table units.

    The cell is the kit's subcircuit unless models (lines read before the circuit) and dut (the
    lines that tie the nets in, out and vdd) give another. step(ramp, load, scale) gives each
    point's largest time step from the straight ramp of its slew, whatever the shape. A straight ramp's input charge is
    taken over the ramp, any other shape's to the input's delay threshold.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    if not points:
        raise CharError(f"{arc.cell} {arc.label}: no points to simulate")
    vdd = corner.vdd
    rises = [shape.length(s, header, "rise") for s, _ in points]
    falls = [shape.length(s, header, "fall") for s, _ in points]
    loads = [c * header.cap_unit for _, c in points]
    windows, steps = {}, {}
    for edge in ("rise", "fall"):
        scale = edge_scale(kit, arc, edge)
        windows[edge] = [settle_window(c, scale) for c in loads]
        steps[edge] = [step(ramp(s, header, edge), c, scale) for (s, _), c in zip(points, loads)]
    first, second = arc.edges
    start = {"rise": 0, "fall": 1}
    pwl = _vector([0, 0, LEAD, 0, LEAD + rises[0], vdd])
    threshold = header.delay_threshold
    first_levels = header.slew_levels(first)
    second_levels = header.slew_levels(second)
    title = f"{arc.cell} {arc.label} at {corner.section}, {corner.temp:g} C, {vdd:g} V"
    inputs = input_lines(shape, header, [s for s, _ in points], vdd)
    return spice.fill(
        spice.template(DECK), title=title, temp=_number(corner.temp),
        vdd=_number(vdd),
        models=f".lib cornerMOSlv.lib {corner.section}\n.include sg13g2_stdcell.spice" if models is None else models,
        dut=f"Xdut {nets(kit.subckt(arc.cell), arc)} {arc.cell}" if dut is None else dut,
        load=_number(loads[0]), pwl=pwl, lead=_number(LEAD),
        ramps_rise=_vector(rises), ramps_fall=_vector(falls), loads=_vector(loads),
        windows_rise=_vector(windows["rise"]), windows_fall=_vector(windows["fall"]),
        steps_rise=_vector(steps["rise"]), steps_fall=_vector(steps["fall"]),
        tails_rise=_vector(map(tail, steps["rise"])), tails_fall=_vector(map(tail, steps["fall"])),
        count=len(points), **inputs,
        in_rise=_number(threshold["in_rise"] * vdd), in_fall=_number(threshold["in_fall"] * vdd),
        edge_1=first, edge_2=second,
        out_1=_number(threshold[first] * vdd), out_2=_number(threshold[second] * vdd),
        slew_1_from=_number(first_levels[start[first]] * vdd),
        slew_1_to=_number(first_levels[1 - start[first]] * vdd),
        slew_2_from=_number(second_levels[start[second]] * vdd),
        slew_2_to=_number(second_levels[1 - start[second]] * vdd))


# Session results
def _session(kit, text, run_dir, count):
    """One looping ngspice session; returns its deck path, RESULT rows and ngspice CPU seconds."""
    deck = Path(run_dir) / DECK
    started = spice.child_seconds()
    stdout = spice.run(kit, text, run_dir, DECK)
    seconds = spice.child_seconds() - started
    keys = [f"{name}{k}" for k in range(count) for name in ("rise", "fall", "pin", "supply")]
    return str(deck), spice.results(stdout, deck, keys), seconds


def readings(deck, rows, points):
    """Delay, slew and the output level before and after each input edge, per point, from RESULT rows."""
    rows = {row[0]: row[1:] for row in rows}
    found = {}
    for k, point in enumerate(points):
        entry = {}
        for input_edge in ("rise", "fall"):
            name = f"{input_edge}{k}"
            row = rows.get(name)
            if row is None or len(row) != 4 or not all(math.isfinite(v) for v in row):
                raise CharError(f"{deck}: result {name} missing or not a number ({row})")
            entry[input_edge] = list(row)
        found[point] = entry
    return found


def pin_readings(deck, rows, points):
    """Charge in coulombs that the input source gave over each input ramp, and the transient's time
    points, per point, from the arc deck's 'pin' RESULT rows."""
    rows = {row[0]: row[1:] for row in rows}
    found = {}
    for k, point in enumerate(points):
        name = f"pin{k}"
        row = rows.get(name)
        if row is None or len(row) != 3 or not all(math.isfinite(v) for v in row) or row[2] < 1:
            raise CharError(f"{deck}: result {name} missing or not a number ({row})")
        found[point] = {"charge": {"rise": row[0], "fall": row[1]}, "time_points": int(row[2])}
    return found


def charge_swing(vdd, header, shape):
    """Voltage per input edge over which the input charge is taken: the whole swing under a straight
    ramp, from the rail to the delay threshold under any other shape."""
    if shape.straight:
        return {"rise": vdd, "fall": vdd}
    threshold = header.delay_threshold
    return {"rise": threshold["in_rise"] * vdd, "fall": (1 - threshold["in_fall"]) * vdd}


def pin_capacitance(source, arc, vdd, point, pin, header=None, shape=RAMP):
    """Input capacitance in farads per input edge; a charge of the wrong sign (the source taking
    charge on a rising input or giving it on a falling one) is refused.

    Under a straight ramp it is the charge over the ramp over the swing, not over the settle window
    after it: at a fast input the driven stage switches after the ramp, and the Miller charge that
    follows reaches a driver only after its own output has crossed. Under any other shape it is the
    charge until the input passes its delay threshold over the voltage it has moved by then, the
    load that a driver sees up to its own delay threshold.
    """
    swing = charge_swing(vdd, header, shape)
    found = {"rise": -pin["charge"]["rise"] / swing["rise"], "fall": pin["charge"]["fall"] / swing["fall"]}
    for edge, value in found.items():
        if not value > 0:
            raise CharError(f"{source}: {arc.label} at slew {point[0]:g}, load {point[1]:g}: input charge over "
                            f"the {edge} input gives {value:g} F, not a positive capacitance")
    return found


def supply_readings(deck, rows, points):
    """Charge in coulombs through the supply source from each input ramp's start to its window's end,
    and the source's current before each edge, per point, from the arc deck's 'supply' RESULT rows.
    ngspice counts a source's current into its positive node, so a supply that gives charge reads
    negative."""
    rows = {row[0]: row[1:] for row in rows}
    found = {}
    for k, point in enumerate(points):
        name = f"supply{k}"
        row = rows.get(name)
        if row is None or len(row) != 4 or not all(math.isfinite(v) for v in row):
            raise CharError(f"{deck}: result {name} missing or not a number ({row})")
        found[point] = {"rise": [row[0], row[1]], "fall": [row[2], row[3]]}
    return found


def internal_energy(source, kit, arc, vdd, header, point, measured, supply, shape=RAMP):
    """Internal energy in joules per input edge: the supply's energy over the edge's window, less the
    leakage of the state before the edge until the output crosses and of the state after it from
    then, less the load's C V^2 where the supply charges the load.

    The state after one edge is the state before the other, so each edge's leakage current is read
    at the start of its own run. A supply that takes current at DC is refused."""
    slew, load = point
    capacitance = load * header.cap_unit
    idle = {edge: -supply[edge][1] for edge in ("rise", "fall")}
    for edge, current in idle.items():
        if current < 0:
            raise CharError(f"{source}: {arc.label} at slew {slew:g}, load {load:g}: the supply takes "
                            f"{-current:g} A at DC before the {edge} input")
    other = {"rise": "fall", "fall": "rise"}
    found = {}
    for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
        window = shape.settled(slew, header, input_edge) + settle_window(capacitance, edge_scale(kit, arc, input_edge))
        before = min(max(shape.crossing(slew, header, input_edge) + measured[input_edge][0], 0.0), window)
        leakage = idle[input_edge] * before + idle[other[input_edge]] * (window - before)
        energy = vdd * (-supply[input_edge][0] - leakage)
        if output_edge == "rise":
            energy -= capacitance * vdd ** 2
        found[input_edge] = energy
    return found


def check(source, arc, vdd, point, reading):
    """Delay and slew in seconds per input edge of one point, once its rail levels and slews pass.

    New results and cache hits both come through here, so source names the deck and, for a hit,
    the cache entry.
    """
    first, second = arc.edges
    rails = {"rise": vdd, "fall": 0.0}
    where = f"{source}: {arc.label} at slew {point[0]:g}, load {point[1]:g}"
    measured = {}
    for input_edge, output_edge, start in (("rise", first, second), ("fall", second, first)):
        delay, slew, before, after = reading[input_edge]
        if abs(before - rails[start]) > SETTLED * vdd:
            raise CharError(f"{where}: output at {before:.4g} V before the {input_edge} input, not at its rail")
        if abs(after - rails[output_edge]) > SETTLED * vdd:
            raise CharError(f"{where}: output at {after:.4g} V after the {input_edge} input, "
                            f"not settled within {SETTLED:.0%} of the rail")
        if not slew > SLEW_FLOOR:
            raise CharError(f"{where}: output slew {slew:g} s is not above {SLEW_FLOOR:g} s")
        measured[input_edge] = [delay, slew]
    return measured


def parse(deck, rows, points, arc, vdd):
    """Check a session's RESULT rows; delay and slew in seconds per point and input edge."""
    return {point: check(deck, arc, vdd, point, reading) for point, reading in readings(deck, rows, points).items()}


def table_values(arc, header, measured, energy=None):
    """Delay and transition in Liberty units from the measured seconds of one point, and the internal
    energy from the joules where they are given."""
    values = {}
    for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
        delay, slew = measured[input_edge]
        values["cell_" + output_edge] = delay / header.time_unit
        values[output_edge + "_transition"] = slew / header.derate / header.time_unit
        if energy is not None:
            values[output_edge + "_power"] = energy[input_edge] / header.energy_unit
    return values


# Cache
def _cache_path(key, folder=None):
    return Path(folder or CACHE) / key[:2] / f"{key}.json"


def cache_key(deck_keys, text):
    """Key of a one-point deck, which also changes when the result checks change."""
    return deck_keys.key(f"{text}\n* checks: settled {SETTLED!r}, slew above {SLEW_FLOOR!r}\n")


def _pair(values):
    pair = [float(v) for v in values]
    if len(pair) != 2 or not all(math.isfinite(v) for v in pair):
        raise ValueError
    return pair


def cached(key, arc, vdd, point, folder=None, header=None, shape=RAMP):
    """Delay and slew in seconds per input edge of a cached point, its input capacitance in farads per
    input edge and its supply reading, or None if there is no entry."""
    path = _cache_path(key, folder)
    if not path.exists():
        return None

    # read the entry
    try:
        entry = json.loads(path.read_text())
        if not isinstance(entry, dict):
            raise TypeError
        levelled = "levels" in entry
        if levelled:
            deck = entry["deck"]
            if not isinstance(deck, str):
                raise TypeError
            reading = {edge: _pair(entry["measured"][edge]) + _pair(entry["levels"][edge]) for edge in ("rise", "fall")}
            charge = _pair([entry["charge"]["rise"], entry["charge"]["fall"]])
            time_points = entry["time_points"]
            if not isinstance(time_points, int) or isinstance(time_points, bool) or time_points < 1:
                raise ValueError
            pin = {"charge": {"rise": charge[0], "fall": charge[1]}, "time_points": time_points}
            supply = {edge: _pair(entry["supply"][edge]) for edge in ("rise", "fall")}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise CharError(f"cache entry {path} is garbled; delete it to simulate the point again") from None

    # An entry written before the rail levels were kept cannot be checked, so it is refused
    # rather than read as a miss and overwritten without notice.
    if not levelled:
        raise CharError(f"cache entry {path} holds no rail levels and cannot be checked; "
                        f"delete it to simulate the point again")

    source = f"{deck} (cache entry {path})"
    return check(source, arc, vdd, point, reading), pin_capacitance(source, arc, vdd, point, pin, header, shape), supply


def write_entry(key, entry, folder=None):
    """Write a cache entry whole or not at all, since workers of one pool share the folder."""
    path = _cache_path(key, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(entry, indent=1, sort_keys=True))
    os.replace(temporary, path)


def store(key, deck, point, reading, pin, supply, folder=None):
    write_entry(key, {"deck": deck, "slew": point[0], "load": point[1],
                      "measured": {edge: values[:2] for edge, values in reading.items()},
                      "levels": {edge: values[2:] for edge, values in reading.items()},
                      "charge": pin["charge"], "time_points": pin["time_points"], "supply": supply}, folder)


def chunks(points, count):
    """Points dealt round-robin over at most count sessions, so slow and fast points mix."""
    count = max(1, min(count, len(points)))
    return [points[n::count] for n in range(count)]


def simulate(kit, corner, arc, points, workers=None, log=print, counts=None, pins=None, step=max_step,
             cache=None, runs=None, shape=RAMP):
    """Table values in Liberty units per (slew, load) point, from the cache or from new ngspice runs.

    counts, where given, receives the points run and taken from the cache, the time points and the
    ngspice CPU seconds of the points run; pins, where given, receives each point's input
    capacitance in pF per input edge. step gives each point's largest time step, cache the cache
    folder (default build/cache), runs the folder of the run folders (default build/run/char, and
    build/run/char-SHAPE for another input shape) and shape the input edge.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    points = sorted(set((float(s), float(c)) for s, c in points))
    started = time.monotonic()

    # Look up the cache point by point
    keys, values, capacitances, missing = {}, {}, {}, []
    deck_keys = spice.CacheKeys(kit, spice.DECKS)
    for point in points:
        keys[point] = cache_key(deck_keys, deck_text(kit, corner, header, arc, [point], step=step, shape=shape))
        hit = cached(keys[point], arc, corner.vdd, point, cache, header, shape)
        if hit is None:
            missing.append(point)
        else:
            source = f"cache entry {_cache_path(keys[point], cache)}"
            energy = internal_energy(source, kit, arc, corner.vdd, header, point, hit[0], hit[2], shape)
            values[point] = table_values(arc, header, hit[0], energy)
            capacitances[point] = hit[1]

    # Run the rest, one looping session per worker
    time_points, seconds = 0, 0.0
    if missing:
        workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
        groups = chunks(missing, workers)
        folder = Path(runs or RUNS.parent / char_folder(BUILD, shape).name) / corner.name / arc.cell / arc.folder
        with spice.pool(len(groups)) as executor:
            futures = {}
            for number, group in enumerate(groups):
                text = deck_text(kit, corner, header, arc, group, step=step, shape=shape)
                future = executor.submit(_session, kit, text, folder / f"chunk-{number}", len(group))
                futures[future] = group
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            failure = None
            for future in done:
                if future.exception() is not None:
                    failure = failure or future.exception()
                    continue
                deck, rows, spent = future.result()
                group = futures[future]
                try:
                    found = readings(deck, rows, group)
                    extra = pin_readings(deck, rows, group)
                    supplies = supply_readings(deck, rows, group)
                    measured = {point: check(deck, arc, corner.vdd, point, reading) for point, reading in found.items()}
                    inputs = {point: pin_capacitance(deck, arc, corner.vdd, point, extra[point], header, shape)
                              for point in group}
                    energies = {point: internal_energy(deck, kit, arc, corner.vdd, header, point, measured[point],
                                                       supplies[point], shape) for point in group}
                except CharError as error:
                    failure = failure or error
                    continue
                seconds += spent
                for point, reading in found.items():
                    store(keys[point], deck, point, reading, extra[point], supplies[point], cache)
                    values[point] = table_values(arc, header, measured[point], energies[point])
                    capacitances[point] = inputs[point]
                    time_points += extra[point]["time_points"]
            if failure is not None:
                raise failure

    if counts is not None:
        counts.update(run=len(missing), cached=len(points) - len(missing), time_points=time_points,
                      seconds=seconds)
    if pins is not None:
        pins.update({point: {edge: value / header.cap_unit for edge, value in found.items()}
                     for point, found in capacitances.items()})
    log(f"characterise {arc.cell} {arc.label} {corner.name}: {len(missing)} points run, "
        f"{len(points) - len(missing)} cached, {time.monotonic() - started:.1f} s"
        + (f", ngspice {seconds:.1f} s and {time_points} time points" if missing else ""))
    return values


# Default group
def pointwise_maximum(states):
    """{point: {table: value}} of a default group: each table's largest value over the states at each
    point, delay and transition each on its own, so it has no step where two states swap rank."""
    if not states:
        raise CharError("no states to take the maximum over")
    points = set(states[0])
    for state in states[1:]:
        if set(state) != points:
            raise CharError("the states of a default group do not share their points")
    found = {}
    for point in states[0]:
        names = set(states[0][point])
        if any(set(state[point]) != names for state in states[1:]):
            raise CharError(f"the states of a default group do not share their tables at {point}")
        found[point] = {name: max(state[point][name] for state in states) for name in states[0][point]}
    return found


# Tables and files
def rows(arc, values, pins):
    """CSV rows of one arc, one per point and input edge."""
    lines = []
    for (slew, load), entry in sorted(values.items()):
        for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
            lines.append({"cell": arc.cell, "pin": arc.pin, "output": arc.output, "when": arc.when,
                          "input_edge": input_edge, "output_edge": output_edge,
                          "slew_ns": repr(slew), "load_pf": repr(load),
                          "delay_ns": f"{entry['cell_' + output_edge]:.6g}",
                          "transition_ns": f"{entry[output_edge + '_transition']:.6g}",
                          "input_cap_pf": f"{pins[(slew, load)][input_edge]:.6g}",
                          "internal_pj": f"{entry[output_edge + '_power']:.6g}"})
    return lines


def characterise(kit, corner, cell, selected=None, workers=None, log=print, shape=RAMP, build=None):
    """Simulate every arc of a cell on its grid under one input shape and write CORNER/CELL.csv in the
    shape's folder (char_folder)."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    lines = []
    totals = {"run": 0, "cached": 0, "time_points": 0, "seconds": 0.0}
    for arc in selected or states.arcs(kit, cell):
        grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
        points = list(itertools.product(grid.slews, grid.loads))
        counts, pins = {}, {}
        values = simulate(kit, corner, arc, points, workers, log, counts=counts, pins=pins, shape=shape)
        lines += rows(arc, values, pins)
        for name in totals:
            totals[name] += counts[name]
    log(f"characterise {cell} {corner.name}{'' if shape is RAMP else ' ' + shape.name}: {totals['run']} points run, {totals['cached']} cached, "
        f"ngspice {totals['seconds'] / 60:.2f} core-minutes and {totals['time_points']} time points"
        + (f", {totals['seconds'] / totals['run']:.3f} s and {totals['time_points'] / totals['run']:.0f} "
           f"time points a point" if totals["run"] else ""))
    path = char_folder(build, shape) / corner.name / f"{cell}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(lines)
    return path


def load(corner, cell, folder=None):
    """Rows of a characterisation CSV with the numeric columns as floats."""
    path = Path(folder or CHAR) / corner / f"{cell}.csv"
    if not path.exists():
        raise CharError(f"characterisation {path} not found; run python -m plumbdelay characterise "
                        f"--corner {corner} --cell {cell}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise CharError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        found = []
        for number, line in enumerate(reader, 2):
            try:
                for name in NUMBERS:
                    line[name] = float(line[name])
                    if not math.isfinite(line[name]):
                        raise ValueError(name)
            except (TypeError, ValueError):
                raise CharError(f"{path}:{number}: row not understood") from None
            found.append(line)
    if not found:
        raise CharError(f"{path} holds no rows")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay characterise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", action="append", help="cell to run; may repeat (default sg13g2_inv_2)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--shape", choices=sorted(SHAPES), default=RAMP.name,
                        help="input edge: the straight ramp (default, written to build/char) or the driver "
                             "waveform of the spice library (build/char-driver)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for cell in args.cell or ["sg13g2_inv_2"]:
            path = characterise(kit, args.corner, cell, workers=args.jobs, shape=SHAPES[args.shape])
            print(f"wrote {path}")
    except (CharError, KitError, NetlistError, spice.SpiceError, indexes.GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
