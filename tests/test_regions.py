# Published closed form, one hand value per region
import math

import pytest

from plumbdelay import formula
from plumbdelay.devices import Law

VDD = 1.2

# n = 1 keeps every region's hand value in closed form; the pMOS threshold above VDD leaves no
# short-circuit current, and no coupling capacitance
NMOS = Law(B=1e-3, n=1.0, vth=0.3, K=0.5, m=1.0, lam=0.0)
PMOS = Law(B=5e-4, n=1.0, vth=1.5, K=0.5, m=1.0, lam=0.0)
CO = 1e-15


def model(load, ramp):
    return formula.Inverter(formula.Stage(VDD, NMOS, PMOS, 0.0, CO), load, ramp)


def crossed(load, ramp, level, region, hand):
    """The form's crossing time of a level, after checking its region and printing it beside the hand value."""
    crossing = model(load, ramp).crossing(level)
    print(f"crossing {crossing.time * 1e12:.3f} ps in region {crossing.region}, hand {hand * 1e12:.3f} ps")
    assert crossing.region == region
    return crossing.time


def test_region_a_slow_ramp_small_load():
    print("region A: V_O = VDD - B VDD T (t/T - v_Tn)^2 / (2 C_L') while the input ramps")
    load, ramp, level = 1e-15, 1e-9, 0.6
    cl = load + CO
    hand = ramp * (NMOS.vth / VDD + math.sqrt(2 * cl * (VDD - level) / (NMOS.B * VDD * ramp)))
    assert crossed(load, ramp, level, "A", hand) == pytest.approx(hand, rel=1e-9)


def test_region_b_step_into_large_load():
    print("region B: the output falls at I_D0 = B (VDD - VTH) from VDD after the step")
    load, ramp, level = 100e-15, 1e-15, 0.6
    cl = load + CO
    i_d0 = NMOS.B * (VDD - NMOS.vth)
    hand = ramp + cl * (VDD - level) / i_d0
    assert crossed(load, ramp, level, "B", hand) == pytest.approx(hand, rel=1e-6)


def test_region_c_below_the_saturation_voltage():
    print("region C: after V_D0 the linear-region current gives a logarithm")
    load, ramp, level = 100e-15, 1e-15, 0.24
    cl = load + CO
    i_d0 = NMOS.B * (VDD - NMOS.vth)
    v_d0 = NMOS.K * (VDD - NMOS.vth)
    t_sat = ramp + cl * (VDD - v_d0) / i_d0
    hand = t_sat + cl * v_d0 / (2 * i_d0) * math.log((2 * v_d0 - level) / level)
    assert crossed(load, ramp, level, "C", hand) == pytest.approx(hand, rel=1e-6)


def test_a_stronger_switching_device_is_faster_in_proportion():
    print("regions B and C: doubling B halves the time after the step, so a factor of 2 shows")
    strong = Law(B=2e-3, n=1.0, vth=0.3, K=0.5, m=1.0, lam=0.0)
    weak = model(100e-15, 1e-15)
    fast = formula.Inverter(formula.Stage(VDD, strong, PMOS, 0.0, CO), 100e-15, 1e-15)
    for level in (0.6, 0.24):
        assert fast.crossing(level).time == pytest.approx(weak.crossing(level).time / 2, rel=1e-3)
