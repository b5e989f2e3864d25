# Method error per cell class
import argparse
import itertools
import sys
from pathlib import Path

import pandas

from plumbdelay import caps, chains, characterise, devices, formula, provenance, spice, stacks, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CLASSES = {"sg13g2_inv_2": "inverter", "sg13g2_nand3_1": "NAND stack", "sg13g2_nor2_2": "NOR stack",
           "sg13g2_a21oi_1": "AOI", "sg13g2_mux2_1": "mux", "sg13g2_buf_8": "buffer"}
FORMS = ("published", "extended")
REFERENCE_PCT = 8.0
COLUMNS = ("corner", "class", "cell", "arc", "input_edge", "form", "quantity", "slew_ns", "load_pf", "formula_ns",
           "spice_ns", "error_pct")


class ClassError(RuntimeError):
    pass


def sample(slews, loads):
    """Three slews by three loads of an index: both ends and the middle of each axis."""
    def three(index):
        index = list(index)
        if len(index) < 3:
            raise ClassError(f"an index of {len(index)} points has no middle")
        return [index[0], index[len(index) // 2], index[-1]]
    return [(s, c) for s in three(slews) for c in three(loads)]


def cell_errors(kit, corner, cell, build=BUILD, log=print):
    """Both forms against ngspice at the sample of every arc and state of a cell, both input edges."""
    header = kit.header(corner)
    model = formula.ChainModel(kit, corner, cell, build)
    grid = kit.grid(cell, corner)
    points = sample(grid.slews, grid.loads)
    arcs = states.arcs(kit, cell)

    # read the laws and planes of every arc before any ngspice run is spent
    slew, load = points[0]
    for arc, input_edge, form in itertools.product(arcs, ("rise", "fall"), FORMS):
        model.evaluate(arc, input_edge, [load * header.cap_unit], [slew * header.time_unit], form)

    rows = []
    for arc in arcs:
        measured = characterise.simulate(kit, corner, arc, points, log=log)
        for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
            for form in FORMS:
                delays, slews = model.evaluate(arc, input_edge, [c * header.cap_unit for _, c in points],
                                               [s * header.time_unit for s, _ in points], form)
                for (slew, load), delay, out_slew in zip(points, delays, slews):
                    for quantity, value, table in (("delay", delay, f"cell_{output_edge}"),
                                                   ("slew", out_slew, f"{output_edge}_transition")):
                        reference = measured[(slew, load)][table]
                        value = value / header.time_unit
                        rows.append({"corner": corner.name, "class": CLASSES.get(cell, cell), "cell": cell,
                                     "arc": arc.label, "input_edge": input_edge, "form": form, "quantity": quantity,
                                     "slew_ns": slew, "load_pf": load, "formula_ns": round(value, 6),
                                     "spice_ns": reference, "error_pct": round(100 * (value - reference) / reference, 3)})
    return rows


def where(row):
    return f"{row['cell']} {row['arc']} {row['input_edge']} input, {row['slew_ns']:g} ns, {row['load_pf']:g} pF"


def summary(rows, place=where):
    """Median and worst absolute error per class, form and quantity; the worst keeps its sign and its
    place, named by place(row)."""
    frame = pandas.DataFrame(rows)
    if frame.empty:
        raise ClassError("no rows to summarise")
    lines = []
    for (group, form, quantity), picked in frame.groupby(["class", "form", "quantity"], sort=False):
        worst = picked.loc[picked["error_pct"].abs().idxmax()]
        lines.append({"class": group, "form": form, "quantity": quantity, "points": len(picked),
                      "median_abs_pct": round(float(picked["error_pct"].abs().median()), 2),
                      "worst_pct": float(worst["error_pct"]), "worst_at": place(worst)})
    return lines


def markdown(corners, lines):
    text = ["| Corner | Class | Form | Quantity | Points | Median abs (%) | Worst (%) | Worst at |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, line in lines:
        text.append(f"| {corner} | {line['class']} | {line['form']} | {line['quantity']} | {line['points']} | "
                    f"{line['median_abs_pct']} | {line['worst_pct']:+.1f} | {line['worst_at']} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay classes")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append", help="cell; may repeat (default: every cell of the library)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    parser.add_argument("--doc", help="also write the summary to this file, with a first line naming its run")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        kit = Kit()
        corners = args.corner or ["tt"]
        cells = tuple(args.cell or kit.library_cells())
        collected = []
        for corner_name in corners:
            corner = kit.corner(corner_name)
            rows = []
            for cell in cells:
                rows += cell_errors(kit, corner, cell, build)
            lines = summary(rows)
            devices.write_rows(build / "report" / f"classes_{corner.name}.csv", rows, COLUMNS)
            devices.write_rows(build / "report" / f"classes_summary_{corner.name}.csv", lines)
            collected += [(corner.name, line) for line in lines]
            for line in lines:
                beside = (f" (the reference states {REFERENCE_PCT:g} %, compared only)"
                          if line["class"] == "inverter" and line["quantity"] == "delay" else "")
                print(f"classes {corner.name} {line['class']} {line['form']} {line['quantity']}: median "
                      f"{line['median_abs_pct']} %{beside}, worst {line['worst_pct']:+.1f} % at {line['worst_at']}",
                      flush=True)
        text = markdown(corners, collected)
        (build / "report" / "classes_summary.md").write_text(text)
        if args.doc:
            Path(args.doc).write_text(
                f"<!-- Written by python -m plumbdelay classes --doc (make doc) from the run of {', '.join(corners)} "
                f"{provenance.stamp()}. -->\n\n# Method error per cell class\n\n"
                "Both forms of the method against the project's own ngspice runs at a three by three sample of each "
                "kit index (both ends and the middle of each axis), every arc and state, both input edges. The "
                f"reference states {REFERENCE_PCT:g} % for the inverter's delay, which is compared here and never "
                "used as a pass mark.\n\n" + text)
    except (ClassError, KitError, NetlistError, caps.CapsError, chains.ChainError, characterise.CharError,
            devices.FitError, formula.FormulaError, spice.SpiceError, stacks.StackError) as error:
        print(f"classes: {error}", file=sys.stderr)
        return 1
    return 0
