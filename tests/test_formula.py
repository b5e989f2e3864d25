# Closed form
import shutil

import pytest

from plumbdelay import caps, characterise, devices, formula, solver, states
from plumbdelay.kit import Kit

CELL = "sg13g2_inv_2"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Fit and caps of inv_2 at tt in a folder of the test's own."""
    build = tmp_path_factory.mktemp("build")
    kit = Kit()
    print("fitting and measuring sg13g2_inv_2 at tt", flush=True)
    caps.caps_corner(kit, "tt", (CELL,), build)
    devices.fit_corner(kit, "tt", (CELL,), build)
    return kit, build


def stages(built, form):
    kit, build = built
    return formula.inverter_stages(kit, kit.corner("tt"), CELL, build, form)


def test_step_input_into_large_load_matches_hand_value(built):
    # a step into 0.6 pF: the output falls at I_D0 from V_DD plus the coupling step,
    # so the 50 % delay is C_L' V_DD / (2 I_D0) + C_GD V_DD / I_D0
    kit, _ = built
    header = kit.header("tt")
    load = 0.6e-12
    for edge, device in (("rise", "nmos"), ("fall", "pmos")):
        stage = stages(built, "published")[edge]
        i_d0 = stage.switching.saturation_current(stage.vdd)
        cl = load + stage.cgd + stage.co
        hand = cl * stage.vdd / (2 * i_d0) + stage.cgd * stage.vdd / i_d0
        result = formula.evaluate(stage, load, 1e-15, formula.shares(header, edge))
        print(f"{edge} input ({device} switching): formula {result.delay * 1e12:.2f} ps, hand {hand * 1e12:.2f} ps")
        assert result.delay == pytest.approx(hand, rel=0.002)
        assert result.regions[1] == "B"


def test_edges_use_their_own_switching_device(built):
    rise, fall = stages(built, "published")["rise"], stages(built, "published")["fall"]
    assert rise.switching.B != fall.switching.B
    kit, _ = built
    header = kit.header("tt")
    delay_rise = formula.evaluate(rise, 0.3e-12, 1e-15, formula.shares(header, "rise")).delay
    delay_fall = formula.evaluate(fall, 0.3e-12, 1e-15, formula.shares(header, "fall")).delay
    ratio = delay_fall / delay_rise
    expected = (rise.switching.saturation_current(rise.vdd) / fall.switching.saturation_current(fall.vdd)
                * (0.3e-12 + fall.cgd + fall.co) / (0.3e-12 + rise.cgd + rise.co))
    assert ratio == pytest.approx(expected, rel=0.02)
    assert abs(ratio - 1) > 0.1


def test_short_circuit_energy_is_the_triangle_charge(built):
    stage = stages(built, "published")["rise"]
    model = formula.Inverter(stage, 1e-15, 4e-9)
    assert model.i_smax > 0
    hand = stage.vdd * 0.5 * model.i_smax * (model.t_off - model.t_on)
    assert model.p_sfall == pytest.approx(hand, rel=1e-9)
    dropped = formula.Inverter(stage, 1e-15, 4e-9, short_circuit=False)
    assert dropped.p_sfall == 0.0
    assert dropped.crossing(0.6).time < model.crossing(0.6).time


def test_regions_follow_slew_and_load(built):
    kit, _ = built
    header = kit.header("tt")
    stage = stages(built, "published")["rise"]
    shares = formula.shares(header, "rise")
    assert formula.evaluate(stage, 0.6e-12, 18.6e-12, shares).regions[1] == "B"
    assert formula.evaluate(stage, 1e-15, 2.5074e-9, shares).regions[1] == "A"
    assert formula.evaluate(stage, 0.6e-12, 18.6e-12, shares).regions[2] == "C"


