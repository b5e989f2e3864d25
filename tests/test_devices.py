# Device fit
import csv
import re
import shutil

import numpy as np
import pytest

from plumbdelay import caps, devices
from plumbdelay.devices import FitError, Law, Size

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, int(round(VDD / devices.STEP)) + 1)
ONE_SIZE = [Size("nmos", 1.48e-6, 130e-9, 2, ())]


def place(cases, tmp_path, name, corner="tt"):
    """Copy a case fit table to where load_laws looks for it."""
    path = tmp_path / "fit" / corner / "devices.csv"
    path.parent.mkdir(parents=True)
    shutil.copyfile(cases / "fit" / name, path)
    return path


# synthetic devices
@pytest.mark.parametrize("truth", [
    {"B": 6e-4, "n": 1.6, "vth": 0.42, "K": 0.55, "m": 0.6, "lam": 0.35},
    {"B": 4e-4, "n": 1.25, "vth": 0.33, "K": 0.8, "m": 0.9, "lam": 0.1},
])
def test_fit_recovers_synthetic_device(truth):
    vgs, vds = np.meshgrid(SWEEP, SWEEP, indexing="ij")
    current = devices.hard_current(vgs, vds, **truth)
    law = devices.fit_hard(SWEEP, SWEEP, current, VDD)
    print("recovered:", law.as_dict())

    # The current is noiseless and has exactly the law's form, so only the optimiser's stopping
    # tolerance limits the recovery. 0.1 % per parameter and 1 mV on VTH leave a wide margin over it.
    for name, value in truth.items():
        assert getattr(law, name) == pytest.approx(value, rel=1e-3), name
    assert abs(law.vth - truth["vth"]) < 1e-3
    assert np.max(np.abs(law.current(vgs, vds) - current)) < 1e-4 * current.max()


@pytest.mark.parametrize("current", [np.zeros((121, 121)), np.full((121, 121), np.nan)])
def test_fit_rejects_empty_or_garbled_sweep(current):
    with pytest.raises(FitError, match="no current"):
        devices.fit_hard(SWEEP, SWEEP, current, VDD)


# sweep tables
def test_read_sweeps_orientation(cases):
    print("sweep table: VDS inner, VGS outer, forward current positive")
    vgs, vds, current = devices.read_sweeps(cases / "sweeps" / "grid6.dat", ONE_SIZE, 0.05,
                                            overshoot=0.0)[ONE_SIZE[0].label]
    assert vgs == pytest.approx(np.linspace(0, 0.05, 6))
    assert vds == pytest.approx(np.linspace(0, 0.05, 6))
    # VDS is the inner sweep, so row i holds VGS step i. The case's currents are negative, as a
    # pMOS gives them, and come out positive.
    assert current[2, 3] == pytest.approx(23e-6, rel=1e-9)
    assert current[3, 2] == pytest.approx(32e-6, rel=1e-9)


@pytest.mark.parametrize("name, vdd, points", [
    ("truncated.dat", 0.05, None),
    ("grid6.dat", 0.06, None),
    ("grid6.dat", 0.05, 35),
])
def test_read_sweeps_wrong_length_fails(cases, name, vdd, points):
    print(f"sweep table: {name} at {vdd} V with {points} points must fail")
    path = cases / "sweeps" / name
    with pytest.raises(FitError, match=re.escape(str(path)) + ".*truncated sweep"):
        devices.read_sweeps(path, ONE_SIZE, vdd, points, overshoot=0.0)


def test_read_sweeps_without_overshoot_fails(cases):
    print("sweep table: a sweep that stops at the rails is too short for the default range")
    with pytest.raises(FitError, match="truncated sweep"):
        devices.read_sweeps(cases / "sweeps" / "grid6.dat", ONE_SIZE, 0.05)


@pytest.mark.parametrize("name, sizes, problem", [("empty.dat", 1, "empty"), ("non_numeric.dat", 2, "non-numeric"),
                                                  ("short_row.dat", 2, "columns"), ("absent.dat", 1, "not found")])
