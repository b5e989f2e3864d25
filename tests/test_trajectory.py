# Switching trajectories and the pair fit weighted towards them
import shutil

import numpy as np
import pytest

from plumbdelay import caps, devices, solver, trajectory
from plumbdelay.devices import FitError, Size
from plumbdelay.kit import Kit
from plumbdelay.tables import Plane

VDD = 1.2
C = 10e-15
G = 1e-3  # 1 mS, so R C = 10 ps
VIN = np.linspace(0.0, VDD, 121)
VOUT = np.linspace(-0.3, VDD + 0.3, 181)


def constant(value):
    return lambda vin, vout: np.full(np.broadcast(np.asarray(vin), np.asarray(vout)).shape, value)


def linear_node():
    """A stage that switches at once at VDD / 2: a conductance G to ground above, to VDD below."""
    def current(vin, vout):
        vin, vout = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(vout, dtype=float))
        return np.where(vin > VDD / 2, -G * vout, G * (VDD - vout))
    return solver.Node(VDD, current, constant(C), constant(0.0))


@pytest.mark.parametrize("rising", [True, False])
def test_time_spent_after_a_step_is_the_exponential_by_hand(rising):
    # A step input (a ramp of 1 fs against R C = 10 ps): the output moves 1 % of VDD, then runs to
    # the 20 % or 80 % level. By hand the time is R C ln(0.99 / 0.2) = 15.99 ps, for both edges.
    last = 0.2 * VDD if rising else 0.8 * VDD
    vin, vout, dt, point = trajectory.samples(linear_node(), [0.0], [1e-15], rising, last)
    expected = C / G * np.log(0.99 / 0.2)
    print(f"time spent {dt.sum() * 1e12:.4f} ps, by hand {expected * 1e12:.4f} ps")
    assert dt.sum() == pytest.approx(expected, rel=1e-3)
    assert np.all(point == 0)
    assert np.all(vin == (VDD if rising else 0.0))
    # the samples lie between the start share and the last level
    if rising:
        assert vout.max() <= 0.99 * VDD + 1e-9 and vout.min() >= last - 1e-9
    else:
        assert vout.min() >= 0.01 * VDD - 1e-9 and vout.max() <= last + 1e-9


def test_time_spent_over_a_slow_ramp_is_the_ramp_and_the_settle():
    # A 1 ns ramp against R C = 10 ps: the output follows the input's switch at VDD / 2 and has
    # settled to 20 % within the ramp, so the time spent is R C ln(0.99 / 0.2) again, within one
    # step of the ramp (2.5 ps of 400).
    vin, vout, dt, point = trajectory.samples(linear_node(), [0.0], [1e-9], True, 0.2 * VDD)
    expected = C / G * np.log(0.99 / 0.2)
    print(f"time spent {dt.sum() * 1e12:.3f} ps, by hand {expected * 1e12:.3f} ps")
    assert abs(dt.sum() - expected) <= 1e-9 / trajectory.RAMP_STEPS
    assert np.all(vin > VDD / 2)


@pytest.mark.parametrize("dt, point, expected", [
    ([1.0, 3.0, 2.0], [0, 0, 1], [0.125, 0.375, 0.5]),
    ([3.0, 1.0, 2.0], [0, 0, 1], [0.375, 0.125, 0.5]),
    ([2.0, 1.0, 3.0], [1, 0, 0], [0.5, 0.125, 0.375]),
])
def test_every_trajectory_weighs_the_same(dt, point, expected):
    weights = trajectory.point_weights(dt, point, 2)
    assert weights == pytest.approx(expected)
    assert weights.sum() == pytest.approx(1.0)


def test_a_trajectory_with_no_sample_fails():
    with pytest.raises(trajectory.TrajectoryError, match=r"trajectories \[1\] hold no sample"):
        trajectory.point_weights([1.0, 2.0], [0, 2], 3)


def test_bins_off_the_grid_and_below_zero():
    vin = [0.004, 0.006, 0.013, -0.004]
    vout = [0.5049, 0.5001, 0.5001, -0.0001]
    centre_in, centre_out, sums = trajectory.binned(vin, vout, [1.0, 2.0, 4.0, 8.0])
    found = {(round(a, 4), round(b, 4)): s for a, b, s in zip(centre_in, centre_out, sums)}
    assert found == {(0.005, 0.505): 3.0, (0.015, 0.505): 4.0, (-0.005, -0.005): 8.0}


def plane_of(values):
    return Plane(VIN, VOUT, values, name="current")


