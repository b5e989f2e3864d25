# Direct ngspice characterisation
import argparse
import csv
import itertools
import json
import math
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, wait
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import indexes, spice
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CACHE = BUILD / "cache"
CHAR = BUILD / "char"
RUNS = BUILD / "run" / "char"
DECK = "arc.sp"

COLUMNS = ("cell", "pin", "output", "when", "input_edge", "output_edge",
           "slew_ns", "load_pf", "delay_ns", "transition_ns")
SENSES = ("negative_unate", "positive_unate")

# Start the input ramp a little after the operating point
LEAD = 50e-12

# The window after each ramp must cover the output tail at the largest load. inv_2 at tt
# with 0.6 pF needs 2.8 ns to come within 2 % of the rail, so 0.5 ns + 8 ns/pF gives 5.3 ns.
# Other cells scale the per-farad part by their weakest output path against inv_2's.
SETTLE_FLOOR = 0.5e-9
SETTLE_PER_FARAD = 8e-9 / 1e-12
SETTLE_REFERENCE = "sg13g2_inv_2"

# Result checks, which are part of every cache key
SETTLED = 0.02
SLEW_FLOOR = 0.0

# Cap the step at a fiftieth of the ramp and at 2 ps. With the default options the output of a
# slow ramp into a small load crosses in a small part of the ramp, and a step of ramp/10 puts
# the 20-80 % slew at 2.5 ns and 1 fF some 75 % high. On the inv_2 grid at tt, against runs
# at ramp/400 and 0.5 ps, a 5 ps cap left the 1 fF slews up to 1 % off and 2 ps left 0.3 %.
STEP_FRACTION = 50
STEP_CAP = 2e-12

# Scale the step by a factor far from any simple fraction. When a PWL segment is a whole or
# half number of steps long, ngspice 45 reaches the next breakpoint a few hundred ulps short,
# then aborts with "timestep too small" or loops on the rest. Round grid slews and windows
# made this happen (buf_8 at ss, slew 1.263 ns, 0.312 pF, end of the falling ramp).
STEP_SKEW = 0.927051


class CharError(RuntimeError):
    pass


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
            raise CharError(f"{self.cell} {self.pin}: sense {self.sense!r} is not one of {', '.join(SENSES)}")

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


# Arcs from the netlist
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
                    raise CharError(f"{subckt.name}: {net} is driven to both rails at {levels}")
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
                raise CharError(f"{cell}: {output} floats with {pin} and {side}")
            if low == high:
                continue
            sense = "negative_unate" if high == 0 else "positive_unate"
            when = "&".join(p if level else "!" + p for p, level in side.items())
            found.append(Arc(cell, pin, output, sense, side, when))
    if not found:
        raise CharError(f"{cell}: no input switches an output")
    return found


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


def drive_scale(kit, arc):
    """Weakest output path of the cell over that of the reference cell, the worse of both rails."""
    cell, reference = kit.subckt(arc.cell), kit.subckt(SETTLE_REFERENCE)
    scales = []
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        own = path_resistance(cell, arc.output, rail, kind)
        base = path_resistance(reference, reference.outputs()[0], rail, kind)
        if own is None or base is None:
            raise CharError(f"{arc.cell}: no {kind} path from {arc.output} to {rail}")
        scales.append(own / base)
    return max(scales)


def settle_window(load, scale=1.0):
    return SETTLE_FLOOR + SETTLE_PER_FARAD * load * scale


def max_step(ramp_time):
    return min(ramp_time / STEP_FRACTION, STEP_CAP) * STEP_SKEW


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