def test_shares_put_falling_output_thresholds_in_order(built):
    kit, _ = built
    header = kit.header("tt")
    falling, rising = formula.shares(header, "rise"), formula.shares(header, "fall")
    assert falling["first"] == pytest.approx(0.8) and falling["second"] == pytest.approx(0.2)
    assert rising["first"] == pytest.approx(0.8) and rising["second"] == pytest.approx(0.2)
    assert falling["delay_out"] == pytest.approx(0.5) and rising["delay_in"] == pytest.approx(0.5)


def test_extended_form_keeps_output_conductance(built):
    print("extended form: less output conductance leaves less current at V_DS = V_DD, so a large load "
          "discharges later")
    kit, build = built
    header = kit.header("tt")
    shares = formula.shares(header, "rise")
    kept = stages(built, "extended")["rise"]
    weaker = formula.inverter_stages(kit, kit.corner("tt"), CELL, build, "extended",
                                     {"rise": formula.Calibration(conductance=0.7)})["rise"]
    delays = [formula.evaluate(stage, 0.6e-12, 18.6e-12, shares, form="extended").delay for stage in (kept, weaker)]
    print(f"delay {delays[0] * 1e12:.2f} ps with the fitted conductance, {delays[1] * 1e12:.2f} ps at 0.7 of it")
    assert delays[0] < delays[1] * 0.995


def test_missing_fit_file_fails(tmp_path):
    kit = Kit()
    with pytest.raises(devices.FitError, match="devices.csv"):
        formula.inverter_stages(kit, kit.corner("tt"), CELL, tmp_path)


def test_missing_caps_file_fails(built, tmp_path):
    # the fit needs the planes, so the fit folder comes from a build that has them
    _, build = built
    kit = Kit()
    shutil.copytree(build / "fit", tmp_path / "fit")
    with pytest.raises(caps.CapsError, match=r"sg13g2_inv_2\.plane\.csv"):
        formula.inverter_stages(kit, kit.corner("tt"), CELL, tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: the published region A keeps the switching device "
                                       "saturated where it is linear before the ramp ends (design review row 21); "
                                       "slew short by about 4.6 %")
def test_published_slew_with_device_linear_before_ramp_end(built):
    # falling output at 1.263 ns and 46.8 fF reaches 20 % before t_T with V_IN near 0.93 V,
    # where the nMOS saturation voltage is above 0.24 V
    kit, _ = built
    corner = kit.corner("tt")
    header = kit.header(corner)
    arc = states.arcs(kit, CELL)[0]
    measured = characterise.simulate(kit, corner, arc, [(1.263, 0.0468)], workers=1)
    spice = measured[(1.263, 0.0468)]["fall_transition"]
    stage = stages(built, "published")["rise"]
    model = formula.Inverter(stage, 0.0468e-12, 1.263e-9 / header.slew_span("rise"))
    low = model.crossing(0.2 * stage.vdd)
    vin = stage.vdd * low.time / model.ramp
    assert low.region == "A" and low.time < model.ramp
    assert stage.switching.saturation_voltage(vin) > 0.2 * stage.vdd
    result = formula.evaluate(stage, 0.0468e-12, 1.263e-9, formula.shares(header, "rise"))
    error = (result.slew / header.time_unit - spice) / spice
    print(f"published slew {result.slew * 1e12:.1f} ps, ngspice {spice * 1e3:.1f} ps, error {error * 100:+.1f} %")
    assert abs(error) <= 0.035