def test_errors_are_relative_with_a_floor():
    # a plane of 1 mA at its largest and 10 uA below 0.3 V in: an error of 1 uA there is taken
    # against 2 % of 1 mA (20 uA), an error of 1 uA at 100 uA against 100 uA
    values = np.full((VIN.size, VOUT.size), 100e-6)
    values[VIN < 0.3] = 10e-6
    values[-1, -1] = 1e-3
    region = trajectory.gather("cell", "Y.A", "pair", plane_of(values), np.array([0.1, 0.6]), np.array([0.5, 0.6]),
                               np.array([1.0, 3.0]), 1)
    errors = region.errors(lambda vin, vout: region.current + 1e-6)
    print("errors", errors, "scales", region.scale)
    assert sorted(errors) == pytest.approx([1e-6 / 100e-6, 1e-6 / 20e-6])
    assert region.weight.sum() == pytest.approx(1.0)
    assert region.weighted_rms(lambda vin, vout: region.current) == 0.0


def test_a_plane_with_no_current_fails():
    with pytest.raises(trajectory.TrajectoryError, match="Y.A: the DC current plane holds no current"):
        trajectory.gather("cell", "Y.A", "pair", plane_of(np.zeros((VIN.size, VOUT.size))),
                          np.array([0.1]), np.array([0.1]), np.array([1.0]), 1)


# the weighted fit on a stage whose pull-down carries a known residual
NMOS = devices.SmoothLaw(B=9e-4, n=1.45, vth=0.42, K=0.62, m=0.78, lam=0.12, slope=0.05, dibl=0.04, knee=2.2)
PMOS = devices.SmoothLaw(B=6e-4, n=1.35, vth=0.38, K=0.70, m=0.82, lam=0.18, slope=0.05, dibl=0.03, knee=2.0)
PAIR = devices.Pair(Size("nmos", 1e-6, 130e-9, 1, ()), Size("pmos", 1.5e-6, 130e-9, 1, ()))
PLANTED = 1.06


def planted_region(table, rising):
    """The region of the stage's trajectories for one input edge, at three ramps and three loads."""
    node = solver.Node(VDD, table, constant(2e-15), constant(-0.8e-15))
    ramps = np.repeat([20e-12, 150e-12, 800e-12], 3)
    loads = np.tile([2e-15, 10e-15, 50e-15], 3)
    last = 0.2 * VDD if rising else 0.8 * VDD
    vin, vout, dt, point = trajectory.samples(node, loads, ramps, rising, last)
    weight = trajectory.point_weights(dt, point, ramps.size)
    return trajectory.gather("planted", "Y.A rise" if rising else "Y.A fall", PAIR.label, table, vin, vout, weight,
                             ramps.size)


def test_weighted_fit_follows_the_pull_down_where_the_output_falls():
    # The devices' sweeps and transfer curve come from the true laws, while the stage's current
    # plane carries the pull-down 6 % stronger. Weighted towards where the output falls, the fit
    # takes the stronger pull-down there; weighted towards where it rises (the pull-up's region),
    # it does not.
    vgs = np.linspace(0.0, VDD, 41)
    vds = np.linspace(-0.3, VDD + 0.3, 61)
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    sweeps = {PAIR.nmos.label: (vgs, vds, NMOS.current(grid_vgs, grid_vds)),
              PAIR.pmos.label: (vgs, vds, PMOS.current(grid_vgs, grid_vds))}
    measured = devices.model_curve(NMOS, PMOS, VDD)
    grid_in, grid_out = np.meshgrid(VIN, VOUT, indexing="ij")
    table = plane_of(PMOS.current(VDD - grid_in, VDD - grid_out) - PLANTED * NMOS.current(grid_in, grid_out))
    falling, rising = planted_region(table, True), planted_region(table, False)
    start = {"nmos": NMOS, "pmos": PMOS}

    found = {}
    for name, regions in (("unweighted", ()), ("pull-down", (falling,)), ("pull-up", (rising,))):
        nmos, pmos = devices.fit_pair(sweeps, PAIR, measured, VDD, start, regions)
        found[name] = 100 * falling.weighted_rms(devices._net(nmos, pmos, VDD))
    print("RMS error along the falling output (%):", {k: round(v, 3) for k, v in found.items()})
    # measured 10.0 % unweighted, 1.25 % weighted towards the falling output and 42.4 % weighted
    # towards the rising output, where the planted pull-down is only the short-circuit current
    assert found["unweighted"] > 5.0
    assert found["pull-down"] < 2.0
    assert found["pull-up"] > 5.0


# a missing or garbled current plane fails the fit and names the stage
@pytest.fixture(scope="module")
def planes(tmp_path_factory):
    build = tmp_path_factory.mktemp("planes")
    kit = Kit()
    print("measuring sg13g2_inv_2's planes at tt", flush=True)
    caps.caps_corner(kit, "tt", ("sg13g2_inv_2",), build, with_current="plain")
    return kit, build


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_current_plane_fails_the_fit(planes, tmp_path, damage):
    kit, build = planes
    shutil.copytree(build / "cap", tmp_path / "cap")
    path = caps.current_path(tmp_path, "tt", "sg13g2_inv_2", "Y.A")
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(b"not a numpy archive")
    with pytest.raises(FitError, match=r"sg13g2_inv_2 Y\.A: .*current"):
        devices.fit_corner(kit, "tt", ("sg13g2_inv_2",), tmp_path)
