# Per-arc effective parameters
import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from plumbdelay import bounds, caps, characterise, devices, formula, indexes, spice
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
PARAMETERS = ("drive", "shift", "capacitance", "conductance")
RANGES = {"drive": (0.7, 1.4), "shift": (-0.1, 0.1), "capacitance": (0.7, 1.4), "conductance": (0.7, 1.4)}
NOMINAL = formula.Calibration()

# A parameter closer to a range edge than this share of the range has met the edge
EDGE_SHARE = 1e-3

# Pull towards the nominal values, weak against a training error of one allowed error
PRIOR_WEIGHT = 0.05

COLUMNS = ("corner", "cell", "arc", "input_edge", *PARAMETERS, "status", "worst_before", "worst_after",
           "training_points", "simulated", "grid_points")


class CalibrationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fit:
    calibration: formula.Calibration
    ok: bool
    reason: str
    worst_before: float  # largest training error over its allowed value, nominal parameters
    worst_after: float


# training points
def training_points(slews, loads):
    """Three slews by three loads, each a third into the first, middle and last interval of its axis.

    A third rather than a half keeps them off the cell centres that interpolation checks use.
    """
    def picks(index):
        index = list(index)
        if len(index) < 2:
            raise CalibrationError("an index of fewer than two points has no interval to train in")
        chosen = []
        for lower in (0, (len(index) - 2) // 2, len(index) - 2):
            value = float(f"{index[lower] + (index[lower + 1] - index[lower]) / 3:.5g}")
            if value not in chosen:
                chosen.append(value)
        return chosen
    return [(s, c) for s in picks(slews) for c in picks(loads)]


# fitting
def _vector(calibration):
    return np.array([getattr(calibration, name) for name in PARAMETERS])


def at_edge(values):
    """Names of the parameters that sit at an edge of their range."""
    found = []
    for name, value in zip(PARAMETERS, values):
        low, high = RANGES[name]
        margin = EDGE_SHARE * (high - low)
        if value <= low + margin or value >= high - margin:
            found.append(name)
    return found


def fit(residuals, label=""):
    """Least squares of training errors (each over its allowed error) with a weak pull to nominal.

    residuals(calibration) returns the training errors. A result at a range edge has failed.
    """
    low = np.array([RANGES[name][0] for name in PARAMETERS])
    high = np.array([RANGES[name][1] for name in PARAMETERS])
    nominal = _vector(NOMINAL)
    half = 0.5 * (high - low)

    def objective(values):
        errors = np.asarray(residuals(formula.Calibration(*values)), dtype=float)
        if not np.all(np.isfinite(errors)):
            raise CalibrationError(f"{label}: a training error is not finite at {values}")
        return np.concatenate([errors, PRIOR_WEIGHT * (values - nominal) / half])

    before = float(np.max(np.abs(residuals(NOMINAL))))
    result = least_squares(objective, nominal, bounds=(low, high), x_scale=half, diff_step=1e-4)
    values = result.x
    calibration = formula.Calibration(*(float(v) for v in values))
    after = float(np.max(np.abs(residuals(calibration))))
    edges = at_edge(values)
    if edges:
        text = ", ".join(f"{name} {getattr(calibration, name):.4g} in {RANGES[name]}" for name in edges)
        return Fit(calibration, False, f"calibration at a range edge: {text}", before, after)
    if not result.success:
        return Fit(calibration, False, f"calibration did not converge: {result.message}", before, after)
    return Fit(calibration, True, "", before, after)


def edge_residuals(cell_model, arc, input_edge, points, measured):
    """Training errors of one arc and input edge, as a function of its calibration."""
    header = cell_model.header
    bound = bounds.acceptance_bound()
    output_edge = arc.edges[0] if input_edge == "rise" else arc.edges[1]
    shares = formula.shares(header, input_edge)
    loads = [c * header.cap_unit for _, c in points]
    slews = [s * header.time_unit for s, _ in points]
    targets = []
    for point in points:
        for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
            targets.append(measured[point][name] * header.time_unit)
    targets = np.array(targets)
    allowed = np.array([bound.allowed(value) for value in targets])

    def residuals(calibration):
        model = cell_model.stages("extended", {input_edge: calibration})[input_edge]
        values = []
        for result in model.evaluate(loads, slews, shares):
            values += [result.delay, result.slew]
        return (np.array(values) - targets) / allowed
    return residuals


def calibrate_cell(kit, corner, cell, build=BUILD, workers=None, log=print):
    corner = kit.corner(corner) if isinstance(corner, str) else corner

    # read the fit and the plane before any ngspice run is spent
    cell_model = formula.CellModel(kit, corner, cell, Path(build))
    cell_model.pair_laws("extended")
    cell_model.plane
    rows = []
    spent = {"fits": 0.0, "ngspice": 0.0}
    for arc in characterise.arcs(kit, cell):
        grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
        points = training_points(grid.slews, grid.loads)
        counts = {}
        measured = characterise.simulate(kit, corner, arc, points, workers, log, counts=counts)
        spent["ngspice"] += counts["seconds"]
        for input_edge in ("rise", "fall"):
            started, cpu = time.monotonic(), time.process_time()
            residuals = edge_residuals(cell_model, arc, input_edge, points, measured)
            result = fit(residuals, f"{cell} {arc.label} {input_edge} input at {corner.name}")
            spent["fits"] += time.process_time() - cpu
            row = {"corner": corner.name, "cell": cell, "arc": arc.label, "input_edge": input_edge,
                   **{name: round(getattr(result.calibration, name), 6) for name in PARAMETERS},
                   "status": "ok" if result.ok else result.reason,
                   "worst_before": round(result.worst_before, 4), "worst_after": round(result.worst_after, 4),
                   "training_points": len(points), "simulated": counts.get("run", 0),
                   "grid_points": len(grid.slews) * len(grid.loads)}
            rows.append(row)
            log(f"calibrate {cell} {arc.label} {input_edge} input at {corner.name}: "
                + ", ".join(f"{name} {row[name]:.4g}" for name in PARAMETERS)
                + f"; worst training error {result.worst_before:.2f} -> {result.worst_after:.2f} of the allowed"
                + ("" if result.ok else f"; FAILED ({result.reason})")
                + f" ({time.monotonic() - started:.1f} s)")
    log(f"calibrate {cell} {corner.name}: {len(rows)} fits, {spent['fits'] / 60:.2f} core-minutes of fitting and "
        f"{spent['ngspice'] / 60:.2f} of ngspice for the training points")
    path = Path(build) / "cal" / corner.name / f"{cell}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path, rows


def load(corner, cell, build=BUILD):
    """{(arc label, input edge): (Calibration, status)}; a missing or garbled file raises an error naming it."""
    path = Path(build) / "cal" / corner / f"{cell}.csv"
    if not path.exists():
        raise CalibrationError(f"calibration {path} not found; run python -m plumbdelay calibrate "
                               f"--corner {corner} --cell {cell}")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise CalibrationError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            try:
                values = formula.Calibration(*(float(row[name]) for name in PARAMETERS))
            except (TypeError, ValueError):
                raise CalibrationError(f"{path}:{number}: row not understood") from None
            if not all(np.isfinite(_vector(values))) or row["input_edge"] not in ("rise", "fall"):
                raise CalibrationError(f"{path}:{number}: row not understood")
            found[(row["arc"], row["input_edge"])] = (values, row["status"])
    if not found:
        raise CalibrationError(f"{path} holds no rows")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay calibrate")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            for cell in args.cell or ["sg13g2_inv_2"]:
                path, _ = calibrate_cell(kit, corner, cell, Path(args.build), workers=args.jobs)
                print(f"wrote {path}")
    except (CalibrationError, caps.CapsError, characterise.CharError, devices.FitError, formula.FormulaError,
            indexes.GridError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0