def deck_text(kit, corner, header, arc, points, models=None, dut=None):
    """The arc deck filled for a list of (slew, load) points in table units.

    The cell is the kit's subcircuit unless models (lines read before the circuit) and dut (the
    lines that tie the nets in, out and vdd) give another.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    if not points:
        raise CharError(f"{arc.cell} {arc.label}: no points to simulate")
    vdd = corner.vdd
    rises = [ramp(s, header, "rise") for s, _ in points]
    falls = [ramp(s, header, "fall") for s, _ in points]
    loads = [c * header.cap_unit for _, c in points]
    scale = drive_scale(kit, arc)
    windows = [settle_window(c, scale) for c in loads]
    steps = [max_step(min(r, f)) for r, f in zip(rises, falls)]
    first, second = arc.edges
    start = {"rise": 0, "fall": 1}

    t1 = LEAD + rises[0]
    t2 = t1 + windows[0]
    pwl = _vector([0, 0, LEAD, 0, t1, vdd, t2, vdd, t2 + falls[0], 0])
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
        windows=_vector(windows), steps=_vector(steps), count=len(points),
        in_rise=_number(threshold["in_rise"] * vdd), in_fall=_number(threshold["in_fall"] * vdd),
        edge_1=first, edge_2=second,
        out_1=_number(threshold[first] * vdd), out_2=_number(threshold[second] * vdd),
        slew_1_from=_number(first_levels[start[first]] * vdd),
        slew_1_to=_number(first_levels[1 - start[first]] * vdd),
        slew_2_from=_number(second_levels[start[second]] * vdd),
        slew_2_to=_number(second_levels[1 - start[second]] * vdd))


# Session results
def _session(kit, text, run_dir, count):
    """One looping ngspice session; returns its deck path and RESULT rows."""
    deck = Path(run_dir) / DECK
    stdout = spice.run(kit, text, run_dir, DECK)
    keys = [f"{edge}{k}" for k in range(count) for edge in ("rise", "fall")]
    return str(deck), spice.results(stdout, deck, keys)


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


def table_values(arc, header, measured):
    """Delay and transition in Liberty units from the measured seconds of one point."""
    values = {}
    for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
        delay, slew = measured[input_edge]
        values["cell_" + output_edge] = delay / header.time_unit
        values[output_edge + "_transition"] = slew / header.derate / header.time_unit
    return values


# Cache
def _cache_path(key):
    return CACHE / key[:2] / f"{key}.json"


def cache_key(deck_keys, text):
    """Key of a one-point deck, which also changes when the result checks change."""
    return deck_keys.key(f"{text}\n* checks: settled {SETTLED!r}, slew above {SLEW_FLOOR!r}\n")


def _pair(values):
    pair = [float(v) for v in values]
    if len(pair) != 2 or not all(math.isfinite(v) for v in pair):
        raise ValueError
    return pair


def cached(key, arc, vdd, point):
    """Delay and slew in seconds per input edge of a cached point, or None if there is no entry."""
    path = _cache_path(key)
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
    except (ValueError, KeyError, TypeError, AttributeError):
        raise CharError(f"cache entry {path} is garbled; delete it to simulate the point again") from None

    # An entry written before the rail levels were kept cannot be checked, so it is refused
    # rather than read as a miss and overwritten without notice.
    if not levelled:
        raise CharError(f"cache entry {path} holds no rail levels and cannot be checked; "
                        f"delete it to simulate the point again")

    return check(f"{deck} (cache entry {path})", arc, vdd, point, reading)


def store(key, deck, point, reading):
    path = _cache_path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    entry = {"deck": deck, "slew": point[0], "load": point[1],
             "measured": {edge: values[:2] for edge, values in reading.items()},
             "levels": {edge: values[2:] for edge, values in reading.items()}}
    temporary.write_text(json.dumps(entry, indent=1, sort_keys=True))
    os.replace(temporary, path)


def chunks(points, count):
    """Points dealt round-robin over at most count sessions, so slow and fast points mix."""
    count = max(1, min(count, len(points)))
    return [points[n::count] for n in range(count)]


def simulate(kit, corner, arc, points, workers=None, log=print, counts=None):
    """Table values in ns per (slew, load) point, from the cache or from new ngspice runs.

    counts, where given, receives the number of points run and taken from the cache.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    points = sorted(set((float(s), float(c)) for s, c in points))
    started = time.monotonic()

    # Look up the cache point by point
    keys, values, missing = {}, {}, []
    deck_keys = spice.CacheKeys(kit, spice.DECKS)
    for point in points:
        keys[point] = cache_key(deck_keys, deck_text(kit, corner, header, arc, [point]))
        hit = cached(keys[point], arc, corner.vdd, point)
        if hit is None:
            missing.append(point)
        else:
            values[point] = table_values(arc, header, hit)

    # Run the rest, one looping session per worker
    if missing:
        workers = workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1))
        groups = chunks(missing, workers)
        folder = RUNS / corner.name / arc.cell / arc.folder
        with spice.pool(len(groups)) as executor:
            futures = {}
            for number, group in enumerate(groups):
                text = deck_text(kit, corner, header, arc, group)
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
                deck, rows = future.result()
                found = readings(deck, rows, futures[future])
                measured = {point: check(deck, arc, corner.vdd, point, reading) for point, reading in found.items()}
                for point, reading in found.items():
                    store(keys[point], deck, point, reading)
                    values[point] = table_values(arc, header, measured[point])
            if failure is not None:
                raise failure

    if counts is not None:
        counts.update(run=len(missing), cached=len(points) - len(missing))
    log(f"characterise {arc.cell} {arc.label} {corner.name}: {len(missing)} points run, "
        f"{len(points) - len(missing)} cached, {time.monotonic() - started:.1f} s")
    return values


# Tables and files
def rows(arc, values):
    """CSV rows of one arc, one per point and input edge."""
    lines = []
    for (slew, load), entry in sorted(values.items()):
        for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
            lines.append({"cell": arc.cell, "pin": arc.pin, "output": arc.output, "when": arc.when,
                          "input_edge": input_edge, "output_edge": output_edge,
                          "slew_ns": repr(slew), "load_pf": repr(load),
                          "delay_ns": f"{entry['cell_' + output_edge]:.6g}",
                          "transition_ns": f"{entry[output_edge + '_transition']:.6g}"})
    return lines


def characterise(kit, corner, cell, selected=None, workers=None, log=print):
    """Simulate every arc of a cell on its grid and write build/char/CORNER/CELL.csv."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    lines = []
    for arc in selected or arcs(kit, cell):
        grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
        points = list(itertools.product(grid.slews, grid.loads))
        lines += rows(arc, simulate(kit, corner, arc, points, workers, log))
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
                for name in ("slew_ns", "load_pf", "delay_ns", "transition_ns"):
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
