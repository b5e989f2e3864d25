# Pin capacitance per state
import argparse
import csv
import itertools
import json
import math
import os
import statistics
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, wait
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import characterise, indexes, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
DECK = "pin.sp"
COLUMNS = ("pin", "when", "sensitising", "edge", "capacitance_pf", "points")
EDGES = ("rise", "fall")

# Result checks, which are part of every cache key
SETTLED = 0.02

# An output that switches crosses half the supply, so a state that does not sensitise it may move
# it by a quarter at most. Coupling through the gate overlap moved it by up to 8 % in a scratch run
# at tt, ss and ff (ss, a21oi_1 A1 when !A2&!B1 at the fastest slew and 1 fF).
GLITCH = 0.25

# Step a fiftieth of the ramp without the arc deck's 1 ps cap, because no output edge follows the
# ramp here. In a scratch run of every state that sensitises nothing at tt, ss and ff, the charge
# lay within 0.5 % of a run at ramp/400 capped at 0.5 ps (worst mux2_1 S) for a ninth of the time.
STEP_FRACTION = 50


class PinError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    """One level assignment of the inputs other than pin."""
    cell: str
    pin: str
    side: dict = field(hash=False)
    when: str
    sensitising: bool
    output: int | None = None

    @property
    def label(self):
        return f"{self.pin} when {self.when}" if self.when else self.pin


# States
def pin_states(kit, cell):
    """Every state of the other inputs per input pin, in binary order, each marked sensitising when an
    arc of the cell runs in it; a state that is not also carries the static output level."""
    subckt = kit.subckt(cell)
    inputs, outputs = subckt.inputs(), subckt.outputs()
    if not inputs:
        raise PinError(f"{cell}: no inputs")
    if len(outputs) != 1:
        raise PinError(f"{cell}: {len(outputs)} outputs; the pin deck loads exactly one")
    sensitised = {(arc.pin, arc.when) for arc in states.arcs(kit, cell)}
    found = {}
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        found[pin] = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            when = "&".join(p if level else "!" + p for p, level in side.items())
            if (pin, when) in sensitised:
                found[pin].append(State(cell, pin, side, when, True))
                continue
            low = states.logic(subckt, {**side, pin: 0}).get(outputs[0])
            high = states.logic(subckt, {**side, pin: 1}).get(outputs[0])
            if low is None or low != high:
                raise PinError(f"{cell}: {pin} when {when} is not an arc, yet the output reads {low} and {high}")
            found[pin].append(State(cell, pin, side, when, False, low))
    return found