def test_extended_form_against_the_reference_integration(built):
    print("extended form: the batch integration against solve_ivp at the corners of the template")
    kit, build = built
    corner = kit.corner("tt")
    header = kit.header(corner)
    for edge, stage in stages(built, "extended").items():
        shares = formula.shares(header, edge)
        points = [(18.6e-12, 1e-15), (2.5074e-9, 1e-15), (2.5074e-9, 0.6e-12), (641e-12, 78e-15), (18.6e-12, 0.6e-12)]
        results = stage.evaluate([c for _, c in points], [s for s, _ in points], shares)
        regions = {region for result in results for region in result.regions}
        print(f"{edge} input: regions {sorted(regions)}")
        assert regions == {"A", "B", "C"}
        levels = stage.levels(shares)
        for (slew, load), result in zip(points, results):
            ramp = slew * shares["derate"] / shares["span_in"]
            times = solver.transient(stage.node, load, ramp, stage.rising, levels)
            delay = times[levels[2]] - shares["delay_in"] * ramp
            out_slew = abs(times[levels[1]] - times[levels[0]]) / shares["derate"]
            print(f"{edge} input {slew * 1e12:.1f} ps {load * 1e15:.0f} fF: delay {result.delay * 1e12:.3f} "
                  f"against {delay * 1e12:.3f} ps, slew {result.slew * 1e12:.3f} against {out_slew * 1e12:.3f} ps")
            # the integrator's share of the 2 ps solver budget is 0.1 ps
            assert abs(result.delay - delay) < 0.1e-12
            assert abs(result.slew - out_slew) < 0.1e-12


@pytest.mark.xfail(strict=False, reason="listed miss (project:test:reference-integration): with step 4's 1 ps "
                                        "step cap the falling input's slew lies 0.0107 % from ngspice, past the "
                                        "0.01 % bound set at 2 ps")
def test_reference_integration_with_the_dc_table_against_ngspice(built):
    print("reference integration with ngspice's DC currents and the capacitance plane, against ngspice")
    kit, build = built
    corner = kit.corner("tt")
    header = kit.header(corner)
    plane = caps.load_plane("tt", CELL, build, corner.vdd)
    node = solver.Node(corner.vdd, caps.load_current("tt", CELL, build, corner.vdd), plane.coo, plane.coi)
    arc = states.arcs(kit, CELL)[0]
    point = (0.6408, 0.01245)
    measured = characterise.simulate(kit, corner, arc, [point], workers=1)[point]
    for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
        shares = formula.shares(header, input_edge)
        ramp = point[0] * header.time_unit * shares["derate"] / shares["span_in"]
        stage = stages(built, "extended")[input_edge]
        levels = stage.levels(shares)
        times = solver.transient(node, point[1] * header.cap_unit, ramp, input_edge == "rise", levels)
        delay = (times[levels[2]] - shares["delay_in"] * ramp) / header.time_unit
        slew = abs(times[levels[1]] - times[levels[0]]) / header.time_unit
        spice_delay, spice_slew = measured[f"cell_{output_edge}"], measured[f"{output_edge}_transition"]
        delay_error, slew_error = 100 * (delay / spice_delay - 1), 100 * (slew / spice_slew - 1)
        print(f"{input_edge} input: delay {delay:.6f} against {spice_delay:.6f} ns ({delay_error:+.4f} %), "
              f"slew {slew:.6f} against {spice_slew:.6f} ns ({slew_error:+.4f} %)")
        # just above the 0.0077 % measured at the falling input's slew
        assert abs(delay_error) < 0.01
        assert abs(slew_error) < 0.01


def test_published_v_tt_only_where_region_a_reaches_the_end_of_the_ramp(built):
    print("published form: V_TT is given at 18.6 ps and 0.6 pF, and not reached at 2.5 ns and 1 fF")
    kit, _ = built
    header = kit.header("tt")
    stage = stages(built, "published")["rise"]
    shares = formula.shares(header, "rise")
    fast = formula.evaluate(stage, 0.6e-12, 18.6e-12, shares)
    slow = formula.evaluate(stage, 1e-15, 2.5074e-9, shares)
    print(f"V_TT {fast.v_tt} V at the fast point, {slow.v_tt} at the slow one")
    assert fast.v_tt == pytest.approx(stage.vdd, rel=0.02)
    assert slow.v_tt is None
    assert formula.Inverter(stage, 1e-15, 2.5074e-9 / 0.6).v_tt < 0
