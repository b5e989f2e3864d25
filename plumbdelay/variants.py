# Cell models of the two variants
import itertools
import math
import statistics
from pathlib import Path

from plumbdelay import (acceptance, bounds, calibrate, characterise, devices, formula, grids, indexes, leakage, liberty,
                        pins, states)
from plumbdelay.kit import ROOT
from plumbdelay.liberty import Table

BUILD = ROOT / "build"
FORM = "calibrated"
FORMS = ("published", "extended", "calibrated")
LEFT_OUT_COLUMNS = ("variant", "corner", "cell", "arc", "reason", "table", "slew_ns", "load_pf",
                    "formula_ns", "spice_ns", "interpolated_ns", "error_pct", "error_ps", "share_of_bound")


# The input edge of each variant's tables and pin capacitances: the spice library is characterised
# and timed with the driver waveform, the formula variant with the straight ramp that the method
# takes, and held to the direct runs of that ramp
SHAPES = {"spice": characterise.DRIVER, "formula": characterise.RAMP}


class VariantError(RuntimeError):
    pass


def input_shape(variant):
    if variant not in SHAPES:
        raise VariantError(f"variant {variant!r} is not one of {', '.join(SHAPES)}")
    return SHAPES[variant]


class MissingPoint(VariantError):
    """An arc whose characterisation lacks a grid point, so its formula tables cannot be accepted."""

    def __init__(self, arc, text):
        super().__init__(f"{arc.cell} {arc.label}: {text}")
        self.arc = arc.label


# tables from the direct runs
def spice_tables(rows, arc, grid=None):
    """The four tables of one arc from the characterisation rows, on the given grid where one is given."""
    picked = [r for r in rows if r["pin"] == arc.pin and r["output"] == arc.output and r["when"] == arc.when]
    if not picked:
        raise MissingPoint(arc, "no characterisation rows")
    slews = sorted({r["slew_ns"] for r in picked})
    loads = sorted({r["load_pf"] for r in picked})

    # A slew or load missing from every row would shrink the table unseen, so the rows must span the grid
    if grid is not None:
        for axis, found, expected in (("slew", slews, grid.slews), ("load", loads, grid.loads)):
            absent = [value for value in expected if not any(math.isclose(value, v, rel_tol=1e-9) for v in found)]
            extra = [value for value in found if not any(math.isclose(value, v, rel_tol=1e-9) for v in expected)]
            if absent or extra:
                raise MissingPoint(arc, f"characterisation rows do not span the grid's {axis} index (missing "
                                        f"{', '.join(f'{v:g}' for v in absent) or 'none'}, not on the grid "
                                        f"{', '.join(f'{v:g}' for v in extra) or 'none'})")
    values = {}
    for r in picked:
        values[(r["output_edge"], r["slew_ns"], r["load_pf"])] = (r["delay_ns"], r["transition_ns"])
    tables = {}
    for edge in ("rise", "fall"):
        for s, c in itertools.product(slews, loads):
            if (edge, s, c) not in values:
                raise MissingPoint(arc, f"no characterisation row for the {edge} output at {s:g} ns, {c:g} pF")
        delay = [[values[(edge, s, c)][0] for c in loads] for s in slews]
        transition = [[values[(edge, s, c)][1] for c in loads] for s in slews]
        tables[f"cell_{edge}"] = Table(tuple(slews), tuple(loads), delay)
        tables[f"{edge}_transition"] = Table(tuple(slews), tuple(loads), transition)
    return tables


def power_tables(rows, arc, grid=None):
    """rise_power and fall_power of one arc from the characterisation rows' internal energy, by output
    edge, on the grid where one is given."""
    picked = [r for r in rows if r["pin"] == arc.pin and r["output"] == arc.output and r["when"] == arc.when]
    timing = spice_tables(rows, arc, grid)["cell_rise"]
    values = {(r["output_edge"], r["slew_ns"], r["load_pf"]): r["internal_pj"] for r in picked}
    return {f"{edge}_power": Table(timing.index_1, timing.index_2,
                                   [[values[(edge, s, c)] for c in timing.index_2] for s in timing.index_1])
            for edge in ("rise", "fall")}


def mean_power_tables(tables):
    """Power tables of a default group: each entry's mean over the states."""
    if not tables:
        raise VariantError("no states to take the default power group from")
    first = tables[0][liberty.POWER_TABLES[0]]
    if len({(table.index_1, table.index_2) for state in tables for table in state.values()}) != 1:
        raise VariantError("the states' power tables do not share their index")
    return {name: Table(first.index_1, first.index_2,
                        [[statistics.fmean(state[name].values[i][j] for state in tables)
                          for j in range(len(first.index_2))] for i in range(len(first.index_1))])
            for name in liberty.POWER_TABLES}


