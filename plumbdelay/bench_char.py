# Step rule benchmark and the cost of the spice characterisation (make bench-char, never run in CI)
import argparse
import itertools
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import bounds, characterise, indexes, liberty, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import Kit, KitError

# The step rule is held to runs at the fine step within 0.3 % or 0.1 ps (Step 4 of the architecture)
STEP_BOUND = bounds.Bound(0.3, 0.1)

# A fixed spread of 20 points from 18.6 ps to 2.5 ns and 1 fF to 0.6 pF (buf_8 four times the load),
# holding the two points where coarser steps failed: 18.6 ps at 129.6 fF and 174 ps at 0.6 pF
SLEWS = (0.0186, 0.0966, 0.174, 0.6408, 2.5074)
LOADS = (0.001, 0.0234, 0.1296, 0.6)
LOAD_SCALE = {"sg13g2_buf_8": 4}

# The first arc-state of every cell, and the states named in the architecture's step test
NAMED = (("sg13g2_a21oi_1", "B1", "!A1&!A2"), ("sg13g2_mux2_1", "A0", "!A1&!S"), ("sg13g2_mux2_1", "S", "A0&!A1"))


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    share: float  # difference over the allowed one
    table: str
    slew: float
    load: float
    value: float
    reference: float

    @property
    def pct(self):
        return 100 * (self.value - self.reference) / self.reference

    @property
    def ps(self):
        return (self.value - self.reference) * 1e3


def differences(values, reference, bound=STEP_BOUND, unit=1e-9):
    """Every delay and transition against the reference run at the same point, as a share of the bound,
    worst first; a point or table missing on either side is an error. The internal energy is not held
    to the step bound, which is a time."""
    if set(values) != set(reference):
        raise BenchError(f"the runs do not share their points ({len(values)} against {len(reference)})")
    found = []
    for point in sorted(values):
        if set(values[point]) != set(reference[point]):
            raise BenchError(f"the runs do not share their tables at {point}")
        for table in (name for name in values[point] if name in liberty.TABLES):
            value, expected = values[point][table], reference[point][table]
            share = abs(value - expected) * unit / bound.allowed(expected * unit)
            found.append(Difference(share, table, point[0], point[1], value, expected))
    if not found:
        raise BenchError("no points to compare")
    found.sort(key=lambda d: (-d.share, d.table, d.slew, d.load))
    return found


def spread(cell):
    scale = LOAD_SCALE.get(cell, 1)
    return [(s, round(c * scale, 9)) for s, c in itertools.product(SLEWS, LOADS)]


def selected(kit, cells=None, named=NAMED):
    """The arc-states of the benchmark: each cell's first, then the named ones not already there.
    The cells default to the specification's library."""
    cells = kit.library_cells() if cells is None else cells
    chosen = []
    for cell in cells:
        chosen.append(states.arcs(kit, cell)[0])
    for cell, pin, when in named:
        if cell not in cells:
            continue
        arc = next((a for a in states.arcs(kit, cell) if a.pin == pin and a.when == when), None)
        if arc is None:
            raise BenchError(f"{cell} has no arc from {pin} when {when}")
        if arc not in chosen:
            chosen.append(arc)
    return chosen


def compare(kit, corner, arc, points, cache, workers=None, runs=None, shape=characterise.RAMP):
    """The step rule against the fine step at the points under one input shape: worst difference, and
    per step the time points and ngspice seconds a point."""
    found = {}
    for name, step in (("rule", characterise.max_step), ("fine", characterise.fine_step)):
        counts = {}
        values = characterise.simulate(kit, corner, arc, points, workers, log=lambda text: None, counts=counts,
                                       step=step, cache=cache, runs=runs, shape=shape)
        if counts["run"] != len(points):
            raise BenchError(f"{arc.cell} {arc.label} {corner}: {counts['cached']} points came from the "
                             f"scratch cache, so their cost is not measured")
        found[name] = (values, counts)
    worst = differences(found["rule"][0], found["fine"][0])[0]
    return worst, {name: counts for name, (_, counts) in found.items()}


