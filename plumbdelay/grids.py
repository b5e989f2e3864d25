# Refined index grids
import argparse
import itertools
import sys
from dataclasses import dataclass, field

from plumbdelay import bounds, characterise, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.indexes import GridError, grid_for, grid_path
from plumbdelay.kit import Kit, KitError
from plumbdelay.tables import bilinear

# Three points per axis left inv_2's delay 3.3 to 4 times the interpolation bound between points
# at every corner, because it bends sharply below 47 fF at slow slews; ten bring all three under it
CAP_PER_AXIS = 10
GENERATOR = "# Written by `python -m plumbdelay grids` (make grids). Run it again rather than editing this file."


# Interpolation misses
@dataclass(frozen=True)
class Miss:
    share: float  # miss over the allowed error
    table: str
    arc: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def error(self):
        return self.interpolated - self.simulated


def _midpoint(lower, upper):
    return float(f"{(lower + upper) / 2:.6g}")


def centres(slews, loads):
    return [(_midpoint(s0, s1), _midpoint(c0, c1), i, j)
            for i, (s0, s1) in enumerate(zip(slews, slews[1:]))
            for j, (c0, c1) in enumerate(zip(loads, loads[1:]))]


def misses(bound, unit, slews, loads, values):
    """Misses of bilinear interpolation at every cell centre, worst first.

    values maps an arc name to {(slew, load): {table: value}} covering the grid and its centres.
    """
    found = []
    for arc, points in values.items():
        tables = sorted(next(iter(points.values())))
        for slew, load, i, j in centres(slews, loads):
            for table in tables:
                corner_values = [[points[(s, c)][table] for c in loads[j:j + 2]] for s in slews[i:i + 2]]
                interpolated = bilinear(slews[i:i + 2], loads[j:j + 2], corner_values, slew, load)
                simulated = points[(slew, load)][table]
                share = abs(interpolated - simulated) * unit / bound.allowed(simulated * unit)
                found.append((Miss(share, table, arc, slew, load, simulated, interpolated), i, j))
    found.sort(key=lambda item: (-item[0].share, item[0].table, item[0].arc, item[1], item[2]))
    return found


def edge_points(slews, loads, i, j):
    """Midpoints of the four edges of cell (i, j): two along the slew axis, two along the load axis."""
    slew, load = _midpoint(slews[i], slews[i + 1]), _midpoint(loads[j], loads[j + 1])
    return [(slew, loads[j]), (slew, loads[j + 1])], [(slews[i], load), (slews[i + 1], load)]


def axis_shares(bound, unit, slews, loads, miss, i, j, values):
    """Worst one-dimensional interpolation miss along each axis of a cell, as a share of the bound."""
    along_slew, along_load = edge_points(slews, loads, i, j)
    points = values[miss.arc]
    shares = []
    for edges, ends in ((along_slew, lambda p: [(slews[i], p[1]), (slews[i + 1], p[1])]),
                        (along_load, lambda p: [(p[0], loads[j]), (p[0], loads[j + 1])])):
        worst = 0.0
        for point in edges:
            simulated = points[point][miss.table]
            linear = 0.5 * sum(points[end][miss.table] for end in ends(point))
            worst = max(worst, abs(linear - simulated) * unit / bound.allowed(simulated * unit))
        shares.append(worst)
    return shares


def splits(bound, unit, slews, loads, found, added, cap=CAP_PER_AXIS, shares=None):
    """Slew and load midpoints of the worst cell that misses, on the axes still under the cap.

    One cell is split per round, so the next round judges the halves before another point is spent.
    Given the one-dimensional misses along each axis, only an axis that carries at least half of
    the larger one is split, so points go where the table bends.
    """
    for miss, i, j in found:
        if not bound.misses(miss.interpolated * unit, miss.simulated * unit):
            continue
        bent = [True, True] if shares is None else [share >= 0.5 * max(shares) for share in shares]
        return tuple([_midpoint(index[k], index[k + 1])] if added[axis] < cap and bent[axis] else []
                     for axis, (index, k) in enumerate(((slews, i), (loads, j))))
    return ([], [])


@dataclass
class Refinement:
    slews: tuple
    loads: tuple
    added: tuple = field(default_factory=lambda: ([], []))
    worst: Miss | None = None
    rounds: int = 0
    probes: int = 0