def slews(grid):
    """First, middle (the upper of two) and last slew of a grid's index."""
    values = grid.slews
    return sorted({values[0], values[len(values) // 2], values[-1]})


# Deck
def max_step(ramp_time):
    return ramp_time / STEP_FRACTION * characterise.STEP_SKEW


def nets(subckt, state):
    named = []
    for port in subckt.ports:
        if port == state.pin:
            named.append("in")
        elif port in state.side:
            named.append("side_" + port.lower())
        elif port == "VDD":
            named.append("vdd")
        elif port == "VSS":
            named.append("0")
        elif port in subckt.outputs():
            named.append("out")
        else:
            raise PinError(f"{state.cell}: input {port} has no level in {state.label}")
    return " ".join(named)


def deck_text(kit, corner, header, pin, points, load, step=None, shape=characterise.RAMP):
    """The pin deck for a list of (state, slew) points of one pin, slews in table units and the load
    in farads; step(ramp) gives a point's largest time step from the straight ramp of its slew, and
    shape is the input edge."""
    step = step or max_step
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    if not points:
        raise PinError(f"{pin}: no points to simulate")
    cell = points[0][0].cell
    if any(state.pin != pin or state.cell != cell for state, _ in points):
        raise PinError(f"{cell} {pin}: a point of another pin or cell in the session")
    vdd = corner.vdd
    rises = [shape.settled(s, header, "rise") for _, s in points]
    falls = [shape.settled(s, header, "fall") for _, s in points]
    steps = {edge: [step(characterise.ramp(s, header, edge)) for _, s in points] for edge in EDGES}
    others = list(points[0][0].side)
    levels, alters = [], []
    for other in others:
        name = other.lower()
        values = [vdd if state.side[other] else 0.0 for state, _ in points]
        levels.append(f"compose level_{name} values {characterise._vector(values)}")
        alters.append(f"  let level = level_{name}[k]\n  alter vside_{name} dc = $&level")
    title = f"{cell} {pin} input charge at {corner.section}, {corner.temp:g} C, {vdd:g} V"
    number = characterise._number
    return spice.fill(
        spice.template(DECK), title=title, temp=number(corner.temp), vdd=number(vdd),
        models=f".lib cornerMOSlv.lib {corner.section}\n.include sg13g2_stdcell.spice",
        dut=f"Xdut {nets(kit.subckt(cell), points[0][0])} {cell}", load=number(load),
        pwl=characterise._vector([0, 0, characterise.LEAD, 0, characterise.LEAD + rises[0], vdd]),
        sources="\n".join(f"Vside_{other.lower()} side_{other.lower()} 0 0" for other in others),
        levels="\n".join(levels), alters="\n".join(alters), lead=number(characterise.LEAD), count=len(points),
        ramps_rise=characterise._vector(rises), ramps_fall=characterise._vector(falls),
        steps_rise=characterise._vector(steps["rise"]), steps_fall=characterise._vector(steps["fall"]),
        tails_rise=characterise._vector(map(characterise.tail, steps["rise"])),
        tails_fall=characterise._vector(map(characterise.tail, steps["fall"])),
        **characterise.input_lines(shape, header, [s for _, s in points], vdd, window=False))


# Results
def capacitance(source, point, vdd, row, header=None, shape=characterise.RAMP):
    """Input capacitance in farads per input edge of one point, as the charge over the voltage it was
    taken over (characterise.charge_swing), once the output held its level.

    A charge of the wrong sign (the source taking charge on a rising input or giving it on a falling
    one) is refused, and so is an output that left its rail, because then the state sensitises it.
    """
    state, slew = point
    where = f"{source}: {state.cell} {state.label} at slew {slew:g}"
    if row is None or len(row) != 8 or not all(math.isfinite(v) for v in row):
        raise PinError(f"{where}: result missing or not a number ({row})")
    charge_rise, charge_fall, before_rise, before_fall, low_rise, low_fall, high_rise, high_fall = row
    rail = vdd * state.output
    for edge, before, low, high in (("rise", before_rise, low_rise, high_rise),
                                    ("fall", before_fall, low_fall, high_fall)):
        if abs(before - rail) > SETTLED * vdd:
            raise PinError(f"{where}: output at {before:.4g} V before the {edge} input, not at {rail:g} V")
        if max(abs(low - rail), abs(high - rail)) > GLITCH * vdd:
            raise PinError(f"{where}: output moves from {low:.4g} to {high:.4g} V over the {edge} input, more "
                           f"than {GLITCH:.0%} of the supply from its {rail:g} V")
    swing = characterise.charge_swing(vdd, header, shape)
    found = {"rise": -charge_rise / swing["rise"], "fall": charge_fall / swing["fall"]}
    for edge, value in found.items():
        if not value > 0:
            raise PinError(f"{where}: input charge over the {edge} input gives {value:g} F, not a positive "
                           f"capacitance")
    return found


def _session(kit, text, run_dir, count):
    """One looping ngspice session; returns its deck path, RESULT rows and ngspice CPU seconds."""
    deck = Path(run_dir) / DECK
    started = spice.child_seconds()
    stdout = spice.run(kit, text, run_dir, DECK)
    seconds = spice.child_seconds() - started
    return str(deck), spice.results(stdout, deck), seconds


# Cache
def cache_key(deck_keys, text):
    return deck_keys.key(f"{text}\n* checks: settled {SETTLED!r}, glitch {GLITCH!r}\n")


def cached(key, point, vdd, folder=None, header=None, shape=characterise.RAMP):
    path = characterise._cache_path(key, folder)
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        deck = entry["deck"]
        row = [float(v) for v in entry["row"]]
        if not isinstance(deck, str):
            raise TypeError
    except (ValueError, KeyError, TypeError, AttributeError):
        raise PinError(f"cache entry {path} is garbled; delete it to simulate the point again") from None
    return capacitance(f"{deck} (cache entry {path})", point, vdd, row, header, shape)


def store(key, deck, row, folder=None):
    characterise.write_entry(key, {"deck": deck, "row": row}, folder)


# Runs
def measure(kit, corner, cell, pin_points, cache, runs, workers=None, shape=characterise.RAMP):
    """Input capacitance in farads per (state, slew) point and input edge under one input shape, from
    the cache or one session per pin; returns the capacitances, the points run and the ngspice CPU
    seconds."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    found, missing = {}, {}
    deck_keys = spice.CacheKeys(kit, spice.DECKS)
    keys = {}
    for pin, (points, load) in pin_points.items():
        for point in points:
            keys[point] = cache_key(deck_keys, deck_text(kit, corner, header, pin, [point], load, shape=shape))
            hit = cached(keys[point], point, corner.vdd, cache, header, shape)
            if hit is None:
                missing.setdefault(pin, []).append(point)
            else:
                found[point] = hit

    # one session per pin
    seconds, run = 0.0, 0
    if missing:
        workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
        with spice.pool(min(workers, len(missing))) as executor:
            futures = {}
            for pin, points in missing.items():
                text = deck_text(kit, corner, header, pin, points, pin_points[pin][1], shape=shape)
                future = executor.submit(_session, kit, text, Path(runs) / corner.name / cell / pin, len(points))
                futures[future] = points
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            failure = None
            for future in done:
                if future.exception() is not None:
                    failure = failure or future.exception()
                    continue
                deck, rows, spent = future.result()
                points = futures[future]
                by_name = {row[0]: row[1:] for row in rows}
                try:
                    values = {point: capacitance(deck, point, corner.vdd, by_name.get(f"pin{k}"), header, shape)
                              for k, point in enumerate(points)}
                except PinError as error:
                    failure = failure or error
                    continue
                seconds += spent
                run += len(points)
                for k, point in enumerate(points):
                    store(keys[point], deck, by_name[f"pin{k}"], cache)
                found.update(values)
            if failure is not None:
                raise failure
    return found, run, seconds


def sensitising(rows, state):
    """Median over the grid points of the characterisation's input charge per edge of one sensitising
    state, with the number of points."""
    found = {}
    for edge in EDGES:
        values = [row["input_cap_pf"] for row in rows
                  if row["pin"] == state.pin and row["when"] == state.when and row["input_edge"] == edge]
        if not values:
            raise PinError(f"{state.cell} {state.label}: no {edge} input in the characterisation")
        found[edge] = (statistics.median(values), len(values))
    return found


def characterise_pins(kit, corner, cell, build=BUILD, workers=None, log=print, shape=characterise.RAMP):
    """Pin capacitance of every state of the other inputs under one input shape, written to
    CORNER/CELL.pins.csv in the shape's characterisation folder; returns the path and the ngspice CPU
    seconds spent."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    started = time.monotonic()
    build = Path(build)
    every = pin_states(kit, cell)
    folder = characterise.char_folder(build, shape)
    rows = characterise.load(corner.name, cell, folder)

    # points of the states that do not sensitise the output
    pin_points = {}
    for pin, held in every.items():
        idle = [state for state in held if not state.sensitising]
        if idle:
            grid = indexes.grid_for(kit, cell, corner.name, pin)
            pin_points[pin] = ([(state, slew) for state in idle for slew in slews(grid)],
                               grid.loads[0] * header.cap_unit)
    measured, run, seconds = measure(kit, corner, cell, pin_points, build / "cache",
                                     build / "run" / ("pins" if shape.straight else f"pins-{shape.name}"), workers,
                                     shape)

    # a line per pin, state and edge
    lines = []
    for pin, held in every.items():
        for state in held:
            if state.sensitising:
                values = sensitising(rows, state)
            else:
                points = [point for point in pin_points[pin][0] if point[0] == state]
                values = {edge: (statistics.median(measured[point][edge] / header.cap_unit for point in points),
                                 len(points)) for edge in EDGES}
            for edge in EDGES:
                lines.append({"pin": pin, "when": state.when, "sensitising": "yes" if state.sensitising else "no",
                              "edge": edge, "capacitance_pf": f"{values[edge][0]:.6g}", "points": values[edge][1]})
    path = folder / corner.name / f"{cell}.pins.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(lines)
    total = sum(len(points) for points, _ in pin_points.values())
    log(f"pins {cell} {corner.name}{'' if shape.straight else ' ' + shape.name}: {sum(map(len, every.values()))} states, {run} points run, {total - run} "
        f"cached, {time.monotonic() - started:.1f} s" + (f", ngspice {seconds:.2f} s" if run else ""))
    return path, seconds


# Files
def load(corner, cell, folder=None):
    """Rows of a pins CSV, refused when garbled or when a pin lacks a state of the other inputs."""
    path = Path(folder or BUILD / "char") / corner / f"{cell}.pins.csv"
    if not path.exists():
        raise PinError(f"pins {path} not found; run python -m plumbdelay pins --corner {corner} --cell {cell}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise PinError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        found = []
        for number, line in enumerate(reader, 2):
            try:
                line["capacitance_pf"] = float(line["capacitance_pf"])
                line["points"] = int(line["points"])
            except (TypeError, ValueError):
                raise PinError(f"{path}:{number}: row not understood") from None
            if not math.isfinite(line["capacitance_pf"]) or not line["capacitance_pf"] > 0:
                raise PinError(f"{path}:{number}: capacitance {line['capacitance_pf']:g} is not a positive number")
            if line["points"] < 1 or line["edge"] not in EDGES or line["sensitising"] not in ("yes", "no"):
                raise PinError(f"{path}:{number}: row not understood")
            found.append(line)
    if not found:
        raise PinError(f"{path} holds no rows")
    keys = [(line["pin"], line["when"], line["edge"]) for line in found]
    if len(set(keys)) != len(keys):
        raise PinError(f"{path}: a pin, state and edge is listed twice")
    return path, found


def liberty_pins(corner, cell, folder=None):
    """capacitance, rise_capacitance and fall_capacitance of every input in pF: each edge the mean over
    every state of the other inputs, and capacitance the mean of the two edges."""
    path, rows = load(corner, cell, folder)
    pins = list(dict.fromkeys(row["pin"] for row in rows))
    found = {}
    for pin in pins:
        others = {p for p in pins if p != pin}
        by_state = {}
        for row in rows:
            if row["pin"] == pin:
                by_state.setdefault(row["when"], {})[row["edge"]] = row["capacitance_pf"]
        for when, edges in by_state.items():
            named = {term.lstrip("!") for term in when.split("&")} if when else set()
            if named != others:
                raise PinError(f"{path}: {pin} when {when!r} does not set exactly the other inputs "
                               f"{', '.join(sorted(others)) or '(none)'}")
            if set(edges) != set(EDGES):
                raise PinError(f"{path}: {pin} when {when!r} lacks the {' and '.join(set(EDGES) - set(edges))} edge")
        if len(by_state) != 2 ** len(others):
            raise PinError(f"{path}: {pin} has {len(by_state)} states of the other inputs, not {2 ** len(others)}")
        rise = sum(edges["rise"] for edges in by_state.values()) / len(by_state)
        fall = sum(edges["fall"] for edges in by_state.values()) / len(by_state)
        found[pin] = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay pins")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", action="append", help="cell to run; may repeat (default every library cell)")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder (default build)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--shape", choices=sorted(characterise.SHAPES), default=characterise.RAMP.name,
                        help="input edge, as characterise takes it (default ramp)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        total = 0.0
        for cell in args.cell or kit.library_cells():
            path, seconds = characterise_pins(kit, args.corner, cell, args.build, args.jobs,
                                              shape=characterise.SHAPES[args.shape])
            total += seconds
            print(f"wrote {path}")
        print(f"pins {args.corner}: ngspice {total:.2f} s")
    except (PinError, characterise.CharError, KitError, NetlistError, spice.SpiceError, indexes.GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
