# Per-arc effective parameters
import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from plumbdelay import bounds, caps, chains, characterise, devices, formula, indexes, solver, spice, stacks, states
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

# Forward-difference step of the Jacobian, relative to a parameter of magnitude one or more
DIFFERENCE_STEP = 1e-4

# Stop the fit once a step changes the cost or the parameters by less than this share. Tighter
# settings moved no parameter by more than 1e-4 on inv_2, a21oi_1 and mux2_1 at tt and took a
# third more evaluations
FIT_TOLERANCE = 1e-5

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


def _steps(values, low, high):
    """Forward-difference steps, turned back where a step would leave the range."""
    steps = DIFFERENCE_STEP * np.maximum(1.0, np.abs(values))
    return np.where(values + steps > high, -steps, steps)


def fit(residuals, label=""):
    """Least squares of training errors (each over its allowed error) with a weak pull to nominal.

    residuals(calibrations) returns the training errors of each calibration, a row each. The
    Jacobian's forward differences go in one batch with the point they start from, so a step costs
    about one evaluation. A result at a range edge has failed.
    """
    low = np.array([RANGES[name][0] for name in PARAMETERS])
    high = np.array([RANGES[name][1] for name in PARAMETERS])
    nominal = _vector(NOMINAL)
    half = 0.5 * (high - low)
    known = {}

    def evaluate(values):
        key = tuple(float(v) for v in values)
        if key not in known:
            steps = _steps(values, low, high)
            trials = [values] + [values + steps[k] * np.eye(len(PARAMETERS))[k] for k in range(len(PARAMETERS))]
            rows = np.asarray(residuals([formula.Calibration(*trial) for trial in trials]), dtype=float)
            if not np.all(np.isfinite(rows)):
                raise CalibrationError(f"{label}: a training error is not finite near {values}")
            known[key] = (rows[0], ((rows[1:] - rows[0]) / steps[:, None]).T)
        return known[key]

    def objective(values):
        return np.concatenate([evaluate(values)[0], PRIOR_WEIGHT * (values - nominal) / half])

    def jacobian(values):
        return np.vstack([evaluate(values)[1], np.diag(PRIOR_WEIGHT / half)])

    before = float(np.max(np.abs(evaluate(nominal)[0])))
    result = least_squares(objective, nominal, jac=jacobian, bounds=(low, high), x_scale=half, ftol=FIT_TOLERANCE,
                           xtol=FIT_TOLERANCE, gtol=FIT_TOLERANCE)
    values = result.x
    calibration = formula.Calibration(*(float(v) for v in values))
    after = float(np.max(np.abs(evaluate(values)[0])))
    edges = at_edge(values)
    if edges:
        text = ", ".join(f"{name} {getattr(calibration, name):.4g} in {RANGES[name]}" for name in edges)
        return Fit(calibration, False, f"calibration at a range edge: {text}", before, after)
    if not result.success:
        return Fit(calibration, False, f"calibration did not converge: {result.message}", before, after)
    return Fit(calibration, True, "", before, after)


def edge_residuals(model, arc, input_edge, points, measured):
    """Training errors of one arc and input edge for a list of calibrations, a row each."""
    header = model.header
    bound = bounds.acceptance_bound()
    output_edge = arc.edges[0] if input_edge == "rise" else arc.edges[1]
    loads = np.array([c * header.cap_unit for _, c in points])
    slews = np.array([s * header.time_unit for s, _ in points])
    targets = []
    for point in points:
        for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
            targets.append(measured[point][name] * header.time_unit)
    targets = np.array(targets)
    allowed = np.array([bound.allowed(value) for value in targets])

    def residuals(calibrations):
        count = len(calibrations)
        batch = formula.Calibration.per_point(calibrations, len(points))
        delays, out_slews = model.evaluate(arc, input_edge, np.tile(loads, count), np.tile(slews, count),
                                           "extended", batch)
        values = np.stack([delays, out_slews], axis=1).reshape(count, -1)
        return (values - targets) / allowed
    return residuals


# fits in the pool
_MODELS = {}


