# Method energy beside the spice internal energy
import argparse
import math
import statistics
import sys
from pathlib import Path

from plumbdelay import caps, characterise, devices, formula, indexes, solver, states, variants
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CELL = "sg13g2_inv_2"
EDGES = ("rise", "fall")
FEMTO = 1e-15
COLUMNS = ("corner", "slew_ns", "load_pf",
           "rise_input_short_fj", "spice_fall_power_fj", "rise_input_difference_pct",
           "fall_input_short_fj", "spice_rise_power_fj", "fall_input_difference_pct",
           "c_o_ff", "c_gd_ff", "capacitive_fj", "method_cycle_fj", "spice_cycle_fj", "cycle_difference_pct")
PLACES = (("slowest slew, smallest load", max, min), ("fastest slew, largest load", min, max))


class EnergyError(RuntimeError):
    pass


def finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise EnergyError(f"{what} is {value!r}, not a finite number")
    return float(value)


def difference(method, spice, what):
    """Method against spice in % of the spice figure's magnitude, positive where the method is higher."""
    if spice == 0:
        raise EnergyError(f"{what}: the spice energy is exactly zero, so it has no difference in %")
    return 100 * (method - spice) / abs(spice)


# spice variant
def spice_energies(rows, arc, grid, header, source):
    """Internal energy in J of each input edge per (slew, load) point in table units, read as the power
    tables are from the characterisation rows (those of the straight ramp, which the method takes), on
    the committed grid."""
    # refuse a point given twice, which the tables would read as its last copy
    seen = set()
    for row in rows:
        if (row["pin"], row["output"], row["when"]) != (arc.pin, arc.output, arc.when):
            continue
        key = (row["input_edge"], row["slew_ns"], row["load_pf"])
        if key in seen:
            raise EnergyError(f"{source}: the {key[0]} input at {key[1]:g} ns, {key[2]:g} pF is given twice")
        seen.add(key)

    tables = variants.power_tables(rows, arc, grid)
    found = {}
    for input_edge, output_edge in zip(EDGES, arc.edges):
        table = tables[f"{output_edge}_power"]
        for i, slew in enumerate(table.index_1):
            for j, load in enumerate(table.index_2):
                found.setdefault((slew, load), {})[input_edge] = table.values[i][j] * header.energy_unit
    return found


# method as published
class Method:
    """The published form of a one-stage inverting cell at one corner, with the hard-threshold law: the
    short-circuit energy of each input edge, and C_O and C_GD as the mean of the two edges' constants."""

    def __init__(self, kit, corner, cell, build):
        self.corner = kit.corner(corner) if isinstance(corner, str) else corner
        self.header = kit.header(self.corner)
        self.vdd = self.corner.vdd
        self.stages = formula.inverter_stages(kit, self.corner, cell, Path(build), "published")
        where = f"{cell} at {self.corner.name}"
        self.c_gd = finite(statistics.fmean(self.stages[edge].cgd for edge in EDGES), f"C_GD of {where}")
        self.c_o = finite(statistics.fmean(self.stages[edge].co for edge in EDGES), f"C_O of {where}")

    def short(self, slew, load):
        """P_S in J of each input edge at a point in table units. P_Sfall belongs to the rising input,
        whose output falls, and the falling input is the same problem with the devices exchanged."""
        found = {}
        for edge in EDGES:
            where = f"P_S of the {edge} input at {self.corner.name}, {slew:g} ns, {load:g} pF"
            try:
                result = formula.evaluate(self.stages[edge], load * self.header.cap_unit,
                                          slew * self.header.time_unit, formula.shares(self.header, edge))
            except ValueError as error:
                raise EnergyError(f"{where}: the form cannot be evaluated ({error})") from None
            found[edge] = finite(result.p_sfall, where)
        return found


def row(corner, point, short, spice, c_o, c_gd, vdd):
    """One report row from the method's P_S and the spice energy of each input edge, in J, and the
    cycle's capacitances in F."""
    slew, load = point
    where = f"{corner} at {slew:g} ns, {load:g} pF"

    # Count C_GD twice, because its voltage swings between +VDD and -VDD
    capacitive = (c_o + 2 * c_gd) * vdd ** 2
    method_cycle = short["rise"] + short["fall"] + capacitive
    spice_cycle = spice["rise"] + spice["fall"]
    line = {"corner": corner, "slew_ns": slew, "load_pf": load}
    for edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        line[f"{edge}_input_short_fj"] = short[edge] / FEMTO
        line[f"spice_{output_edge}_power_fj"] = spice[edge] / FEMTO
        line[f"{edge}_input_difference_pct"] = difference(short[edge], spice[edge], f"{where}, {edge} input")
    line.update(c_o_ff=c_o / FEMTO, c_gd_ff=c_gd / FEMTO, capacitive_fj=capacitive / FEMTO,
                method_cycle_fj=method_cycle / FEMTO, spice_cycle_fj=spice_cycle / FEMTO,
                cycle_difference_pct=difference(method_cycle, spice_cycle, f"{where}, cycle"))
    for name in COLUMNS[1:]:
        finite(line[name], f"{name} of {where}")
    return line


