# Per-arc calibration
import re

import numpy as np
import pytest

from plumbdelay import calibrate, formula, states
from plumbdelay.calibrate import CalibrationError

SLEWS = (0.0186, 0.0381, 0.0576, 0.174, 0.6408, 2.5074)
LOADS = (0.001, 0.0024, 0.0078, 0.0468, 0.36, 0.6)


def test_training_points_lie_a_third_into_first_middle_and_last_interval():
    print("training points: three slews by three loads, none on the grid")
    points = calibrate.training_points(SLEWS, LOADS)
    assert len(points) == 9
    slews = sorted({s for s, _ in points})
    loads = sorted({c for _, c in points})
    assert slews == pytest.approx([0.0186 + 0.0195 / 3, 0.0576 + (0.174 - 0.0576) / 3, 0.6408 + (2.5074 - 0.6408) / 3],
                                  rel=1e-4)
    assert loads == pytest.approx([0.001 + 0.0014 / 3, 0.0078 + (0.0468 - 0.0078) / 3, 0.36 + 0.24 / 3], rel=1e-4)
    for slew, load in points:
        assert slew not in SLEWS and load not in LOADS


def test_training_points_need_an_interval():
    print("training points: an index of one point fails")
    with pytest.raises(CalibrationError, match="fewer than two"):
        calibrate.training_points((0.1,), LOADS)


def toward(target):
    """Training errors that vanish at the given parameters, scaled like errors over their allowed
    value, a row for each calibration asked for."""
    def residuals(calibrations):
        return np.array([[(getattr(calibration, name) - target[name]) / 0.01 for name in calibrate.PARAMETERS]
                         for calibration in calibrations])
    return residuals


NOMINAL = {"drive": 1.0, "shift": 0.0, "capacitance": 1.0, "conductance": 1.0}


def test_calibration_inside_its_ranges_passes():
    print("calibration: an optimum inside every range is reached and passes")
    target = {"drive": 1.1, "shift": -0.02, "capacitance": 0.95, "conductance": 1.2}
    result = calibrate.fit(toward(target))
    print(result)
    assert result.ok
    for name, value in target.items():
        assert getattr(result.calibration, name) == pytest.approx(value, abs=2e-3)
    assert result.worst_after < result.worst_before


@pytest.mark.parametrize("name, value, ok", [
    ("drive", 1.398, True),
    ("drive", 1.5, False),
    ("drive", 0.702, True),
    ("drive", 0.6, False),
    ("shift", 0.0985, True),
    ("shift", 0.12, False),
    ("shift", -0.12, False),
    ("conductance", 1.45, False),
    ("capacitance", 0.65, False),
])
def test_calibration_at_a_range_edge_fails(name, value, ok):
    print(f"calibration: {name} wanted at {value}, range {calibrate.RANGES[name]}")
    target = {**NOMINAL, name: value}
    result = calibrate.fit(toward(target))
    print(result)
    assert result.ok is ok
    if not ok:
        assert re.search(f"range edge: {name}", result.reason)


def test_edge_margin_both_ways():
    print("calibration: the edge margin is a thousandth of the range")
    low, high = calibrate.RANGES["drive"]
    margin = calibrate.EDGE_SHARE * (high - low)
    inside = [1.0, 0.0, 1.0, 1.0]
    assert calibrate.at_edge(inside) == []
    assert calibrate.at_edge([high - 1.01 * margin, 0.0, 1.0, 1.0]) == []
    assert calibrate.at_edge([high - 0.99 * margin, 0.0, 1.0, 1.0]) == ["drive"]
    assert calibrate.at_edge([1.0, -0.1 + 0.99 * 0.2e-3, 1.0, 1.0]) == ["shift"]
    assert calibrate.at_edge([1.0, -0.1 + 1.01 * 0.2e-3, 1.0, 1.0]) == []


def test_calibration_that_gives_no_number_fails():
    print("calibration: a training error that is not a number stops the fit")
    with pytest.raises(CalibrationError, match="sg13g2_inv_2 A to Y rise: a training error is not finite"):
        calibrate.fit(lambda calibrations: np.array([[np.nan, 1.0]] * len(calibrations)), "sg13g2_inv_2 A to Y rise")


