# Error report
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import pandas

from plumbdelay import (calibrate, caps, chains, characterise, classes, devices, formula, indexes, provenance, solver,
                        spice, stacks, states, variants)
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, SPEC, Kit, KitError

BUILD = ROOT / "build"
FORMS = variants.FORMS
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("corner", "cell", "arc", "form", "table", "slew_ns", "load_pf", "formula_ns", "spice_ns", "error_pct")


class ReportError(RuntimeError):
    pass


def formula_errors(kit, corner, cell, build=BUILD, log=print):
    """Every grid point of every arc against the direct runs, in each form. A calibration that ended at
    a range edge is still evaluated, and its rows say so."""
    rows = characterise.load(corner.name, cell, Path(build) / "char")
    model = formula.ChainModel(kit, corner, cell, Path(build))
    found = []
    for arc in states.arcs(kit, cell):
        measured = variants.spice_tables(rows, arc, indexes.grid_for(kit, cell, corner.name, arc.pin))
        for form in FORMS:
            arc_model = variants.FormulaArc(model, arc, form)
            grid = measured["cell_rise"]
            tables = arc_model.tables(grid.index_1, grid.index_2)
            for name, table in measured.items():
                for i, slew in enumerate(table.index_1):
                    for j, load in enumerate(table.index_2):
                        spice_value = table.values[i][j]
                        value = tables[name].values[i][j]
                        found.append({"corner": corner.name, "class": classes.CLASSES.get(cell, cell), "cell": cell,
                                      "arc": arc.label, "form": form, "calibration_ok": not arc_model.failed,
                                      "table": name, "slew_ns": slew, "load_pf": load,
                                      "formula_ns": round(value, 6), "spice_ns": spice_value,
                                      "error_pct": round((value - spice_value) / spice_value * 100, 3)})
    return found


def class_summary(rows):
    """The class report's summary of the forms over every grid point, delay and transition as the two
    quantities, with the points of each calibrated line that rest on a failed calibration."""
    if not rows:
        raise ReportError("no rows to summarise")
    rows = [{**row, "quantity": "delay" if row["table"].startswith("cell_") else "transition"} for row in rows]
    lines = classes.summary(rows, lambda row: f"{row['cell']} {row['arc']} {row['table']}, {row['slew_ns']:g} ns, "
                                              f"{row['load_pf']:g} pF")
    for line in lines:
        line["calibration_failed"] = sum(1 for row in rows if not row["calibration_ok"] and row["form"] == "calibrated"
                                         and (row["class"], row["form"], row["quantity"]) ==
                                         (line["class"], line["form"], line["quantity"]))
    return lines


def run_counts(kit, corner, cells, build=BUILD):
    """ngspice points behind each library at one corner: the formula's training points against the
    spice library's grid points, each counted once."""
    formula_points, spice_points = 0, 0
    for cell in cells:
        seen = set()
        for row in calibration_lines(corner, cell, build):
            if row["arc"] not in seen:
                seen.add(row["arc"])
                formula_points += int(row["training_points"])
        for arc in states.arcs(kit, cell):
            grid = indexes.grid_for(kit, cell, corner, arc.pin)
            spice_points += len(grid.slews) * len(grid.loads)
    return formula_points, spice_points