def compare(kit, corner, build, cell=CELL):
    """Report rows of every committed grid point of a one-stage inverting cell at one corner."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    arcs = states.arcs(kit, cell)
    if len(arcs) != 1 or arcs[0].sense != "negative_unate":
        raise EnergyError(f"{cell}: {len(arcs)} arcs; the comparison covers a cell of one inverting arc")
    arc = arcs[0]

    # spice tables, then the method
    source = Path(build) / "char" / corner.name / f"{cell}.csv"
    rows = characterise.load(corner.name, cell, Path(build) / "char")
    grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
    spice = spice_energies(rows, arc, grid, header, source)
    method = Method(kit, corner, cell, build)

    return [row(corner.name, point, method.short(*point), spice[point], method.c_o, method.c_gd, method.vdd)
            for point in sorted(spice)]


# summary
def spread(values):
    """Median, least and greatest of a list of numbers."""
    values = list(values)
    if not values:
        raise EnergyError("no values to summarise")
    return statistics.median(values), min(values), max(values)


def places(points):
    """The grid's points at its slowest slew with its smallest load and its fastest slew with its largest
    load, by name."""
    points = list(points)
    if not points:
        raise EnergyError("no points to pick from")
    slews, loads = {s for s, _ in points}, {c for _, c in points}
    found = {}
    for name, pick_slew, pick_load in PLACES:
        point = (pick_slew(slews), pick_load(loads))
        if point not in points:
            raise EnergyError(f"the points hold no {name} ({point[0]:g} ns, {point[1]:g} pF)")
        found[name] = point
    return found


def summary(lines):
    """Printed lines of one corner's rows."""
    if not lines:
        raise EnergyError("no rows to summarise")
    corner = lines[0]["corner"]
    median, low, high = spread(line["cycle_difference_pct"] for line in lines)
    first = lines[0]
    text = [f"energy {corner}: C_O {first['c_o_ff']:.4g} fF, C_GD {first['c_gd_ff']:.4g} fF, "
            f"(C_O + 2 C_GD) V^2 {first['capacitive_fj']:.4g} fJ",
            f"energy {corner}: cycle difference median {median:+.1f} %, from {low:+.1f} to {high:+.1f} % "
            f"over {len(lines)} points"]
    by_point = {(line["slew_ns"], line["load_pf"]): line for line in lines}
    for name, point in places(by_point).items():
        line = by_point[point]
        text.append(
            f"energy {corner}: {name} ({point[0]:g} ns, {point[1]:g} pF): cycle {line['method_cycle_fj']:.4g} fJ "
            f"against {line['spice_cycle_fj']:.4g} fJ ({line['cycle_difference_pct']:+.1f} %), rise input P_S "
            f"{line['rise_input_short_fj']:.4g} fJ against fall_power {line['spice_fall_power_fj']:.4g} fJ "
            f"({line['rise_input_difference_pct']:+.1f} %), fall input P_S {line['fall_input_short_fj']:.4g} fJ "
            f"against rise_power {line['spice_rise_power_fj']:.4g} fJ ({line['fall_input_difference_pct']:+.1f} %)")
    return text


def write(path, lines):
    formatted = [{name: value if name == "corner" else f"{value:.6g}" for name, value in line.items()}
                 for line in lines]
    devices.write_rows(path, formatted, COLUMNS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay energy")
    parser.add_argument("--corner", action="append", help="corner; may repeat (default tt)")
    parser.add_argument("--build", default=str(BUILD), help="build folder read (default: %(default)s)")
    parser.add_argument("--out", help="folder of the report CSVs (default: report under the build folder)")
    args = parser.parse_args(argv)
    build = Path(args.build)
    out = Path(args.out) if args.out else build / "report"
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            lines = compare(kit, corner, build)
            path = out / f"energy_{CELL.removeprefix('sg13g2_')}_{corner}.csv"
            write(path, lines)
            for text in summary(lines):
                print(text, flush=True)
            print(f"energy {corner}: wrote {path}", flush=True)
    except (EnergyError, KitError, NetlistError, caps.CapsError, characterise.CharError, devices.FitError,
            formula.FormulaError, indexes.GridError, solver.SolverError, variants.VariantError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0