# tables from the closed form
class FormulaArc:
    """The closed form of one arc, as published, extended, or extended with the arc's calibration.

    model is the cell's formula.ChainModel, so an arc of any sense and any number of stages is
    evaluated stage by stage along its chain. A calibration that ended at a range edge is still
    evaluated, and failed holds its status by input edge, so the caller decides what it leaves out."""

    def __init__(self, model, arc, form=FORM, calibrations=None):
        if form not in FORMS:
            raise VariantError(f"form {form!r} not one of {', '.join(FORMS)}")
        self.model = model
        self.header = model.header
        self.form = form
        self.arc = arc
        self.chosen, self.failed = {}, {}
        if form == "calibrated":
            if calibrations is None:
                calibrations = calibrate.load(model.corner.name, model.cell, model.build)
            for edge in ("rise", "fall"):
                if (arc.label, edge) not in calibrations:
                    raise VariantError(f"{model.cell} {arc.label}: no calibration of the {edge} input "
                                       f"at {model.corner.name}")
                self.chosen[edge], status = calibrations[(arc.label, edge)]
                if status != "ok":
                    self.failed[edge] = status
        self.base = "published" if form == "published" else "extended"
        self.known = {}

    def points(self, points):
        """Delay and transition of both output edges at many (slew, load) points, in ns."""
        header = self.header
        points = [tuple(p) for p in points]
        todo = [p for p in dict.fromkeys(points) if p not in self.known]
        if todo:
            values = {p: {} for p in todo}
            loads = [c * header.cap_unit for _, c in todo]
            slews = [s * header.time_unit for s, _ in todo]
            for input_edge, output_edge in zip(("rise", "fall"), self.arc.edges):
                delays, out_slews = self.model.evaluate(self.arc, input_edge, loads, slews, self.base,
                                                        self.chosen.get(input_edge))
                for p, delay, out_slew in zip(todo, delays, out_slews):
                    values[p][f"cell_{output_edge}"] = float(delay) / header.time_unit
                    values[p][f"{output_edge}_transition"] = float(out_slew) / header.time_unit
            self.known.update(values)
        return {p: self.known[p] for p in points}

    def point(self, slew, load):
        return self.points([(slew, load)])[(slew, load)]

    def tables(self, slews, loads):
        grid = self.points(list(itertools.product(slews, loads)))
        return {name: Table(tuple(slews), tuple(loads), [[grid[(s, c)][name] for c in loads] for s in slews])
                for name in liberty.TABLES}


def over_share(refinement, unit, bound=None):
    """True when refinement stopped at its cap with a centre still outside the interpolation share."""
    bound = bound or bounds.interpolation_bound()
    worst = refinement.worst
    return bound.misses(worst.interpolated * unit, worst.simulated * unit)


def worst_refinement(refinements):
    """The key (a pin) and refinement with the largest remaining centre miss."""
    return max(refinements.items(), key=lambda item: item[1].worst.share)


# timing groups
def default_tables(tables):
    """Tables of a default group: each table's pointwise maximum over the states, delay and
    transition each on its own, so the group has no step where two states swap rank."""
    if not tables:
        raise VariantError("no states to take the default group from")
    first = tables[0][liberty.TABLES[0]]
    grids = {(table.index_1, table.index_2) for state in tables for table in state.values()}
    if len(grids) != 1:
        raise VariantError("the states' tables do not share their index")
    points = [{(s, c): {name: state[name].values[i][j] for name in liberty.TABLES}
               for i, s in enumerate(first.index_1) for j, c in enumerate(first.index_2)} for state in tables]
    highest = characterise.pointwise_maximum(points)
    return {name: Table(first.index_1, first.index_2, [[highest[(s, c)][name] for c in first.index_2]
                                                       for s in first.index_1])
            for name in liberty.TABLES}


def timing_groups(arc_tables, senses, output):
    """Timing groups of one output: a pin pair with one sensitising state has one group without
    `when`, as the kit writes it; one with several has a group per state with `when` and a default
    group, non_unate where the states differ in sense."""
    by_pin = {}
    for arc, tables in arc_tables.items():
        if arc.output == output:
            by_pin.setdefault(arc.pin, []).append(arc)
    groups = []
    for pin, arcs in by_pin.items():
        if len(arcs) == 1:
            arc = arcs[0]
            groups.append({"related_pin": pin, "timing_sense": senses[arc], "timing_type": "combinational",
                           "tables": arc_tables[arc]})
            continue
        for arc in arcs:
            groups.append({"related_pin": pin, "timing_sense": senses[arc], "timing_type": "combinational",
                           "when": arc.when, "tables": arc_tables[arc]})
        kinds = {senses[arc] for arc in arcs}
        groups.append({"related_pin": pin, "timing_sense": kinds.pop() if len(kinds) == 1 else "non_unate",
                       "timing_type": "combinational", "tables": default_tables([arc_tables[arc] for arc in arcs])})
    return groups


