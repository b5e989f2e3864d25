# Formula tables against the direct runs
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import bounds
from plumbdelay.liberty import NS, TABLES, LibertyError, checked
from plumbdelay.tables import bilinear

@dataclass(frozen=True)
class Miss:
    table: str
    slew: float       # ns
    load: float       # pF
    formula: float    # ns
    spice: float      # ns
    error_pct: float
    error_ps: float
    ratio: float      # error over its allowed value


@dataclass(frozen=True)
class Acceptance:
    ok: bool
    worst: Miss
    points: int
    bound: bounds.Bound


@dataclass(frozen=True)
class CellVerdict:
    ok: bool
    worst_arc: str
    worst: Miss


def _covers(formula, spice, name):
    for axis, mine, theirs in (("slew", formula.index_1, spice.index_1), ("load", formula.index_2, spice.index_2)):
        for end in (0, -1):
            if not math.isclose(mine[end], theirs[end], rel_tol=1e-6, abs_tol=1e-12):
                raise LibertyError(f"{name}: the formula's {axis} index runs {mine[0]:g} to {mine[-1]:g}, "
                                   f"the SPICE index {theirs[0]:g} to {theirs[-1]:g}")


def accept(formula_tables, spice_tables, bound=None):
    """Hold one arc's formula tables, interpolated as STA does, against SPICE at every SPICE grid point."""
    bound = bound or bounds.acceptance_bound()
    for side, tables in (("formula", formula_tables), ("spice", spice_tables)):
        missing = [name for name in TABLES if name not in tables]
        extra = sorted(set(tables) - set(TABLES))
        if missing or extra:
            raise LibertyError(f"{side} tables: missing {missing or 'none'}, unknown {extra or 'none'}")

    worst, ok, points = None, True, 0
    for name in TABLES:
        formula = checked(formula_tables[name], f"formula {name}")
        spice = checked(spice_tables[name], f"spice {name}")
        _covers(formula, spice, name)
        for i, slew in enumerate(spice.index_1):
            for j, load in enumerate(spice.index_2):
                reference = spice.values[i][j]
                value = float(bilinear(formula.index_1, formula.index_2, formula.values, slew, load))
                if not math.isfinite(value):
                    raise LibertyError(f"formula {name}: interpolation gave {value} at {slew:g} ns, {load:g} pF")
                error = value - reference
                ratio = abs(error) * NS / bound.allowed(reference * NS)
                ok &= not bound.misses(value * NS, reference * NS)
                points += 1
                if worst is None or ratio > worst.ratio:
                    pct = error / abs(reference) * 100 if reference else math.copysign(math.inf, error)
                    worst = Miss(name, slew, load, value, reference, pct, error * 1e3, ratio)
    return Acceptance(ok, worst, points, bound)


def accept_cell(arcs):
    """A cell is written only when every arc passes; otherwise its worst arc is named."""
    if not arcs:
        raise LibertyError("a cell with no arcs cannot be accepted")
    label, result = max(arcs.items(), key=lambda item: item[1].worst.ratio)
    return CellVerdict(all(r.ok for r in arcs.values()), label, result.worst)


ACCEPTANCE_COLUMNS = ("cell", "arc", "ok", "cell_written", "table", "slew_ns", "load_pf",
                      "formula_ns", "spice_ns", "error_pct", "error_ps", "ratio")


def acceptance_rows(cell, arcs, written=None):
    """One row per arc; written overrides the verdict where the cell is left out for another reason."""
    verdict = accept_cell(arcs)
    written = verdict.ok if written is None else written
    rows = []
    for label, result in arcs.items():
        miss = result.worst
        rows.append({"cell": cell, "arc": label, "ok": result.ok, "cell_written": written,
                     "table": miss.table, "slew_ns": miss.slew, "load_pf": miss.load,
                     "formula_ns": miss.formula, "spice_ns": miss.spice, "error_pct": miss.error_pct,
                     "error_ps": miss.error_ps, "ratio": miss.ratio})
    return rows


def write_acceptance(path, rows):
    path = Path(path)
    for number, row in enumerate(rows, 1):
        if set(row) != set(ACCEPTANCE_COLUMNS):
            raise LibertyError(f"acceptance row {number}: columns {sorted(row)} differ from {list(ACCEPTANCE_COLUMNS)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=ACCEPTANCE_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    return path