def test_nominal_calibration_leaves_the_law_alone():
    print("calibration: nominal parameters return the same law")
    from plumbdelay.devices import SmoothLaw
    law = SmoothLaw(B=8e-4, n=1.9, vth=0.45, K=0.6, m=0.8, lam=0.1, slope=0.06, dibl=0.04, knee=1.8)
    assert formula.Calibration().switching(law) == law
    changed = formula.Calibration(1.1, 0.01, 1.0, 0.8).switching(law)
    assert changed.B == pytest.approx(8.8e-4) and changed.vth == pytest.approx(0.46)
    assert changed.lam == pytest.approx(0.08) and changed.dibl == pytest.approx(0.032)


# calibration files
def write(tmp_path, text):
    path = tmp_path / "cal" / "tt" / "sg13g2_inv_2.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


HEADER = ",".join(calibrate.COLUMNS)


def test_load_reads_rows(tmp_path):
    print("calibration file: rows by arc and input edge")
    write(tmp_path, HEADER + "\ntt,sg13g2_inv_2,A to Y,rise,1.01,0.002,0.99,1.02,ok,0.8,0.7,9,9,240\n"
                    "tt,sg13g2_inv_2,A to Y,fall,0.98,-0.001,1.0,0.97,calibration at a range edge: drive,0.5,0.4,9,0,240\n")
    found = calibrate.load("tt", "sg13g2_inv_2", tmp_path)
    assert found[("A to Y", "rise")] == (formula.Calibration(1.01, 0.002, 0.99, 1.02), "ok")
    assert found[("A to Y", "fall")][1].startswith("calibration at a range edge")


@pytest.mark.parametrize("text, problem", [
    (None, "not found"),
    ("arc,drive\nA to Y,1.0\n", "columns"),
    (HEADER + "\ntt,sg13g2_inv_2,A to Y,rise,abc,0,1,1,ok,0,0,9,9,240\n", ":2: row not understood"),
    (HEADER + "\ntt,sg13g2_inv_2,A to Y,sideways,1,0,1,1,ok,0,0,9,9,240\n", ":2: row not understood"),
    (HEADER + "\n", "holds no rows"),
])
def test_load_missing_or_garbled_fails(tmp_path, text, problem):
    print(f"calibration file: must fail with {problem!r}")
    if text is not None:
        write(tmp_path, text)
    with pytest.raises(CalibrationError, match=problem):
        calibrate.load("tt", "sg13g2_inv_2", tmp_path)


# batched evaluation
def test_difference_steps_turn_back_at_the_upper_edge():
    low, high = np.array([0.7, -0.1]), np.array([1.4, 0.1])
    steps = calibrate._steps(np.array([1.0, 0.0]), low, high)
    assert list(steps) == pytest.approx([1e-4, 1e-4])
    steps = calibrate._steps(np.array([1.4 - 0.5e-4, 0.1 - 0.5e-4]), low, high)
    assert list(steps) == pytest.approx([-1e-4 * (1.4 - 0.5e-4), -1e-4])


def test_calibrations_per_point_match_one_at_a_time(kit, fitted):
    print("calibration: two calibrations in one batch against each on its own, inv_2 at tt", flush=True)
    build = fitted("sg13g2_inv_2")
    corner = kit.corner("tt")
    model = formula.ChainModel(kit, corner, "sg13g2_inv_2", build)
    arc = states.arcs(kit, "sg13g2_inv_2")[0]
    header = model.header
    loads = np.array([0.001, 0.05, 0.3]) * header.cap_unit
    slews = np.array([0.0186, 0.6408, 2.5074]) * header.time_unit
    chosen = [formula.Calibration(), formula.Calibration(1.1, 0.02, 0.9, 1.05)]
    for input_edge in ("rise", "fall"):
        batch = model.evaluate(arc, input_edge, np.tile(loads, 2), np.tile(slews, 2), "extended",
                               formula.Calibration.per_point(chosen, 3))
        alone = [model.evaluate(arc, input_edge, loads, slews, "extended", calibration) for calibration in chosen]
        for quantity in (0, 1):
            assert batch[quantity] == pytest.approx(np.concatenate([alone[0][quantity], alone[1][quantity]]),
                                                    rel=1e-9)
        assert not np.allclose(alone[0][0], alone[1][0], rtol=1e-3, atol=0)