def test_read_sweeps_garbled_or_missing_fails(cases, name, sizes, problem):
    print(f"sweep table: {name} must fail naming the file")
    path = cases / "sweeps" / name
    two = ONE_SIZE + [Size("pmos", 2.24e-6, 130e-9, 2, ())]
    with pytest.raises(FitError, match=re.escape(str(path)) + ".*" + problem):
        devices.read_sweeps(path, two[:sizes], 0.05, overshoot=0.0)


# fit tables
def test_load_laws(cases, tmp_path):
    place(cases, tmp_path, "devices_two.csv")
    laws = devices.load_laws("tt", tmp_path)
    assert list(laws) == ["nmos_w1480_l130_ng2", "pmos_w2240_l130_ng2"]
    assert laws["nmos_w1480_l130_ng2"].vth == 0.465 and laws["pmos_w2240_l130_ng2"].vth == 0.423
    assert laws["pmos_w2240_l130_ng2"].lam == 0.508


def test_load_laws_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match=re.escape(str(tmp_path / "fit" / "tt" / "devices.csv"))):
        devices.load_laws("tt", tmp_path)


@pytest.mark.parametrize("name, where", [("devices_garbled.csv", ":3: garbled"),
                                         ("devices_no_lambda.csv", ":2: garbled")])
def test_load_laws_garbled_row_fails(cases, tmp_path, name, where):
    path = place(cases, tmp_path, name)
    with pytest.raises(FitError, match=re.escape(str(path) + where)):
        devices.load_laws("tt", tmp_path)


@pytest.mark.parametrize("text, where", [
    (b"device,kind,B,n,vth,K,m,lam\nnmos_w1480_l130_ng2,nmos,7e-4,nan,0.46,0.5,0.5,0.4\n", ":2: a fit parameter is not finite"),
    (b"device,kind,B,n,vth,K,m,lam\nnmos_w1480_l130_ng2,nmos,7e-4,1.8,0.46,inf,0.5,0.4\n", ":2: a fit parameter is not finite"),
    (bytes(range(256)), ": not a text file"),
])
def test_load_laws_not_finite_or_not_text_fails(tmp_path, text, where):
    print(f"fit file: must fail with {where!r}")
    path = tmp_path / "fit" / "tt" / "devices.csv"
    path.parent.mkdir(parents=True)
    path.write_bytes(text)
    with pytest.raises(FitError, match=re.escape(str(path) + where)):
        devices.load_laws("tt", tmp_path)


# regions and residuals
LAW = Law(B=5e-4, n=1.5, vth=0.4, K=0.5, m=1.0, lam=0.3)


@pytest.mark.parametrize("vgs, vds, region", [
    (0.80, -0.01, "reverse"),
    (0.39, 0.6, "cutoff"),
    (0.40, 0.6, "cutoff"),
    (0.41, 0.0, "linear"),
    (0.41, 0.01, "saturation"),
    (1.00, 0.29, "linear"),
    (1.00, 0.31, "saturation"),
    (1.20, 1.20, "saturation"),
])
def test_region_at_hand_picked_points(vgs, vds, region):
    # VDSAT is 0.5 * (VGS - 0.4), so 0.3 V at VGS = 1 V
    assert devices.regions(LAW, np.array([vgs]), np.array([vds]))[0] == region


def test_residual_report_per_region():
    grid = np.linspace(0.0, VDD, 25)
    drain = np.linspace(-0.3, VDD + 0.3, 37)
    vgs, vds = np.meshgrid(grid, drain, indexing="ij")
    where = devices.regions(LAW, vgs, vds)
    exact = LAW.current(vgs, vds)
    scale = exact.max()

    # set a level and one odd point per region, of both signs, in fractions of the full current
    levels = {"cutoff": (0.005, 0.015, (2, 20)), "linear": (-0.01, 0.03, (20, 9)),
              "saturation": (0.02, -0.06, (15, 20)), "reverse": (-0.004, 0.05, (22, 2))}
    error = np.zeros_like(exact)
    for region, (level, odd, point) in levels.items():
        assert where[point] == region
        error[where == region] = level
        error[point] = odd
    current = exact - error * scale

    report = devices.residual_report(LAW, grid, drain, current)
    print(report)
    full = np.abs(current).max()
    for region, (level, odd, _) in levels.items():
        count = int(np.sum(where == region))
        level_pct, odd_pct = level * scale / full * 100, odd * scale / full * 100
        rms = np.sqrt(((count - 1) * level_pct ** 2 + odd_pct ** 2) / count)
        assert report[region][2] == count
        assert report[region][0] == pytest.approx(rms, rel=1e-9)
        assert report[region][1] == pytest.approx(max(abs(level_pct), abs(odd_pct)), rel=1e-9)