def power_groups(power, output):
    """internal_power groups of one output, laid out as its timing groups: one group without `when` for
    a pin pair with one sensitising state, else one per state and a default group of their mean."""
    by_pin = {}
    for arc in power:
        if arc.output == output:
            by_pin.setdefault(arc.pin, []).append(arc)
    groups = []
    for pin, arcs in by_pin.items():
        if len(arcs) == 1:
            groups.append({"related_pin": pin, "tables": power[arcs[0]]})
            continue
        for arc in arcs:
            groups.append({"related_pin": pin, "when": arc.when, "tables": power[arc]})
        groups.append({"related_pin": pin, "tables": mean_power_tables([power[arc] for arc in arcs])})
    return groups


# cell models
def statics(kit, corner, cell, build=BUILD, shape=characterise.RAMP):
    """Pin capacitances over every state of the other inputs under one input shape, and the leakage of
    every input state in the library's leakage unit, from the pins and leakage stages."""
    capacitances = pins.liberty_pins(corner.name, cell, characterise.char_folder(build, shape))
    rows = leakage.load(corner.name, cell, Path(build) / "char")
    unit, _ = leakage.power_unit(kit.header(corner))
    if rows[0]["unit"] != unit:
        raise VariantError(f"{cell} at {corner.name}: leakage in {rows[0]['unit']}, the library's unit is {unit}")
    return capacitances, {"cell": leakage.cell_leakage(rows), "states": [(row["when"], row["leakage"]) for row in rows]}


def cell_group(kit, corner, cell, arc_tables, senses, power, build=BUILD, shape=characterise.RAMP):
    """The Liberty cell of one variant: area, leakage, pins with their capacitances, functions, timing
    and internal power. Both variants carry the power, leakage and capacitances of the direct runs
    under their own input shape."""
    subckt = kit.subckt(cell)
    capacitances, cell_leakage = statics(kit, corner, cell, build, shape)
    missing = [pin for pin in subckt.inputs() if pin not in capacitances]
    if missing:
        raise VariantError(f"{cell} at {corner.name}: no pin capacitance of {', '.join(missing)}")
    pin_groups = [{"name": pin, "direction": "input", **capacitances[pin]} for pin in subckt.inputs()]
    for output in subckt.outputs():
        pin_groups.append({"name": output, "direction": "output", "function": liberty.function_of(kit, cell, output),
                     "timing": timing_groups(arc_tables, senses, output),
                     "internal_power": power_groups(power, output)})
    return {"name": cell, "area": kit.area(cell), "leakage": cell_leakage, "pins": pin_groups}


def left_out_row(variant, corner, cell, arc, reason, **figures):
    return {"variant": variant, "corner": corner, "cell": cell, "arc": arc, "reason": reason,
            **{key: figures.get(key, "") for key in LEFT_OUT_COLUMNS[5:]}}


