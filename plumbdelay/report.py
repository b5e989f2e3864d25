# Error report
import argparse
import csv
import statistics
import sys
from pathlib import Path

from plumbdelay import characterise, devices, variants
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
FORMS = ("published", "extended")
COLUMNS = ("corner", "cell", "arc", "form", "table", "slew_ns", "load_pf", "formula_ns", "spice_ns", "error_pct")


class ReportError(RuntimeError):
    pass


def formula_errors(kit, corner, cell, build=BUILD):
    """Every grid point of every arc, both forms, against the direct runs."""
    rows = characterise.load(corner.name, cell, Path(build) / "char")
    found = []
    for arc in characterise.arcs(kit, cell):
        measured = variants.spice_tables(rows, arc)
        for form in FORMS:
            model = variants.FormulaArc(kit, corner, cell, arc, form, build)
            grid = measured["cell_rise"]
            tables = model.tables(grid.index_1, grid.index_2)
            for name, table in measured.items():
                for i, slew in enumerate(table.index_1):
                    for j, load in enumerate(table.index_2):
                        spice_value = table.values[i][j]
                        value = tables[name].values[i][j]
                        found.append({"corner": corner.name, "cell": cell, "arc": arc.label, "form": form,
                                      "table": name, "slew_ns": slew, "load_pf": load,
                                      "formula_ns": round(value, 6), "spice_ns": spice_value,
                                      "error_pct": round((value - spice_value) / spice_value * 100, 3)})
    return found


def summary(rows):
    """Median and worst absolute error per form and table; the worst keeps its sign and point."""
    lines = []
    for form in FORMS:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            picked = [r for r in rows if r["form"] == form and r["table"] == table]
            if not picked:
                raise ReportError(f"no rows for {form} {table}")
            worst = max(picked, key=lambda r: abs(r["error_pct"]))
            lines.append({"form": form, "table": table, "points": len(picked),
                          "median_abs_pct": round(statistics.median(abs(r["error_pct"]) for r in picked), 2),
                          "worst_pct": worst["error_pct"], "worst_slew_ns": worst["slew_ns"],
                          "worst_load_pf": worst["load_pf"]})
    return lines


def fit_lines(corner, build=BUILD):
    path = Path(build) / "fit" / corner / "devices.csv"
    if not path.exists():
        raise ReportError(f"fit file {path} not found")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def _write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def markdown(corner, cell, fits, lines):
    text = [f"# {cell} at {corner}", "", "## Device fit residuals (percent of the full current)", "",
            "| device | form | cut-off rms | cut-off worst | linear rms | linear worst | saturation rms | saturation worst |",
            "|---|---|---|---|---|---|---|---|"]
    for row in fits:
        text.append(f"| {row['device']} | {row['form']} | " + " | ".join(
            f"{float(row[f'{region}_{kind}_pct']):.2f}" for region in devices.REGIONS for kind in ("rms", "worst"))
            + " |")
    text += ["", "## Closed form against the direct runs over the grid", "",
             "| form | table | points | median abs (%) | worst (%) | at slew (ns) | at load (pF) |",
             "|---|---|---|---|---|---|---|"]
    for line in lines:
        text.append(f"| {line['form']} | {line['table']} | {line['points']} | {line['median_abs_pct']} | "
                    f"{line['worst_pct']} | {line['worst_slew_ns']} | {line['worst_load_pf']} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay report")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        kit = Kit()
        for corner_name in args.corner or ["tt"]:
            corner = kit.corner(corner_name)
            fits = fit_lines(corner.name, build)
            for cell in args.cell or ["sg13g2_inv_2"]:
                rows = formula_errors(kit, corner, cell, build)
                lines = summary(rows)
                _write(build / "report" / f"formula_{corner.name}_{cell}.csv", rows)
                _write(build / "report" / f"formula_summary_{corner.name}_{cell}.csv", lines)
                text = markdown(corner.name, cell, fits, lines)
                (build / "report" / f"summary_{corner.name}_{cell}.md").write_text(text)
                print(text)
    except (ReportError, KitError, characterise.CharError, variants.VariantError,
            devices.FitError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0