def test_residual_report_needs_every_region():
    grid = np.linspace(0.0, 0.3, 7)
    current = np.full((7, 7), 1e-9)
    with pytest.raises(FitError, match="no sweep point in region linear"):
        devices.residual_report(LAW, grid, grid, current)


# one real fit
def test_fit_inverter_at_typical(kit, tmp_path):
    print("measuring sg13g2_inv_2's planes, then fitting its devices and output pair at tt", flush=True)
    caps.caps_corner(kit, "tt", ("sg13g2_inv_2",), tmp_path, with_current="plain")
    rows = devices.fit_corner(kit, "tt", ("sg13g2_inv_2",), build=tmp_path)
    hard = [row for row in rows if row["form"] == "hard"]
    assert [row["device"] for row in hard] == ["nmos_w1480_l130_ng2", "pmos_w2240_l130_ng2"]
    for row in hard:
        assert 1.0 < row["n"] < 2.5, row
        assert 0.2 < row["vth"] < 0.7, row
        assert row["lam"] > 0, row
    laws = devices.load_laws("tt", tmp_path)
    assert laws["pmos_w2240_l130_ng2"].n == pytest.approx(hard[1]["n"], rel=1e-12)

    # the pair's own laws hold its transfer curve
    pair = "nmos_w1480_l130_ng2+pmos_w2240_l130_ng2"
    together = devices.load_laws("tt", tmp_path, "smooth", pair)
    assert set(together) == {"nmos_w1480_l130_ng2", "pmos_w2240_l130_ng2"}
    with (tmp_path / "fit" / "tt" / "pairs.csv").open() as handle:
        curves = {row["form"]: row for row in csv.DictReader(handle)}
    print({form: (row["vm_error_mv"], row["gain_error_pct"]) for form, row in curves.items()})
    assert curves["smooth pair"]["vm_ok"] == "True" and curves["smooth pair"]["gain_ok"] == "True"
    assert abs(float(curves["smooth pair"]["vm_error_mv"])) <= 0.1
    other = "nmos_w1000_l130_ng1+pmos_w1000_l130_ng1"
    with pytest.raises(FitError, match=re.escape(f"no device of the smooth form fitted with pair {other}")):
        devices.load_laws("tt", tmp_path, "smooth", other)


# the law past the rails
SMOOTH = devices.SmoothLaw(B=8e-4, n=1.9, vth=0.45, K=0.6, m=0.8, lam=0.1, slope=0.06, dibl=0.04, knee=1.8)


@pytest.mark.parametrize("law", [LAW, SMOOTH], ids=["hard", "smooth"])
def test_reverse_current_is_the_forward_law_with_the_terminals_swapped(law):
    print("law: a negative VDS conducts backwards with the gate taken from the other terminal")
    for vgs, drop in ((1.2, 0.2), (0.7, 0.05), (0.3, 0.3)):
        reverse = float(law.current(vgs, -drop))
        forward = float(law.current(vgs + drop, drop))
        assert reverse == pytest.approx(-forward, rel=1e-12)
    assert float(law.current(1.2, -0.2)) < 0 < float(law.current(1.2, 0.2))


def test_knee_starts_at_twice_the_ratio_and_saturates_at_one():
    print("law: the smooth knee has slope 2 at the origin and tends to 1")
    assert float(SMOOTH.shape(1e-6)) == pytest.approx(2e-6, rel=1e-6)
    assert float(SMOOTH.shape(1e4)) == pytest.approx(1.0, rel=1e-4)
    sharper = devices.SmoothLaw(**{**SMOOTH.as_dict(), "knee": 8.0})
    assert float(sharper.shape(0.4)) > float(SMOOTH.shape(0.4))


