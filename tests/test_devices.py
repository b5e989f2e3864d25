# Device fit
import re
import shutil

import numpy as np
import pytest

from plumbdelay import devices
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
    vgs, vds, current = devices.read_sweeps(cases / "sweeps" / "grid6.dat", ONE_SIZE, 0.05)[ONE_SIZE[0].label]
    assert vgs == pytest.approx(np.linspace(0, 0.05, 6))
    assert vds == pytest.approx(np.linspace(0, 0.05, 6))
    # VDS is the inner sweep, so row i holds VGS step i. The sign of the pMOS current is dropped.
    assert current[2, 3] == pytest.approx(23e-6, rel=1e-9)
    assert current[3, 2] == pytest.approx(32e-6, rel=1e-9)


@pytest.mark.parametrize("name, vdd, points", [
    ("truncated.dat", 0.05, None),
    ("grid6.dat", 0.06, None),
    ("grid6.dat", 0.05, 35),
])
def test_read_sweeps_wrong_length_fails(cases, name, vdd, points):
    path = cases / "sweeps" / name
    with pytest.raises(FitError, match=re.escape(str(path)) + ".*truncated sweep"):
        devices.read_sweeps(path, ONE_SIZE, vdd, points)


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


# regions and residuals
LAW = Law(B=5e-4, n=1.5, vth=0.4, K=0.5, m=1.0, lam=0.3)


@pytest.mark.parametrize("vgs, vds, region", [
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
    vgs, vds = np.meshgrid(grid, grid, indexing="ij")
    where = devices.regions(LAW, vgs, vds)
    exact = LAW.current(vgs, vds)
    scale = exact.max()

    # set a level and one odd point per region, of both signs, in fractions of the full current
    levels = {"cutoff": (0.005, 0.015, (2, 20)), "linear": (-0.01, 0.03, (20, 3)),
              "saturation": (0.02, -0.06, (15, 20))}
    error = np.zeros_like(exact)
    for region, (level, odd, point) in levels.items():
        assert where[point] == region
        error[where == region] = level
        error[point] = odd
    current = exact - error * scale

    report = devices.residual_report(LAW, grid, grid, current)
    print(report)
    full = current.max()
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
    rows = devices.fit_corner(kit, "tt", ("sg13g2_inv_2",), build=tmp_path)
    hard = [row for row in rows if row.get("form", "hard") == "hard"]
    assert [row["device"] for row in hard] == ["nmos_w1480_l130_ng2", "pmos_w2240_l130_ng2"]
    for row in hard:
        assert 1.0 < row["n"] < 2.5, row
        assert 0.2 < row["vth"] < 0.7, row
        assert row["lam"] > 0, row
    laws = devices.load_laws("tt", tmp_path)
    assert laws["pmos_w2240_l130_ng2"].n == pytest.approx(hard[1]["n"], rel=1e-12)