def write(kit, corner, cells, variant, build=BUILD, log=print):
    """Write one Liberty file per cell; a formula cell that misses the acceptance or its share is left out."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    folder = liberty.library_dir(build, variant, corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.lib"):
        stale.unlink()
    accepted, left_out, written = [], [], []
    interpolation = bounds.interpolation_bound()
    for cell in cells:
        rows = characterise.load(corner.name, cell, characterise.char_folder(build, input_shape(variant)))
        arcs = states.arcs(kit, cell)
        senses = {arc: arc.sense for arc in arcs}

        # SPICE tables; a gap stops the spice variant and leaves a formula cell out
        try:
            measured = {arc: spice_tables(rows, arc, indexes.grid_for(kit, cell, corner.name, arc.pin))
                        for arc in arcs}
            power = {arc: power_tables(rows, arc, indexes.grid_for(kit, cell, corner.name, arc.pin)) for arc in arcs}
        except MissingPoint as missing:
            if variant == "spice":
                raise
            left_out.append(left_out_row(variant, corner.name, cell, missing.arc, str(missing)))
            log(f"liberty {variant} {corner.name}: {cell} left out, {missing}")
            continue
        if variant == "spice":
            chosen = measured
        else:
            chosen, verdicts, refinements = {}, {}, {}
            cell_model = formula.ChainModel(kit, corner, cell, Path(build))
            calibrations = calibrate.load(corner.name, cell, Path(build))
            models = {arc: FormulaArc(cell_model, arc, calibrations=calibrations) for arc in arcs}
            unit = cell_model.header.time_unit

            # Hold every state against SPICE on the committed grid first. Refinement only adds points,
            # so the refined tables read the same there, and a cell that misses needs none.
            for arc in arcs:
                grid = measured[arc]["cell_rise"]
                verdicts[arc.label] = acceptance.accept(models[arc].tables(grid.index_1, grid.index_2), measured[arc])
            verdict = acceptance.accept_cell(verdicts)
            failed = {arc.label: model.failed for arc, model in models.items() if model.failed}
            over = False
            if verdict.ok and not failed:
                # Refine one index per pin on the formula's own curvature, over its states and default
                # group as the spice grids are
                by_pin = {}
                for arc in arcs:
                    by_pin.setdefault(arc.pin, []).append(arc)
                for pin, pin_arcs in by_pin.items():
                    def evaluate(points, pin_arcs=pin_arcs):
                        return grids.with_default({arc.label: models[arc].points(points) for arc in pin_arcs},
                                                  pin_arcs)
                    grid = measured[pin_arcs[0]]["cell_rise"]
                    refinements[pin] = grids.refine(grid.index_1, grid.index_2, evaluate, interpolation, unit,
                                                    cap=grids.CAP_PER_AXIS, log=lambda text: None)
                    for arc in pin_arcs:
                        chosen[arc] = models[arc].tables(refinements[pin].slews, refinements[pin].loads)
                _, refinement = worst_refinement(refinements)
                over = over_share(refinement, unit, interpolation)
            accepted += acceptance.acceptance_rows(cell, verdicts, written=verdict.ok and not over and not failed)

            # A failed calibration leaves the cell out whatever its tables show; the row gives that
            # arc's worst point with the calibration at its range edge
            if failed:
                arc_label = max(failed, key=lambda name: verdicts[name].worst.ratio)
                miss = verdicts[arc_label].worst
                reason = "; ".join(f"{edge} input {status}" for edge, status in failed[arc_label].items())
                left_out.append(left_out_row(
                    variant, corner.name, cell, arc_label, reason, table=miss.table, slew_ns=miss.slew,
                    load_pf=miss.load, formula_ns=miss.formula, spice_ns=miss.spice,
                    error_pct=round(miss.error_pct, 2), error_ps=round(miss.error_ps, 2),
                    share_of_bound=round(miss.ratio, 3)))
                log(f"liberty {variant} {corner.name}: {cell} left out, {arc_label}: {reason}; its worst "
                    f"{miss.table} {miss.error_pct:+.1f} % ({miss.error_ps:+.1f} ps) at {miss.slew:g} ns, "
                    f"{miss.load:g} pF")
                continue
            if not verdict.ok:
                miss = verdict.worst
                left_out.append(left_out_row(
                    variant, corner.name, cell, verdict.worst_arc, "misses the acceptance", table=miss.table,
                    slew_ns=miss.slew, load_pf=miss.load, formula_ns=miss.formula, spice_ns=miss.spice,
                    error_pct=round(miss.error_pct, 2), error_ps=round(miss.error_ps, 2),
                    share_of_bound=round(miss.ratio, 3)))
                log(f"liberty {variant} {corner.name}: {cell} left out, {verdict.worst_arc} worst {miss.table} "
                    f"{miss.error_pct:+.1f} % ({miss.error_ps:+.1f} ps) at {miss.slew:g} ns, {miss.load:g} pF")
                continue

            # Refuse tables whose refinement stopped at its cap over the interpolation share, because
            # STA would read them off by more than the share between grid points
            if over:
                miss = refinement.worst
                added = len(refinement.added[0]) + len(refinement.added[1])
                reason = (f"interpolation between grid points misses by {miss.share:.2f} times its share "
                          f"({interpolation}) after {added} added points")
                left_out.append(left_out_row(
                    variant, corner.name, cell, miss.arc, reason, table=miss.table, slew_ns=miss.slew,
                    load_pf=miss.load, formula_ns=round(miss.simulated, 6),
                    interpolated_ns=round(miss.interpolated, 6), error_pct=round(100 * miss.error / miss.simulated, 2),
                    error_ps=round(miss.error * unit * 1e12, 2), share_of_bound=round(miss.share, 3)))
                log(f"liberty {variant} {corner.name}: {cell} left out, {miss.table} {reason} "
                    f"at {miss.slew:g} ns, {miss.load:g} pF")
                continue

        path = folder / f"{cell}.lib"
        group = cell_group(kit, corner, cell, chosen, senses, power, build, input_shape(variant))
        liberty.write_cell(path, group, variant, corner, kit.header(corner), input_shape(variant))
        written.append(cell)
        log(f"liberty {variant} {corner.name}: wrote {path}")
    report = Path(build) / "report"
    if variant == "formula":
        acceptance.write_acceptance(report / f"acceptance_{variant}_{corner.name}.csv", accepted)
    devices.write_rows(report / f"left_out_{variant}_{corner.name}.csv", left_out, LEFT_OUT_COLUMNS)
    return written, left_out