# transfer curves
def test_switching_threshold_and_gain_of_a_straight_curve():
    print("transfer curve: a piecewise straight curve with known V_M and slope")
    vin = np.linspace(0.0, 1.2, 2401)
    vout = np.clip(0.6 - 17.0 * (vin - 0.6123), 0.0, 1.2)
    crossing = (0.6 + 17.0 * 0.6123) / 18.0
    assert devices.switching_threshold(vin, vout) == pytest.approx(crossing, abs=1e-9)
    assert devices.peak_gain(vin, vout) == pytest.approx(17.0, rel=1e-6)
    levels = np.array([0.3, 0.9])
    assert devices.inputs_at_levels(vin, vout, levels) == pytest.approx(0.6123 + (0.6 - levels) / 17.0, abs=1e-9)


def test_curve_that_never_crosses_fails():
    print("transfer curve: an output stuck low has no V_M")
    vin = np.linspace(0.0, 1.2, 101)
    with pytest.raises(FitError, match="crosses V_OUT = V_IN 0 times"):
        devices.switching_threshold(vin, np.zeros(vin.shape))


@pytest.mark.parametrize("vm_error, gain_error, vm_ok, gain_ok", [
    (+0.099e-3, +0.029, True, True),
    (-0.099e-3, -0.029, True, True),
    (+0.101e-3, +0.031, False, False),
    (-0.101e-3, -0.031, False, False),
])
def test_curve_bounds_just_inside_and_just_past(vm_error, gain_error, vm_ok, gain_ok):
    print(f"transfer curve: V_M off by {vm_error * 1e3:+.3f} mV, gain by {gain_error * 100:+.1f} %")
    measured = devices.Curve(0.6, 17.0, np.zeros(3))
    model = devices.Curve(0.6 + vm_error, 17.0 * (1 + gain_error), np.zeros(3))
    misses = devices.curve_misses(model, measured)
    assert misses["vm_ok"] is vm_ok and misses["gain_ok"] is gain_ok
    assert misses["vm_error"] == pytest.approx(vm_error, abs=1e-12)


def test_model_curve_of_mirrored_laws_switches_at_half_supply():
    print("transfer curve: equal nMOS and pMOS laws switch at VDD / 2; a stronger nMOS pulls V_M down")
    symmetric = devices.model_curve(SMOOTH, SMOOTH, VDD)
    assert symmetric.vm == pytest.approx(VDD / 2, abs=1e-7)
    assert symmetric.inputs[9] == pytest.approx(VDD / 2, abs=1e-6)
    stronger = devices.SmoothLaw(**{**SMOOTH.as_dict(), "B": 2 * SMOOTH.B})
    low = devices.model_curve(stronger, SMOOTH, VDD)
    high = devices.model_curve(SMOOTH, stronger, VDD)
    assert low.vm < VDD / 2 - 0.01 and high.vm > VDD / 2 + 0.01
    assert low.vm + high.vm == pytest.approx(VDD, abs=1e-6)
    assert symmetric.gain > 5


def test_fit_recovers_synthetic_smooth_device():
    print("smooth fit: a noiseless device of the smooth law over the whole sweep, past both rails")
    truth = devices.SmoothLaw(B=9e-4, n=1.95, vth=0.46, K=0.62, m=0.78, lam=0.05, slope=0.07, dibl=0.045, knee=1.85)
    vgs = np.linspace(0.0, VDD, 61)
    vds = np.linspace(-0.3, VDD + 0.3, 91)
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    current = truth.current(grid_vgs, grid_vds)
    start = devices.fit_hard(vgs, vds, current, VDD)
    law = devices.fit_smooth(vgs, vds, current, VDD, start)
    print("recovered:", law.as_dict())

    # The data has exactly the law's form, so only the optimiser's stopping tolerance limits the
    # recovery. 0.1 % per parameter leaves a wide margin over it.
    error = np.max(np.abs(law.current(grid_vgs, grid_vds) - current)) / np.max(np.abs(current))
    print(f"worst current error {error * 100:.2e} % of the full current")
    assert error < 1e-5
    for name, value in truth.as_dict().items():
        assert getattr(law, name) == pytest.approx(value, rel=1e-3), name


def curve_row(pair, corner, vm_ok=True, gain_ok=True):
    return {"corner": corner, "pair": pair, "form": "smooth pair", "vm_ok": vm_ok, "gain_ok": gain_ok}