def split_markdown(corners, splits):
    text = [f"<!-- Written by python -m plumbdelay report --split (make doc) from the run of {', '.join(corners)} "
            f"{provenance.stamp()}. -->", "", "# Formula cells left out", "",
            "Each row is the worst point of a formula cell that the liberty stage left out. The miss against "
            "ngspice is split into shares of the SPICE value. The calibration's share is the calibrated form "
            "less the extended form with nominal parameters. The form's share is the extended form, stage by "
            "stage, less the chain integrated as coupled nodes with the same laws. The equivalent device's share "
            "is the reduction of fitted devices against a law fitted to each stack's own DC sweep. The law's "
            "share is that law against ngspice's DC current table of each stage state, and the capacitances' "
            "share is what the table integration leaves against ngspice.", "",
            "| Corner | Cell | Arc | Table | Slew (ns) | Load (pF) | Error (%) | Calibration | Form | "
            "Equivalent device | Law | Capacitance |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in splits:
        text.append(f"| {row['corner']} | {row['cell']} | {row['arc']} | {row['table']} | {row['slew_ns']} | "
                    f"{row['load_pf']} | {row['error_pct']:+.2f} | {row['calibration_pct']:+.2f} | "
                    f"{row['form_pct']:+.2f} | {row['equivalent_device_pct']:+.2f} | {row['law_pct']:+.2f} | "
                    f"{row['capacitance_pct']:+.2f} |")
    return "\n".join(text) + "\n"


def class_markdown(corner, lines, counts):
    text = ["| Class | Form | Quantity | Points | Median abs (%) | Worst (%) | Worst at |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        beside = f" (reference {classes.REFERENCE_PCT:g} %)" if line["class"] == "inverter" and \
            line["quantity"] == "delay" else ""
        failed = f", {line['calibration_failed']} on failed calibrations" if line["calibration_failed"] else ""
        text.append(f"| {line['class']} | {line['form']} | {line['quantity']} | {line['points']}{failed} | "
                    f"{line['median_abs_pct']}{beside} | {line['worst_pct']:+.2f} | {line['worst_at']} |")
    formula_points, spice_points = counts
    text += ["", f"At {corner} the formula library ran {formula_points} ngspice points (its training points) "
                 f"against {spice_points} grid points of the spice library."]
    return "\n".join(text) + "\n"


def summary(rows):
    """Median and worst absolute error per form and table; the worst keeps its sign and point."""
    frame = pandas.DataFrame(rows)
    lines = []
    for form in FORMS:
        if frame.empty or form not in set(frame["form"]):
            continue
        for table in TABLE_NAMES:
            picked = frame[(frame["form"] == form) & (frame["table"] == table)]
            if picked.empty:
                raise ReportError(f"no rows for {form} {table}")
            worst = picked.loc[picked["error_pct"].abs().idxmax()]
            lines.append({"form": form, "table": table, "points": len(picked),
                          "median_abs_pct": round(float(picked["error_pct"].abs().median()), 2),
                          "worst_pct": float(worst["error_pct"]), "worst_slew_ns": float(worst["slew_ns"]),
                          "worst_load_pf": float(worst["load_pf"])})
    return lines


def split(kit, corner, cell, rows, form, build=BUILD):
    """At the worst point of each table, the miss split into the device law's share and the form's.

    Both shares come from the reference integration of the node equation, once with ngspice's own
    DC current table and once with the fitted laws, on the same capacitance plane. For the
    calibrated form the form's share holds the calibration's change.
    """
    header = kit.header(corner)
    plane = caps.load_plane(corner.name, cell, build, corner.vdd)
    table_node = solver.Node(corner.vdd, caps.load_current(corner.name, cell, build, corner.vdd),
                             plane.coo, plane.coi)
    pair = formula.output_pair(kit, cell)
    laws = devices.load_laws(corner.name, build, "smooth", pair.label)
    law_node = solver.Node(corner.vdd, solver.LawCurrent(laws[pair.nmos.label], laws[pair.pmos.label], corner.vdd),
                           plane.coo, plane.coi)
    found = []
    for table in TABLE_NAMES:
        picked = [r for r in rows if r["form"] == form and r["table"] == table]
        if not picked:
            continue
        worst = max(picked, key=lambda r: abs(r["error_pct"]))
        output_edge = "rise" if "rise" in table else "fall"
        arc = next(a for a in states.arcs(kit, cell) if a.label == worst["arc"])
        input_edge = "rise" if arc.edges[0] == output_edge else "fall"
        shares = formula.shares(header, input_edge)
        ramp = worst["slew_ns"] * header.time_unit * shares["derate"] / shares["span_in"]
        load = worst["load_pf"] * header.cap_unit
        rising = input_edge == "rise"
        levels = list(formula.output_levels(corner.vdd, shares, rising))
        values = {}
        for name, node in (("table", table_node), ("law", law_node)):
            times = solver.transient(node, load, ramp, rising, levels)
            if table.startswith("cell_"):
                values[name] = (times[levels[2]] - shares["delay_in"] * ramp) / header.time_unit
            else:
                values[name] = abs(times[levels[1]] - times[levels[0]]) / shares["derate"] / header.time_unit
        spice_value = worst["spice_ns"]
        found.append({"corner": corner.name, "cell": cell, "form": form, "table": table, "arc": worst["arc"],
                      "slew_ns": worst["slew_ns"], "load_pf": worst["load_pf"], "spice_ns": spice_value,
                      "solver_table_ns": round(values["table"], 6), "solver_law_ns": round(values["law"], 6),
                      "formula_ns": worst["formula_ns"],
                      "table_error_pct": round(100 * (values["table"] - spice_value) / spice_value, 3),
                      "law_share_pct": round(100 * (values["law"] - values["table"]) / spice_value, 3),
                      "form_share_pct": round(100 * (worst["formula_ns"] - values["law"]) / spice_value, 3),
                      "error_pct": worst["error_pct"]})
    return found


SPLIT_COLUMNS = ("corner", "cell", "arc", "table", "slew_ns", "load_pf", "spice_ns", "calibrated_ns", "extended_ns",
                 "chain_reduced_ns", "chain_direct_ns", "chain_table_ns", "calibration_pct", "form_pct",
                 "equivalent_device_pct", "law_pct", "capacitance_pct", "error_pct")


def _table_current(kit, corner, cell, key, build):
    """The DC current plane of one stage state, measured once and kept beside its capacitance plane."""
    try:
        return caps.load_current(corner.name, cell, build, corner.vdd, stage=key)
    except caps.CapsError:
        state = next(s for s in caps.stage_keys(kit, cell) if s.key == key)
        _, current, _ = caps.measure_plane(kit, corner, state, Path(build) / "run" / "split" / corner.name / key)
        caps.write_current(caps.current_path(build, corner.name, cell, state), current)
        return caps.load_current(corner.name, cell, build, corner.vdd, stage=key)


def chain_split(kit, corner, cell, row, build=BUILD):
    """A left-out arc's worst point split into the calibration, the form, the equivalent device, the
    device law and the capacitances, each as a share of the SPICE value.

    The chain is integrated as coupled nodes with the reduced stack laws, with laws fitted to each
    stack's own DC sweep, and with ngspice's DC current table of each stage state, all on the same
    capacitance planes. The form's share is what the stage-by-stage closed form adds to the first of
    these, and the capacitances' share what the third leaves against ngspice."""
    header = kit.header(corner)
    model = formula.ChainModel(kit, corner, cell, Path(build))
    arc = next(a for a in states.arcs(kit, cell) if a.label == row["arc"])
    output_edge = "rise" if "rise" in row["table"] else "fall"
    input_edge = "rise" if arc.edges[0] == output_edge else "fall"
    slew, load = float(row["slew_ns"]) * header.time_unit, float(row["load_pf"]) * header.cap_unit
    index = 0 if row["table"].startswith("cell_") else 1
    links = model.links(arc, input_edge)

    def chain(source=None):
        stages = []
        for number, link in enumerate(links):
            if source is None:
                current = _table_current(kit, corner, cell, link.key, build)
            else:
                on = model.network_law(link, link.turning_on, "extended", source)
                off = model.network_law(link, link.turning_off, "extended", source)
                nmos, pmos = (on, off) if link.turning_on.kind == "nmos" else (off, on)
                current = solver.LawCurrent(nmos, pmos, corner.vdd)
            stages.append(solver.ChainStage("in" if number == 0 else link.driving, link.output, current,
                                            model.plane(link.key)))
        return solver.Chain(corner.vdd, stages)

    calibration, _ = calibrate.load(corner.name, cell, build)[(arc.label, input_edge)]
    values = {"calibrated": model.evaluate(arc, input_edge, [load], [slew], "extended", calibration)[index][0],
              "extended": model.evaluate(arc, input_edge, [load], [slew], "extended")[index][0]}
    for name, source in (("chain_reduced", "reduction"), ("chain_direct", "direct"), ("chain_table", None)):
        values[name] = solver.chain_measure(chain(source), load, slew, header, input_edge)[index]
    values = {name: value / header.time_unit for name, value in values.items()}
    spice_value = float(row["spice_ns"])

    def share(high, low):
        return round(100 * (values[high] - (spice_value if low == "spice" else values[low])) / spice_value, 3)
    return {"corner": corner.name, "cell": cell, "arc": arc.label, "table": row["table"], "slew_ns": row["slew_ns"],
            "load_pf": row["load_pf"], "spice_ns": spice_value,
            **{f"{name}_ns": round(value, 6) for name, value in values.items()},
            "calibration_pct": share("calibrated", "extended"), "form_pct": share("extended", "chain_reduced"),
            "equivalent_device_pct": share("chain_reduced", "chain_direct"),
            "law_pct": share("chain_direct", "chain_table"), "capacitance_pct": share("chain_table", "spice"),
            "error_pct": share("calibrated", "spice")}


def left_out_splits(kit, corner, build=BUILD, log=print):
    """The split of every formula cell that the liberty stage left out with a measured point."""
    path = Path(build) / "report" / f"left_out_formula_{corner.name}.csv"
    if not path.exists():
        raise ReportError(f"{path} not found; run make libs")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["table"]]
    found = []
    for row in rows:
        found.append(chain_split(kit, corner, row["cell"], row, build))
        line = found[-1]
        log(f"report {corner.name} {row['cell']} {row['arc']} {row['table']} at {row['slew_ns']} ns, "
            f"{row['load_pf']} pF: {line['error_pct']:+.2f} % = calibration {line['calibration_pct']:+.2f}, form "
            f"{line['form_pct']:+.2f}, equivalent device {line['equivalent_device_pct']:+.2f}, law "
            f"{line['law_pct']:+.2f}, capacitance {line['capacitance_pct']:+.2f}")
    return found


def fit_lines(corner, build=BUILD, name="devices.csv"):
    path = Path(build) / "fit" / corner / name
    if not path.exists():
        raise ReportError(f"fit file {path} not found")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def calibration_lines(corner, cell, build=BUILD):
    path = Path(build) / "cal" / corner / f"{cell}.csv"
    if not path.exists():
        raise ReportError(f"calibration file {path} not found")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def worst_residuals(rows):
    """Worst residual of each form and region over the devices, with the device that gave it."""
    found = []
    for form in sorted({row["form"] + (" pair" if row.get("pair") else "") for row in rows}):
        picked = [row for row in rows if row["form"] + (" pair" if row.get("pair") else "") == form]
        line = {"form": form}
        for region in devices.REGIONS:
            worst = max(picked, key=lambda row: float(row[f"{region}_worst_pct"]))
            line[region] = (float(worst[f"{region}_worst_pct"]), worst["device"])
        found.append(line)
    return found


def fit_summary(corners, build=BUILD):
    """A short Markdown summary of the fits: worst residual per region, and V_M and gain per pair."""
    text = ["| Corner | Form | " + " | ".join(f"{region} worst (%)" for region in devices.REGIONS) + " |",
            "|---|---|" + "---|" * len(devices.REGIONS)]
    for corner in corners:
        for line in worst_residuals(fit_lines(corner, build)):
            text.append(f"| {corner} | {line['form']} | "
                        + " | ".join(f"{line[region][0]:.2f} ({line[region][1]})" for region in devices.REGIONS)
                        + " |")
    text += ["", "| Corner | Pair | Form | V_M error (mV) | peak gain error (%) | worst curve error (mV) | "
                 "switching current RMS (%) | switching current worst (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for row in fit_lines(corner, build, "pairs.csv"):
            # a pair of no plain stage has no switching region
            switching = (f"{float(row['trajectory_rms_pct']):.2f} | {float(row['trajectory_worst_pct']):.2f}"
                         if row.get("trajectory_rms_pct") else "none | none")
            text.append(f"| {corner} | {row['pair']} | {row['form']} | {float(row['vm_error_mv']):+.3f} | "
                        f"{float(row['gain_error_pct']):+.2f} | {float(row['curve_worst_mv']):.3f} | {switching} |")
    return "\n".join(text) + "\n"


def _write(path, rows):
    if not rows:
        raise ReportError(f"nothing to write to {path}")
    devices.write_rows(path, rows)


def markdown(corner, cell, fits, pairs, lines, splits, calibrations):
    text = [f"# {cell} at {corner}", "", "## Device fit residuals (percent of the full current)", "",
            "| device | form | pair | " + " | ".join(f"{r} rms | {r} worst" for r in devices.REGIONS) + " |",
            "|---|---|---|" + "---|---|" * len(devices.REGIONS)]
    for row in fits:
        text.append(f"| {row['device']} | {row['form']} | {row['pair'] or '-'} | " + " | ".join(
            f"{float(row[f'{region}_{kind}_pct']):.2f}" for region in devices.REGIONS for kind in ("rms", "worst"))
            + " |")
    text += ["", "## Transfer curves of the output pairs", "",
             "| pair | form | V_M error (mV) | peak gain error (%) | worst curve error (mV) |", "|---|---|---|---|---|"]
    for row in pairs:
        text.append(f"| {row['pair']} | {row['form']} | {float(row['vm_error_mv']):+.3f} | "
                    f"{float(row['gain_error_pct']):+.2f} | {float(row['curve_worst_mv']):.3f} |")
    text += ["", "## Closed form against the direct runs over the grid", "",
             "| form | table | points | median abs (%) | worst (%) | at slew (ns) | at load (pF) |",
             "|---|---|---|---|---|---|---|"]
    for line in lines:
        text.append(f"| {line['form']} | {line['table']} | {line['points']} | {line['median_abs_pct']} | "
                    f"{line['worst_pct']} | {line['worst_slew_ns']} | {line['worst_load_pf']} |")
    text += ["", "## Worst points split into the law's share and the form's", "",
             "| form | table | slew (ns) | load (pF) | solver with DC table (%) | law share (%) | form share (%) "
             "| error (%) |", "|---|---|---|---|---|---|---|---|"]
    for row in splits:
        text.append(f"| {row['form']} | {row['table']} | {row['slew_ns']} | {row['load_pf']} | "
                    f"{row['table_error_pct']:+.2f} | {row['law_share_pct']:+.2f} | {row['form_share_pct']:+.2f} | "
                    f"{row['error_pct']:+.2f} |")
    text += ["", "## Calibration", "",
             "| arc | input | drive | shift (V) | capacitance | conductance | status | worst training error "
             "before, after | ngspice points run |", "|---|---|---|---|---|---|---|---|---|"]
    for row in calibrations:
        text.append(f"| {row['arc']} | {row['input_edge']} | {float(row['drive']):.4f} | {float(row['shift']):+.4f} | "
                    f"{float(row['capacitance']):.4f} | {float(row['conductance']):.4f} | {row['status']} | "
                    f"{row['worst_before']}, {row['worst_after']} | {row['simulated']} of {row['training_points']} "
                    f"training points (grid {row['grid_points']}) |")
    return "\n".join(text) + "\n"


# Kit table listing
REFERENCE_HEADER = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
REFERENCE_CORNERS = ("tt", "ss", "ff")
REFERENCE_ARC_COLUMNS = ("variant", "corner", "cell", "arc", "timing_type", "table", "points", "median_abs_pct",
                         "median_pct", "worst_pct", "worst_index", "above_limit")
REFERENCE_CELL_COLUMNS = ("variant", "corner", "cell", "points", "arcs", "arcs_above", "median_abs_pct",
                          "median_pct")


def reference_limit(spec=SPEC):
    """The bar on the median error against the kit's tables for plain netlists, from the specification."""
    spec = Path(spec)
    try:
        limits = tomllib.loads(spec.read_text()).get("limits", {})
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{spec}: not readable: {error}") from None
    value = limits.get("reference_plain_pct")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ReportError(f"{spec}: [limits] reference_plain_pct is {value!r}, not a positive number")
    return float(value)


def _reference_row(fields, where):
    if len(fields) != len(REFERENCE_HEADER):
        raise ReportError(f"{where}: {len(fields)} fields, not {len(REFERENCE_HEADER)}")
    row = dict(zip(REFERENCE_HEADER, fields))
    for name in ("cell", "arc", "timing_type"):
        if not row[name].strip():
            raise ReportError(f"{where}: {name} is empty")
    if row["table"] not in TABLE_NAMES:
        raise ReportError(f"{where}: table {row['table']!r} is not one of {', '.join(TABLE_NAMES)}")
    if not re.fullmatch(r"[0-9]+ [0-9]+", row["index"]):
        raise ReportError(f"{where}: index {row['index']!r} is not two positions")
    for name in ("own_ps", "kit_ps"):
        try:
            row[name] = float(row[name])
        except ValueError:
            raise ReportError(f"{where}: {name} {row[name]!r} is not a number") from None
        if not math.isfinite(row[name]):
            raise ReportError(f"{where}: {name} is {row[name]}")
    if row["kit_ps"] <= 0:
        raise ReportError(f"{where}: kit_ps {row['kit_ps']:g} is not positive")
    row["index"] = tuple(int(part) for part in row["index"].split())
    row["error_pct"] = (row["own_ps"] - row["kit_ps"]) / row["kit_ps"] * 100
    return row


def read_reference(path):
    """The rows of one signoff reference CSV, each with its error against the kit in percent.

    index is "i j", the position in our own table, i along index_1 (input slew) and j along index_2
    (load). kit_ps is the kit's table at that slew and load, interpolated off its grid.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    rows, seen = [], {}
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise ReportError(f"{path}: empty")
            if tuple(header) != REFERENCE_HEADER:
                raise ReportError(f"{path} line 1: header {','.join(header)!r} is not {','.join(REFERENCE_HEADER)!r}")
            for fields in reader:
                where = f"{path} line {reader.line_num}"
                row = _reference_row(fields, where)
                key = (row["cell"], row["arc"], row["timing_type"], row["table"], row["index"])
                if key in seen:
                    raise ReportError(f"{where}: the same entry as line {seen[key]}")
                seen[key] = reader.line_num
                rows.append(row)
    except UnicodeDecodeError as error:
        raise ReportError(f"{path}: not text ({error.reason})") from None
    except csv.Error as error:
        raise ReportError(f"{path} line {reader.line_num}: {error}") from None
    if not rows:
        raise ReportError(f"{path}: a header and no rows")
    return rows


def arc_medians(rows, limit):
    """Median error of every arc, an arc being one table of one timing group, in the order of the rows.

    An arc is listed when its median absolute error is strictly above the limit, so an arc exactly at
    the limit is not, as it meets an 'at most' bar."""
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["arc"], row["timing_type"], row["table"]), []).append(row)
    found = []
    for (cell, arc, timing_type, table), picked in arcs.items():
        errors = [row["error_pct"] for row in picked]
        median_abs = statistics.median(abs(error) for error in errors)
        worst = max(picked, key=lambda row: abs(row["error_pct"]))
        found.append({"cell": cell, "arc": arc, "timing_type": timing_type, "table": table, "points": len(picked),
                      "median_abs_pct": median_abs, "median_pct": statistics.median(errors),
                      "worst_pct": worst["error_pct"], "worst_index": " ".join(map(str, worst["index"])),
                      "above_limit": median_abs > limit})
    return found


def cell_medians(rows, arcs):
    """Median error of every cell over all its rows, with the count of its arcs above the limit."""
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row["error_pct"])
    found = []
    for cell, errors in cells.items():
        own = [arc for arc in arcs if arc["cell"] == cell]
        found.append({"cell": cell, "points": len(errors), "arcs": len(own),
                      "arcs_above": sum(arc["above_limit"] for arc in own),
                      "median_abs_pct": statistics.median(abs(error) for error in errors),
                      "median_pct": statistics.median(errors)})
    return found


def _rounded(rows, variant, corner, columns):
    return [{column: round(value, 3) if isinstance(value, float) else value for column, value in
             {"variant": variant, "corner": corner, **row}.items() if column in columns} for row in rows]


def reference_listing(folders, corners, limit, build=BUILD, log=print):
    """Medians per cell and the arcs above the limit, for every signoff folder and corner.

    Every file is read before anything is printed or written, so a bad one leaves no partial listing."""
    variants_read = {}
    for folder in map(Path, folders):
        variant = folder.name.removeprefix("plumbdelay-")
        if variant in variants_read:
            raise ReportError(f"two folders named {folder.name}; their listings would overwrite each other")
        variants_read[variant] = {}
        for corner in corners:
            path = folder / "models" / f"reference.{corner}.csv"
            variants_read[variant][corner] = (path, read_reference(path))
    found = {}
    for variant, read in variants_read.items():
        for corner, (path, rows) in read.items():
            arcs = arc_medians(rows, limit)
            cells = cell_medians(rows, arcs)
            log(f"reference {variant} {corner}: {len(rows)} rows of {path}")
            for line in cells:
                log(f"reference {variant} {corner} {line['cell']}: median {line['median_abs_pct']:.2f} % "
                    f"(signed {line['median_pct']:+.2f} %) over {line['points']} points, {line['arcs_above']} of "
                    f"{line['arcs']} arcs above {limit:g} %")
            above = [arc for arc in arcs if arc["above_limit"]]
            for arc in above:
                log(f"reference {variant} {corner} {arc['cell']} {arc['arc']} {arc['table']}: median "
                    f"{arc['median_abs_pct']:.2f} % (signed {arc['median_pct']:+.2f} %), worst "
                    f"{arc['worst_pct']:+.2f} % at {arc['worst_index']}")
            if not above:
                log(f"reference {variant} {corner}: no arc above {limit:g} %")
            devices.write_rows(Path(build) / "report" / f"reference_{variant}_{corner}.csv",
                               _rounded(arcs, variant, corner, REFERENCE_ARC_COLUMNS), REFERENCE_ARC_COLUMNS)
            devices.write_rows(Path(build) / "report" / f"reference_cells_{variant}_{corner}.csv",
                               _rounded(cells, variant, corner, REFERENCE_CELL_COLUMNS), REFERENCE_CELL_COLUMNS)
            found[(variant, corner)] = (cells, arcs)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay report")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--doc", help="also write the fit summary to this file, with a first line naming its run")
    parser.add_argument("--split", help="only split the worst point of every left-out formula cell, and write the "
                                        "result to this file with a first line naming its run")
    parser.add_argument("--reference", action="append", metavar="FOLDER",
                        help="only list, from a signoff output folder, the median error against the kit's tables "
                             "per cell and every arc above the bar (default corners tt ss ff)")
    args = parser.parse_args(argv)
    if args.reference and (args.split or args.doc or args.cell):
        parser.error("--reference takes only --corner and --build")
    build = Path(args.build)
    try:
        if args.reference:
            reference_listing(args.reference, args.corner or REFERENCE_CORNERS, reference_limit(), build)
            return 0
        kit = Kit()
        corners = args.corner or ["tt"]
        if args.split:
            splits = []
            for corner_name in corners:
                splits += left_out_splits(kit, kit.corner(corner_name), build)
            devices.write_rows(build / "report" / "split_left_out.csv", splits, SPLIT_COLUMNS)
            Path(args.split).write_text(split_markdown(corners, splits))
            return 0
        summary_text = fit_summary(corners, build)
        (build / "report").mkdir(parents=True, exist_ok=True)
        (build / "report" / "fit_summary.md").write_text(summary_text)
        if args.doc:
            Path(args.doc).write_text(
                f"<!-- Written by python -m plumbdelay report --doc (make doc) from the fit of "
                f"{', '.join(corners)} {provenance.stamp()}. -->\n\n# Device fit summary\n\n"
                "The worst residual per region is in percent of the device's full current, with the device that "
                "gave it. The pairs are the stage pairs of the library's cells, held to their ngspice transfer "
                "curves. The switching current columns give each form's net current against the DC current plane "
                "of the pair's plain stages, time-weighted along the trajectories of the cells' committed grids "
                "(every trajectory weighing the same) and relative to the plane's current, floored at 2 % of its "
                "full current; the smooth pair is fitted towards it, the other forms are not.\n\n" + summary_text)
        cells = args.cell or kit.library_cells()
        for corner_name in args.corner or ["tt"]:
            corner = kit.corner(corner_name)
            fits = fit_lines(corner.name, build)
            pairs = fit_lines(corner.name, build, "pairs.csv")
            # every cell's forms at every grid point, a cell a task
            with spice.pool(args.jobs) as executor:
                jobs = [executor.submit(formula_errors, kit, corner, cell, build) for cell in cells]
                found = [job.result() for job in jobs]
            every = []
            for cell, rows in zip(cells, found):
                every += rows
                lines = summary(rows)
                _write(build / "report" / f"formula_{corner.name}_{cell}.csv", rows)
                _write(build / "report" / f"formula_summary_{corner.name}_{cell}.csv", lines)

                # the split by the DC current table reads the cell's own plane, so one-stage cells only
                splits = []
                if caps.sole_state(kit, cell) is not None:
                    for form in ("extended", "calibrated"):
                        splits += split(kit, corner, cell, rows, form, build)
                    _write(build / "report" / f"split_{corner.name}_{cell}.csv", splits)
                calibrations = calibration_lines(corner.name, cell, build)
                text = markdown(corner.name, cell, fits, pairs, lines, splits, calibrations)
                (build / "report" / f"summary_{corner.name}_{cell}.md").write_text(text)

            # every cell by class, beside the runs each library cost
            lines = class_summary(every)
            _write(build / "report" / f"formula_classes_{corner.name}.csv", lines)
            text = class_markdown(corner.name, lines, run_counts(kit, corner.name, cells, build))
            (build / "report" / f"formula_classes_{corner.name}.md").write_text(text)
            print(f"report {corner.name}: the forms against the spice tables by cell class\n\n{text}", flush=True)
    except (ReportError, KitError, NetlistError, calibrate.CalibrationError, caps.CapsError, characterise.CharError,
            chains.ChainError, devices.FitError, formula.FormulaError, indexes.GridError, solver.SolverError,
            stacks.StackError, variants.VariantError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0