def refine(slews, loads, simulate, bound, unit=1e-9, cap=CAP_PER_AXIS, log=print):
    """Split grid cells whose centre misses bilinear interpolation until none does or the cap is reached.

    simulate(points) returns {arc: {(slew, load): {table: value}}} for a list of points.
    """
    result = Refinement(tuple(slews), tuple(loads))
    while True:
        result.rounds += 1
        probes = centres(result.slews, result.loads)
        points = list(itertools.product(result.slews, result.loads)) + [(s, c) for s, c, _, _ in probes]
        values = simulate(points)
        found = misses(bound, unit, result.slews, result.loads, values)
        result.worst = found[0][0]
        result.probes = len(probes)
        shares = None
        miss, i, j = found[0]
        if bound.misses(miss.interpolated * unit, miss.simulated * unit):
            along_slew, along_load = edge_points(result.slews, result.loads, i, j)
            edges = simulate(along_slew + along_load)
            merged = {arc: {**values[arc], **edges.get(arc, {})} for arc in values}
            shares = axis_shares(bound, unit, result.slews, result.loads, miss, i, j, merged)
        new = splits(bound, unit, result.slews, result.loads, found,
                     (len(result.added[0]), len(result.added[1])), cap, shares)
        log(f"round {result.rounds}: {len(probes)} centres, worst miss {result.worst.share:.2f} of the bound "
            f"({result.worst.table} at {result.worst.slew:g} ns, {result.worst.load:g} pF), "
            f"adding {len(new[0])} slews and {len(new[1])} loads")
        if not new[0] and not new[1]:
            return result
        for axis in (0, 1):
            result.added[axis].extend(new[axis])
        result.slews = tuple(sorted(result.slews + tuple(new[0])))
        result.loads = tuple(sorted(result.loads + tuple(new[1])))


# Grid files
def _list(values):
    return "[" + ", ".join(repr(float(v)) for v in values) + "]"


def write(path, cell, corner, bound, refined):
    lines = [GENERATOR, "", f'cell = "{cell}"', f'corner = "{corner}"', f'bound = "{bound}"']
    for pin, result in refined.items():
        worst = result.worst
        lines += ["", f"[pin.{pin}]",
                  f"index_1 = {_list(result.slews)}",
                  f"index_2 = {_list(result.loads)}",
                  f"added_1 = {_list(sorted(result.added[0]))}",
                  f"added_2 = {_list(sorted(result.added[1]))}",
                  f"rounds = {result.rounds}",
                  f"centres = {result.probes}",
                  "", f"[pin.{pin}.worst]",
                  f'table = "{worst.table}"',
                  f'arc = "{worst.arc}"',
                  f"slew_ns = {worst.slew!r}",
                  f"load_pf = {worst.load!r}",
                  f"simulated_ns = {worst.simulated:.6g}",
                  f"interpolated_ns = {worst.interpolated:.6g}",
                  f"miss_ps = {worst.error * 1e3:.4g}",
                  f"miss_pct = {100 * worst.error / worst.simulated:.4g}",
                  f"share_of_bound = {worst.share:.3g}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def default_label(pin, output):
    return f"{pin} to {output} default"


def with_default(values, arcs):
    """The states' values of one pin, and where the pin has more than one state its default group's:
    the pointwise maximum of each table over the states."""
    values = dict(values)
    by_output = {}
    for arc in arcs:
        by_output.setdefault(arc.output, []).append(arc.label)
    for output, labels in by_output.items():
        if len(labels) > 1:
            values[default_label(arcs[0].pin, output)] = characterise.pointwise_maximum(
                [values[label] for label in labels])
    return values


def refine_cell(kit, corner, cell, workers=None, log=print):
    """Refine every pin of a cell from the kit grid on its states and default tables, and write
    grids/CORNER/CELL.toml."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    unit = kit.header(corner).time_unit
    bound = bounds.grid_bound()
    by_pin = {}
    for arc in states.arcs(kit, cell):
        by_pin.setdefault(arc.pin, []).append(arc)
    refined = {}
    for pin, pin_arcs in by_pin.items():
        def simulate(points):
            return with_default({arc.label: characterise.simulate(kit, corner, arc, points, workers, log)
                                 for arc in pin_arcs}, pin_arcs)
        # Start from the kit grid on purpose, so a rerun does not build on the committed file
        grid = grid_for(kit, cell, corner, pin, kit_grid=True)
        log(f"grids {cell} {pin} {corner.name}: kit grid {len(grid.slews)} x {len(grid.loads)}, bound {bound}")
        refined[pin] = refine(grid.slews, grid.loads, simulate, bound, unit, log=log)
    return write(grid_path(cell, corner.name), cell, corner.name, bound, refined)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay grids")
    parser.add_argument("--corner", action="append", help="corner; may repeat (default tt)")
    parser.add_argument("--cell", action="append", help="cell; may repeat (default sg13g2_inv_2)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            for cell in args.cell or ["sg13g2_inv_2"]:
                print(f"wrote {refine_cell(kit, corner, cell, args.jobs)}")
    except (GridError, characterise.CharError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