def _model(kit, corner, cell, build):
    key = (corner.name, cell, str(build))
    if key not in _MODELS:
        _MODELS[key] = formula.ChainModel(kit, corner, cell, Path(build))
    return _MODELS[key]


def fit_edge(kit, corner, cell, build, arc, input_edge, points, measured):
    """One fit, in a worker; returns the fit and the CPU seconds it took."""
    cpu = time.process_time()
    model = _model(kit, corner, cell, build)
    residuals = edge_residuals(model, arc, input_edge, points, measured)
    result = fit(residuals, f"{cell} {arc.label} {input_edge} input at {corner.name}")
    return result, time.process_time() - cpu


def read_ahead(kit, corner, cell, build):
    """Read every law and plane that the cell's arcs need, so that a missing one stops the stage
    before any ngspice run is spent."""
    model = _model(kit, corner, cell, build)
    header = model.header
    for arc in states.arcs(kit, cell):
        for input_edge in ("rise", "fall"):
            model.evaluate(arc, input_edge, [header.cap_unit], [0.1 * header.time_unit], "extended")


def calibrate_corner(kit, corner, cells, build=BUILD, workers=None, log=print):
    """Calibrate every arc, state and input edge of the cells at one corner; one file per cell."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    build = Path(build)
    for cell in cells:
        read_ahead(kit, corner, cell, build)

    # training points
    tasks, spent = [], {"fits": 0.0, "ngspice": 0.0, "run": 0}
    for cell in cells:
        for arc in states.arcs(kit, cell):
            grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
            points = training_points(grid.slews, grid.loads)
            counts = {}
            measured = characterise.simulate(kit, corner, arc, points, workers, log, counts=counts)
            spent["ngspice"] += counts["seconds"]
            spent["run"] += counts.get("run", 0)
            for input_edge in ("rise", "fall"):
                tasks.append((cell, arc, input_edge, points, measured, counts.get("run", 0),
                              len(grid.slews) * len(grid.loads)))

    # fits, every one its own task
    started = time.monotonic()
    with spice.pool(workers) as executor:
        jobs = [executor.submit(fit_edge, kit, corner, cell, build, arc, input_edge, points, measured)
                for cell, arc, input_edge, points, measured, _, _ in tasks]
        results = [job.result() for job in jobs]
    rows = {cell: [] for cell in cells}
    for (cell, arc, input_edge, points, _, simulated, grid_points), (result, cpu) in zip(tasks, results):
        spent["fits"] += cpu
        row = {"corner": corner.name, "cell": cell, "arc": arc.label, "input_edge": input_edge,
               **{name: round(getattr(result.calibration, name), 6) for name in PARAMETERS},
               "status": "ok" if result.ok else result.reason,
               "worst_before": round(result.worst_before, 4), "worst_after": round(result.worst_after, 4),
               "training_points": len(points), "simulated": simulated, "grid_points": grid_points}
        rows[cell].append(row)
        log(f"calibrate {cell} {arc.label} {input_edge} input at {corner.name}: "
            + ", ".join(f"{name} {row[name]:.4g}" for name in PARAMETERS)
            + f"; worst training error {result.worst_before:.2f} -> {result.worst_after:.2f} of the allowed"
            + ("" if result.ok else f"; FAILED ({result.reason})") + f" ({cpu:.1f} s)")
    log(f"calibrate {corner.name}: {len(tasks)} fits in {spent['fits'] / 60:.2f} core-minutes "
        f"({time.monotonic() - started:.1f} s wall), {spent['run']} training points run in "
        f"{spent['ngspice'] / 60:.2f} core-minutes of ngspice")

    paths = []
    for cell in cells:
        path = build / "cal" / corner.name / f"{cell}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS)
            writer.writeheader()
            writer.writerows(rows[cell])
        paths.append(path)
    return paths, rows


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
            paths, _ = calibrate_corner(kit, corner, args.cell or kit.library_cells(), Path(args.build), args.jobs)
            for path in paths:
                print(f"wrote {path}")
    except (CalibrationError, caps.CapsError, chains.ChainError, characterise.CharError, devices.FitError,
            formula.FormulaError, solver.SolverError, stacks.StackError,
            indexes.GridError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0