def full_characterisation(kit, corners, cells, cache, workers=None, log=print, runs=None, shape=characterise.RAMP):
    """ngspice seconds and time points of every arc-state of the cells on the committed grids."""
    totals = {}
    for corner, cell in itertools.product(corners, cells):
        for arc in states.arcs(kit, cell):
            grid = indexes.grid_for(kit, cell, corner, arc.pin)
            counts = {}
            characterise.simulate(kit, corner, arc, list(itertools.product(grid.slews, grid.loads)), workers,
                                  log=lambda text: None, counts=counts, cache=cache, runs=runs, shape=shape)
            entry = totals.setdefault(cell, {"points": 0, "time_points": 0, "seconds": 0.0, "tables": 0})
            entry["points"] += counts["run"]
            entry["time_points"] += counts["time_points"]
            entry["seconds"] += counts["seconds"]
            entry["tables"] += 1
        log(f"bench-char: {cell} at {corner} on its committed grids done")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay bench-char")
    parser.add_argument("--corner", action="append", help="corner; may repeat (default tt, ss and ff)")
    parser.add_argument("--cell", action="append", help="cell; may repeat (default the specification's library)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--no-full", action="store_true", help="leave out the whole characterisation's cost")
    parser.add_argument("--shape", choices=sorted(characterise.SHAPES), default=characterise.RAMP.name,
                        help="input edge of every run (default ramp)")
    args = parser.parse_args(argv)
    shape = characterise.SHAPES[args.shape]
    corners = args.corner or ["tt", "ss", "ff"]
    failed = False
    try:
        kit = Kit()
        cells = tuple(args.cell or kit.library_cells())
        with tempfile.TemporaryDirectory(prefix="bench-char-") as scratch:
            cache = Path(scratch) / "cache"

            # the step rule against the fine step
            print(f"bench-char: step rule against min(ramp/{characterise.FINE_FRACTION}, "
                  f"{characterise.FINE_CAP * 1e12:g} ps) at {len(SLEWS) * len(LOADS)} points an arc-state, "
                  f"bound {STEP_BOUND}, input shape {shape.name}", flush=True)
            worst_all = None
            for corner in corners:
                for arc in selected(kit, cells):
                    worst, counts = compare(kit, corner, arc, spread(arc.cell), cache, args.jobs,
                                            Path(scratch) / "run", shape)
                    rule, fine = counts["rule"], counts["fine"]
                    verdict = "ok" if worst.share <= 1 else "MISS"
                    print(f"bench-char: {corner} {arc.cell} {arc.label}: worst {worst.table} {worst.pct:+.3f} % "
                          f"({worst.ps:+.4f} ps, {worst.share:.2f} of the bound) at {worst.slew:g} ns, "
                          f"{worst.load:g} pF, {verdict}; time points a point {rule['time_points'] / rule['run']:.0f} "
                          f"(fine {fine['time_points'] / fine['run']:.0f}), seconds a point "
                          f"{rule['seconds'] / rule['run']:.3f} (fine {fine['seconds'] / fine['run']:.3f})",
                          flush=True)
                    failed |= worst.share > 1
                    if worst_all is None or worst.share > worst_all[0].share:
                        worst_all = (worst, corner, arc)
            worst, corner, arc = worst_all
            print(f"bench-char: worst difference {worst.share:.2f} of {STEP_BOUND} ({worst.table} "
                  f"{worst.pct:+.3f} %, {worst.ps:+.4f} ps) at {corner} {arc.cell} {arc.label}, "
                  f"{worst.slew:g} ns, {worst.load:g} pF", flush=True)

            # the whole spice characterisation on the committed grids, from an empty cache
            if not args.no_full:
                started = time.monotonic()
                totals = full_characterisation(kit, corners, cells, Path(scratch) / "full", args.jobs,
                                               runs=Path(scratch) / "run", shape=shape)
                seconds = sum(entry["seconds"] for entry in totals.values())
                points = sum(entry["points"] for entry in totals.values())
                for cell, entry in totals.items():
                    print(f"bench-char: {cell}: {entry['tables']} arc-states, {entry['points']} points "
                          f"({entry['points'] / entry['tables']:.0f} a table), {entry['seconds'] / 60:.2f} "
                          f"core-minutes, {entry['seconds'] / entry['points']:.3f} s and "
                          f"{entry['time_points'] / entry['points']:.0f} time points a point", flush=True)
                print(f"bench-char: spice characterisation of {len(totals)} cells at {', '.join(corners)}: "
                      f"{points} points, {seconds / 60:.2f} core-minutes of ngspice ({seconds / points:.3f} s a "
                      f"point), {time.monotonic() - started:.0f} s wall", flush=True)
    except (BenchError, KitError, NetlistError, characterise.CharError, indexes.GridError,
            spice.SpiceError) as error:
        print(f"bench-char: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"bench-char: the step rule misses {STEP_BOUND} against the fine step", file=sys.stderr)
        return 1
    return 0