@pytest.mark.parametrize("rows, pending, unlisted, stale", [
    ([curve_row("a+b", "tt"), curve_row("c+d", "tt")], "", [], []),
    ([curve_row("a+b", "tt", vm_ok=False), curve_row("c+d", "tt")], "", ["a+b/tt"], []),
    ([curve_row("a+b", "tt"), curve_row("c+d", "tt", gain_ok=False)], "", ["c+d/tt"], []),
    ([curve_row("a+b", "tt", vm_ok=False)], "project:fit:a+b/tt    V_M 0.12 mV off\n", [], []),
    ([curve_row("a+b", "tt")], "project:fit:a+b/tt    V_M 0.12 mV off\n", [], ["a+b/tt"]),
    ([curve_row("a+b", "ss")], "project:fit:a+b/tt    V_M 0.12 mV off\n", [], []),
])
def test_curve_misses_must_be_listed_and_listed_rows_must_miss(rows, pending, unlisted, stale):
    print(f"pending check: {rows} against {pending!r}")
    assert devices.unlisted_misses(rows, pending) == (unlisted, stale)


# gain of the transfer curve
INVERTER_PAIR = "nmos_w1480_l130_ng2+pmos_w2240_l130_ng2"


def test_reported_gain_is_the_peak_slope_of_the_model_curve(cases, tmp_path):
    print(f"transfer curve: the peak gain reported for {INVERTER_PAIR} at tt against the slope of its model curve")
    place(cases, tmp_path, "devices_pair.csv")
    laws = devices.load_laws("tt", tmp_path, "smooth", INVERTER_PAIR)
    nmos, pmos = laws["nmos_w1480_l130_ng2"], laws["pmos_w2240_l130_ng2"]
    with (cases / "fit" / "pairs_inv_2.csv").open() as handle:
        reported = float(next(csv.DictReader(handle))["gain_model"])
    model = devices.model_curve(nmos, pmos, VDD)

    # slope of the model curve over the whole input range in 20 uV steps
    vin = np.linspace(0.0, VDD, 60001)
    slope = np.abs(np.diff(devices.model_outputs(nmos, pmos, VDD, vin)) / np.diff(vin))
    peak = float(slope.max())
    where = float(vin[np.argmax(slope)]) - model.vm
    print(f"reported gain {reported:.6f}, model_curve {model.gain:.6f}, fine grid {peak:.6f} "
          f"at {where * 1e3:+.3f} mV from V_M ({reported / peak - 1:+.2e})")

    # The model takes its peak from slopes 0.5 mV apart, so it can sit below the true peak by the
    # curve's bend over 0.25 mV, 6e-6 of the gain for this pair. A bound of 1e-4 stays far inside the
    # fit's 1 % gain tolerance, and a gain off by a factor of 2 misses it 5,000 times over.
    assert reported == pytest.approx(peak, rel=1e-4)
    assert model.gain == pytest.approx(peak, rel=1e-4)

    # peak inside the model's 10 mV span around V_M
    assert abs(where) < 0.01


@pytest.mark.xfail(strict=False, reason="listed miss (project:test:gain-reproduced): recomputed on an AMD EPYC "
                                        "host with AVX2 and no AVX-512, the gain lies 5.4e-12 of itself from the "
                                        "recorded one, past the 1e-12 bound; the test passed in CI at 88974ac")
def test_recorded_gain_is_reproduced(cases, tmp_path):
    print(f"transfer curve: model_curve gives the gain recorded for {INVERTER_PAIR} at tt to 1e-12")
    place(cases, tmp_path, "devices_pair.csv")
    laws = devices.load_laws("tt", tmp_path, "smooth", INVERTER_PAIR)
    with (cases / "fit" / "pairs_inv_2.csv").open() as handle:
        reported = float(next(csv.DictReader(handle))["gain_model"])
    model = devices.model_curve(laws["nmos_w1480_l130_ng2"], laws["pmos_w2240_l130_ng2"], VDD)
    print(f"recorded {reported!r}, recomputed {model.gain!r} ({model.gain / reported - 1:+.2e})")
    assert model.gain == pytest.approx(reported, rel=1e-12)
