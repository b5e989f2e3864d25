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


def deck_text(kit, corner, header, arc, points, models=None, dut=None, step=max_step):
    """The arc deck filled for a list of (slew, load) points in table units.

    The cell is the kit's subcircuit unless models (lines read before the circuit) and dut (the
    lines that tie the nets in, out and vdd) give another. step(ramp, load, scale) gives each
    point's largest time step.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    if not points:
        raise CharError(f"{arc.cell} {arc.label}: no points to simulate")
    vdd = corner.vdd
    rises = [ramp(s, header, "rise") for s, _ in points]
    falls = [ramp(s, header, "fall") for s, _ in points]
    loads = [c * header.cap_unit for _, c in points]
    windows, steps = {}, {}
    for edge, ramps in (("rise", rises), ("fall", falls)):
        scale = edge_scale(kit, arc, edge)
        windows[edge] = [settle_window(c, scale) for c in loads]
        steps[edge] = [step(r, c, scale) for r, c in zip(ramps, loads)]
    first, second = arc.edges
    start = {"rise": 0, "fall": 1}
    pwl = _vector([0, 0, LEAD, 0, LEAD + rises[0], vdd])
    threshold = header.delay_threshold
    first_levels = header.slew_levels(first)
    second_levels = header.slew_levels(second)
    title = f"{arc.cell} {arc.label} at {corner.section}, {corner.temp:g} C, {vdd:g} V"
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
        count=len(points),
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


def pin_capacitance(source, arc, vdd, point, pin):
    """Input capacitance in farads per input edge, as the charge over the ramp over its swing; a
    charge of the wrong sign (the source taking charge on a rising input or giving it on a falling
    one) is refused.

    The charge is taken over the ramp alone, not the settle window after it. At a fast input the
    driven stage switches after the ramp, and the Miller charge that follows reaches a driver in a
    path only after its own output has crossed, so charge to the settled state overstated the load.
    """
    found = {"rise": -pin["charge"]["rise"] / vdd, "fall": pin["charge"]["fall"] / vdd}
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


def internal_energy(source, kit, arc, vdd, header, point, measured, supply):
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
        ramp_time = ramp(slew, header, input_edge)
        window = ramp_time + settle_window(capacitance, edge_scale(kit, arc, input_edge))
        threshold = header.delay_threshold["in_" + input_edge]
        before = min(max(ramp_time * threshold + measured[input_edge][0], 0.0), window)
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


def cached(key, arc, vdd, point, folder=None):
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
    return check(source, arc, vdd, point, reading), pin_capacitance(source, arc, vdd, point, pin), supply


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
             cache=None, runs=None):
    """Table values in Liberty units per (slew, load) point, from the cache or from new ngspice runs.

    counts, where given, receives the points run and taken from the cache, the time points and the
    ngspice CPU seconds of the points run; pins, where given, receives each point's input
    capacitance in pF per input edge. step gives each point's largest time step, cache the cache
    folder (default build/cache) and runs the folder of the run folders (default build/run/char).
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    points = sorted(set((float(s), float(c)) for s, c in points))
    started = time.monotonic()

    # Look up the cache point by point
    keys, values, capacitances, missing = {}, {}, {}, []
    deck_keys = spice.CacheKeys(kit, spice.DECKS)
    for point in points:
        keys[point] = cache_key(deck_keys, deck_text(kit, corner, header, arc, [point], step=step))
        hit = cached(keys[point], arc, corner.vdd, point, cache)
        if hit is None:
            missing.append(point)
        else:
            source = f"cache entry {_cache_path(keys[point], cache)}"
            energy = internal_energy(source, kit, arc, corner.vdd, header, point, hit[0], hit[2])
            values[point] = table_values(arc, header, hit[0], energy)
            capacitances[point] = hit[1]

    # Run the rest, one looping session per worker
    time_points, seconds = 0, 0.0
    if missing:
        workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
        groups = chunks(missing, workers)
        folder = Path(runs or RUNS) / corner.name / arc.cell / arc.folder
        with spice.pool(len(groups)) as executor:
            futures = {}
            for number, group in enumerate(groups):
                text = deck_text(kit, corner, header, arc, group, step=step)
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
                    inputs = {point: pin_capacitance(deck, arc, corner.vdd, point, extra[point]) for point in group}
                    energies = {point: internal_energy(deck, kit, arc, corner.vdd, header, point, measured[point],
                                                       supplies[point]) for point in group}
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


def characterise(kit, corner, cell, selected=None, workers=None, log=print):
    """Simulate every arc of a cell on its grid and write build/char/CORNER/CELL.csv."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    lines = []
    totals = {"run": 0, "cached": 0, "time_points": 0, "seconds": 0.0}
    for arc in selected or states.arcs(kit, cell):
        grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
        points = list(itertools.product(grid.slews, grid.loads))
        counts, pins = {}, {}
        values = simulate(kit, corner, arc, points, workers, log, counts=counts, pins=pins)
        lines += rows(arc, values, pins)
        for name in totals:
            totals[name] += counts[name]
    log(f"characterise {cell} {corner.name}: {totals['run']} points run, {totals['cached']} cached, "
        f"ngspice {totals['seconds'] / 60:.2f} core-minutes and {totals['time_points']} time points"
        + (f", {totals['seconds'] / totals['run']:.3f} s and {totals['time_points'] / totals['run']:.0f} "
           f"time points a point" if totals["run"] else ""))
    path = CHAR / corner.name / f"{cell}.csv"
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
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for cell in args.cell or ["sg13g2_inv_2"]:
            path = characterise(kit, args.corner, cell, workers=args.jobs)
            print(f"wrote {path}")
    except (CharError, KitError, NetlistError, spice.SpiceError, indexes.GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
