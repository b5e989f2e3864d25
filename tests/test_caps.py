# Stage capacitances and current
import math
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from plumbdelay import caps, spice, states
from plumbdelay.caps import RAMP_LONG, RAMP_SHORT, SWING_LIMIT_PCT, CapsError, StagePlane
from plumbdelay.tables import Plane

VDD = 1.2
FF = 1e-15

# Gate capacitance per micron of width from the SG13G2 Process Specification, sections 2.1 NMOS,
# 2.2 PMOS and 2.16 Layer Thickness Values (typical values)
EPS_OX = 3.9 * 8.854e-12
GATE = {"nmos": {"t_ox": 2.45e-9, "l_eff": 0.14e-6, "c_miller": 0.36e-15 / 1e-6},
        "pmos": {"t_ox": 2.65e-9, "l_eff": 0.10e-6, "c_miller": 0.35e-15 / 1e-6}}


def hand_charges(cin, cgd, cout, channel, vdd=VDD):
    """Source charges that a stage with the given capacitances (F) and channel currents (A) would give."""
    values = {"pin_rise": -cin["rise"] * vdd, "pin_fall": cin["fall"] * vdd}
    for state in ("l", "h"):
        # give rise and fall unequal coupling so that only the average is exact
        for index, share in enumerate((1.1, 0.9, 1.05, 0.95)):
            values[f"qin{state}{index}"] = (-1) ** index * share * cgd[state] * vdd
        for edge, indices, sign in (("rise", (0, 2), -1), ("fall", (1, 3), 1)):
            for index, ramp in zip(indices, (RAMP_SHORT, RAMP_LONG)):
                charge = cout[edge, state] * vdd + channel[edge, state] * ramp
                values[f"qout{state}{index}"] = sign * charge
    return values


CASE = {
    "cin": {"rise": 6.0 * FF, "fall": 7.0 * FF},
    "cgd": {"l": 1.9 * FF, "h": 1.8 * FF},
    "cout": {("rise", "l"): 2.6 * FF, ("fall", "h"): 3.1 * FF, ("rise", "h"): 2.5 * FF, ("fall", "l"): 2.4 * FF},
    "channel": {("rise", "l"): 50e-6, ("fall", "h"): 80e-6, ("rise", "h"): 1e-9, ("fall", "l"): 2e-9},
}


def swapped(case):
    """The same stage with rise and fall, and input low and high, exchanged."""
    flip = {"rise": "fall", "fall": "rise", "l": "h", "h": "l"}
    return {"cin": {flip[k]: v for k, v in case["cin"].items()},
            "cgd": {flip[k]: v for k, v in case["cgd"].items()},
            "cout": {(flip[e], flip[s]): v for (e, s), v in case["cout"].items()},
            "channel": {(flip[e], flip[s]): v for (e, s), v in case["channel"].items()}}


def place(cases, tmp_path, name):
    path = tmp_path / "cap" / "tt" / "sg13g2_inv_2.csv"
    path.parent.mkdir(parents=True)
    shutil.copyfile(cases / "caps" / name, path)
    return path


# hand-made charges
@pytest.mark.parametrize("case", [CASE, swapped(CASE)], ids=["fall_larger", "rise_larger"])
def test_capacitances_from_hand_charges(case):
    result = caps.capacitances(hand_charges(**case), VDD)
    cgd = 0.5 * (case["cgd"]["l"] + case["cgd"]["h"])
    expected = {
        "cin_rise": case["cin"]["rise"], "cin_fall": case["cin"]["fall"],
        "cin": 0.5 * (case["cin"]["rise"] + case["cin"]["fall"]),
        "cgd_in_low": case["cgd"]["l"], "cgd_in_high": case["cgd"]["h"], "cgd": cgd,
        "cout_rise_in_low": case["cout"]["rise", "l"], "cout_fall_in_low": case["cout"]["fall", "l"],
        "cout_rise_in_high": case["cout"]["rise", "h"], "cout_fall_in_high": case["cout"]["fall", "h"],
        "co_rise": case["cout"]["rise", "l"] - cgd, "co_fall": case["cout"]["fall", "h"] - cgd,
    }
    print({name: round(value / FF, 4) for name, value in result.items()})
    assert set(result) == set(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name


# C_GD is 1.85 fF, so an output capacitance at or below it leaves no intrinsic part
@pytest.mark.parametrize("quantity, change, failing", [
    ("cin", {"rise": -0.001 * FF}, "cin_rise"),
    ("cin", {"rise": 0.001 * FF}, None),
    ("cin", {"fall": -0.001 * FF}, "cin_fall"),
    ("cout", {("rise", "l"): 1.849 * FF}, "co_rise"),
    ("cout", {("rise", "l"): 1.851 * FF}, None),
    ("cout", {("fall", "h"): 1.849 * FF}, "co_fall"),
    ("cout", {("fall", "h"): 1.851 * FF}, None),
])
def test_non_positive_capacitance_fails(quantity, change, failing):
    case = {key: dict(value) for key, value in CASE.items()}
    case[quantity].update(change)
    if failing is None:
        caps.capacitances(hand_charges(**case), VDD)
    else:
        with pytest.raises(CapsError, match=f"capacitance {failing} = .* is not positive"):
            caps.capacitances(hand_charges(**case), VDD)


# caps tables
def test_load(cases, tmp_path):
    place(cases, tmp_path, "good.csv")
    loaded = caps.load("tt", "sg13g2_inv_2", tmp_path)
    assert loaded["cin_rise"] == pytest.approx(6.5 * FF, rel=1e-12)
    assert loaded["cin_fall"] == pytest.approx(7.5 * FF, rel=1e-12)
    assert loaded["co_rise"] == pytest.approx(0.75 * FF, rel=1e-12)
    assert loaded["co_fall"] == pytest.approx(0.625 * FF, rel=1e-12)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(CapsError, match=re.escape(str(tmp_path / "cap" / "tt" / "sg13g2_inv_2.csv"))):
        caps.load("tt", "sg13g2_inv_2", tmp_path)


@pytest.mark.parametrize("name, problem", [("garbled.csv", ":3: garbled row"), ("no_co_rise.csv", ": no co_rise")])
def test_load_garbled_file_fails(cases, tmp_path, name, problem):
    path = place(cases, tmp_path, name)
    with pytest.raises(CapsError, match=re.escape(str(path) + problem)):
        caps.load("tt", "sg13g2_inv_2", tmp_path)


# one real run at tt, shared by the tests below
@pytest.fixture(scope="module")
def tt_build(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("caps_tt")
    print(f"caps stage at tt into {build}")
    caps.caps_corner(kit, "tt", ("sg13g2_inv_2",), build=build)
    return build


def test_inverter_input_capacitance_against_process_figures(kit, tt_build):
    measured = caps.load("tt", "sg13g2_inv_2", tt_build)
    for name in ("cin", "cgd", "co_rise", "co_fall"):
        assert measured[name] > 0, name
    assert measured["cgd"] < measured["cin"]

    # sum the hand value of every gate on the input pin
    hand = 0.0
    for device in kit.subckt("sg13g2_inv_2").devices:
        if device.gate == "A":
            gate = GATE[device.kind]
            hand += device.w * (EPS_OX / gate["t_ox"] * gate["l_eff"] + 2 * gate["c_miller"])
    ratio = measured["cin"] / hand
    print(f"inv_2 input capacitance {measured['cin'] / FF:.3f} fF, hand {hand / FF:.3f} fF, ratio {ratio:.3f}")

    # The channel charge forms only above threshold, so over the swing the gate sees less than the
    # whole oxide capacitance and the ratio sits below 1. A factor of 2 either way falls outside.
    assert hand == pytest.approx(8.47 * FF, rel=0.01)
    assert 0.6 < ratio < 1.1


def test_plane_against_swing_at_tt(tt_build):
    plane = caps.load_plane("tt", "sg13g2_inv_2", tt_build)
    swing = caps.load("tt", "sg13g2_inv_2", tt_build)
    print(f"plane at tt: {plane.coo.axis_1.size} by {plane.coo.axis_2.size} points")

    # integrate C_OO over the output swing at each input rail
    for vin, quantities in ((0.0, ("cout_rise_in_low", "cout_fall_in_low")),
                            (plane.vdd, ("cout_rise_in_high", "cout_fall_in_high"))):
        vout = np.linspace(0.0, plane.vdd, 2401)
        integral = np.trapezoid(plane.coo(vin, vout), vout) / plane.vdd
        for quantity in quantities:
            print(f"  V_IN {vin:g} V: C_OO over the swing {integral / FF:.4f} fF, "
                  f"{quantity} {swing[quantity] / FF:.4f} fF")
            assert integral == pytest.approx(swing[quantity], rel=SWING_LIMIT_PCT / 100)

    # the stage's own comparison, and the same with the plane doubled or its sign swapped
    rows = caps.swing_checks(plane, swing, plane.vdd)
    for row in rows:
        print("  " + ", ".join(f"{value:.4f}" if isinstance(value, float) else value for value in row))
    caps.check_swing(rows)
    written = (tt_build / "report" / "caps_check_tt_sg13g2_inv_2.csv").read_text().splitlines()
    assert written[0] == "quantity,from_plane_ff,from_swing_ff,difference_pct" and len(written) == 7
    for factor in (2.0, 0.5, -1.0):
        scaled = StagePlane(plane.vdd, *(Plane(table.axis_1, table.axis_2, factor * table.values)
                                         for table in (plane.coo, plane.coi, plane.cio, plane.cii)))
        with pytest.raises(CapsError, match="cout_rise_in_low is"):
            caps.check_swing(caps.swing_checks(scaled, swing, plane.vdd))


def test_current_sign_at_tt(tt_build):
    current = caps.load_current("tt", "sg13g2_inv_2", tt_build)
    print(f"current at tt: {current.axis_1.size} by {current.axis_2.size} points, "
          f"{current(0.0, -0.3) * 1e3:.3f} mA at (0, -0.3) V, {current(1.2, 1.5) * 1e3:.3f} mA at (1.2, 1.5) V")
    assert np.allclose(np.diff(current.axis_1), 0.005) and np.allclose(np.diff(current.axis_2), 0.005)

    # the pMOS charges an output below ground, the nMOS discharges one above the supply
    assert 0.3e-3 < current(0.0, -0.3) < 1e-3
    assert -1e-3 < current(1.2, 1.5) < -0.3e-3


# hand-made planes against hand-made swing values
def hand_plane(vdd, coo, cio, coi=-2.0 * FF, cii=4.7 * FF):
    """A plane whose rows at V_IN = 0 and VDD average coo[level] and cio[level] over the output swing.

    Beyond the rails the entries are far off, so an integral that strays past them is caught.
    """
    vin = [0.0, 0.5 * vdd, vdd]
    vout = [-0.3, 0.0, 0.5 * vdd, vdd, vdd + 0.3]
    tilt = [30 * FF, -0.1 * FF, 0.0, 0.1 * FF, 30 * FF]

    def table(row_low, row_high):
        rows = [[row_low + t for t in tilt], [0.0] * 5, [row_high + t for t in tilt]]
        return Plane(vin, vout, rows)
    return StagePlane(vdd, table(coo["low"], coo["high"]), table(coi, coi),
                      table(cio["low"], cio["high"]), table(cii, cii))


def hand_swing(coo, cgd):
    return {"cout_rise_in_low": coo["low"], "cout_fall_in_low": coo["low"],
            "cout_rise_in_high": coo["high"], "cout_fall_in_high": coo["high"],
            "cgd_in_low": cgd["low"], "cgd_in_high": cgd["high"]}


@pytest.mark.parametrize("coo, cgd", [
    ({"low": 2.6 * FF, "high": 2.4 * FF}, {"low": 1.9 * FF, "high": 1.7 * FF}),
    ({"low": 2.4 * FF, "high": 2.6 * FF}, {"low": 1.7 * FF, "high": 1.9 * FF}),
], ids=["low_larger", "high_larger"])
def test_swing_checks_on_hand_planes(coo, cgd):
    vdd = 1.2
    swing = hand_swing(coo, cgd)
    cio = {level: -value for level, value in cgd.items()}
    swapped = {"low": "high", "high": "low"}
    planes = {
        "equal": hand_plane(vdd, coo, cio),
        "doubled": hand_plane(vdd, {k: 2 * v for k, v in coo.items()}, {k: 2 * v for k, v in cio.items()}),
        "sign swapped": hand_plane(vdd, {k: -v for k, v in coo.items()}, cgd),
        "levels swapped": hand_plane(vdd, {k: coo[swapped[k]] for k in coo}, {k: cio[swapped[k]] for k in cio}),
    }
    for name, plane in planes.items():
        rows = caps.swing_checks(plane, swing, vdd)
        print(f"{name}: " + ", ".join(f"{row[0]} {row[3]:+.1f} %" for row in rows))
        if name == "equal":
            assert all(abs(row[3]) < 1e-9 for row in rows)
            caps.check_swing(rows)
        else:
            with pytest.raises(CapsError, match=r"^(cout|cgd)_\w+ is .* against a limit of 2 %$"):
                caps.check_swing(rows)
            assert all(abs(row[3]) > 2 * SWING_LIMIT_PCT for row in rows)


@pytest.mark.parametrize("difference, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_swing_limit_just_inside_and_just_past(difference, passes):
    coo, cgd = {"low": 2.6 * FF, "high": 2.4 * FF}, {"low": 1.9 * FF, "high": 1.7 * FF}
    plane = hand_plane(VDD, {"low": coo["low"] * (1 + difference / 100), "high": coo["high"]},
                       {level: -value for level, value in cgd.items()})
    rows = caps.swing_checks(plane, hand_swing(coo, cgd), VDD)
    print(f"swing check: C_OO at V_IN = 0 off by {difference:+.2f} %: "
          + ", ".join(f"{row[0]} {row[3]:+.4f} %" for row in rows))
    assert rows[0][0] == "cout_rise_in_low" and rows[0][3] == pytest.approx(difference, abs=1e-9)
    assert all(abs(row[3]) < 1e-9 for row in rows[2:])
    if passes:
        caps.check_swing(rows)
    else:
        with pytest.raises(CapsError, match=rf"^cout_rise_in_low is .* {re.escape(f'{difference:+.2f}')} % against "
                                            rf"a limit of 2 %$"):
            caps.check_swing(rows)


# the stage's own check, with the ngspice runs replaced by hand values
def test_stage_fails_on_a_doubled_plane(monkeypatch, tmp_path, capsys):
    case = {key: dict(value) for key, value in CASE.items()}
    case["cout"].update({("fall", "l"): 2.6 * FF, ("rise", "h"): 3.1 * FF})
    swing = caps.capacitances(hand_charges(**case), VDD)
    coo = {"low": 2.6 * FF, "high": 3.1 * FF}
    cio = {"low": -swing["cgd_in_low"], "high": -swing["cgd_in_high"]}
    current = Plane([0.0, VDD], [-0.3, VDD + 0.3], np.zeros((2, 2)))
    monkeypatch.setattr(caps, "charges", lambda kit, corner, cell, run_dir: hand_charges(**case))
    plane_file = caps.plane_path(tmp_path, "tt", "sg13g2_inv_2")

    print("stage with a plane equal to the swing values")
    equal = hand_plane(VDD, coo, cio)
    monkeypatch.setattr(caps, "measure_plane", lambda kit, corner, cell, run_dir, with_current: (equal, current, 0.0))
    assert caps.main(["--corner", "tt", "--build", str(tmp_path)]) == 0
    assert plane_file.exists() and caps.current_path(tmp_path, "tt", "sg13g2_inv_2").exists()

    print("stage with the plane doubled")
    doubled = hand_plane(VDD, {k: 2 * v for k, v in coo.items()}, {k: 2 * v for k, v in cio.items()})
    monkeypatch.setattr(caps, "measure_plane", lambda kit, corner, cell, run_dir, with_current: (doubled, current, 0.0))
    capsys.readouterr()
    assert caps.main(["--corner", "tt", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert re.fullmatch(r"caps: tt sg13g2_inv_2: cout_rise_in_low is 5\.2 fF from the plane .* \+100\.00 % "
                        r"against a limit of 2 %\n", error)
    assert not plane_file.exists()


# plane and current files
def place_plane(cases, tmp_path, name):
    path = tmp_path / "cap" / "tt" / "sg13g2_inv_2.plane.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cases / "caps" / name, path)
    return path


def test_load_plane(cases, tmp_path):
    place_plane(cases, tmp_path, "plane_good.csv")
    print("plane file: 3 by 4 points over the full range, supply from the kit")
    plane = caps.load_plane("tt", "sg13g2_inv_2", tmp_path)
    assert plane.vdd == 1.2
    assert list(plane.coo.axis_1) == [0.0, 0.6, 1.2] and list(plane.coo.axis_2) == [-0.3, 0.45, 1.2, 1.5]
    assert plane.coo(0.6, 0.45) == pytest.approx(2.495 * FF, rel=1e-12)
    assert plane.coi(1.2, 1.5) == pytest.approx(-2.16 * FF, rel=1e-12)
    assert plane.cio(0.0, 1.2) == pytest.approx(-1.82 * FF, rel=1e-12)
    assert plane.cii(0.6, -0.3) == pytest.approx(4.82 * FF, rel=1e-12)


# Hand values of the plane in plane_corners.csv, whose corners all differ, in fF. The first point lies
# in the last interval of both axes, 0.2 of the way along V_IN (0.6 to 1.2 V) and 0.85 along V_O
# (1.2 to 1.5 V), so C_OO is 0.8 * 0.15 * 2.66 + 0.2 * 0.15 * 2.83 + 0.8 * 0.85 * 2.73 + 0.2 * 0.85 * 2.97.
# The second lies off the grid inside the plane, 0.25 along V_IN (0 to 0.6 V) and 0.4 along V_O
# (0.45 to 1.2 V).
CORNER_POINTS = {(0.72, 1.455): {"coo": 2.7654, "coi": -1.7867, "cio": -2.039, "cii": 4.655},
                 (0.15, 0.75): {"coo": 2.5325, "coi": -1.9955, "cio": -1.7875, "cii": 4.6615}}


@pytest.mark.parametrize("point", list(CORNER_POINTS), ids=["last interval", "inside"])
def test_plane_interpolation_off_the_grid(cases, tmp_path, point):
    place_plane(cases, tmp_path, "plane_corners.csv")
    plane = caps.load_plane("tt", "sg13g2_inv_2", tmp_path)
    vin, vout = point
    other = next(p for p in CORNER_POINTS if p != point)
    for name, hand in CORNER_POINTS[point].items():
        table = getattr(plane, name)
        scalar = table(vin, vout)
        array = table(np.array([vin, other[0]]), np.array([vout, other[1]]))
        along = table(vin, np.array([vout, other[1]]))
        print(f"plane {name} at ({vin}, {vout}) V: scalar {scalar / FF:.6f} fF, array {array[0] / FF:.6f} fF, "
              f"hand {hand} fF")
        assert scalar == pytest.approx(hand * FF, rel=1e-12)
        assert array[0] == pytest.approx(hand * FF, rel=1e-12)
        assert array[1] == pytest.approx(CORNER_POINTS[other][name] * FF, rel=1e-12)
        assert along[0] == pytest.approx(hand * FF, rel=1e-12)


@pytest.mark.parametrize("name, problem", [
    ("plane_to_vdd.csv", ": V_IN runs 0 to 1.2 V and V_O -0.3 to 1.2 V, the stage needs"),
    ("plane_from_zero.csv", ": V_IN runs 0 to 1.2 V and V_O 0 to 1.5 V, the stage needs"),
    ("plane_garbled.csv", ":7: garbled row"),
    ("plane_no_cio.csv", ": no column cio_ff"),
    ("plane_hole.csv", ": 11 points do not fill the 3 by 4 grid"),
])
def test_load_plane_bad_file_fails(cases, tmp_path, name, problem):
    path = place_plane(cases, tmp_path, name)
    print(f"plane file {name}: expect {problem!r}")
    with pytest.raises(CapsError, match=re.escape(str(path) + problem)) as failure:
        caps.load_plane("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)
    assert "\n" not in str(failure.value)


def test_load_plane_missing_file_fails(tmp_path):
    print("plane file missing")
    with pytest.raises(CapsError, match=re.escape(str(tmp_path / "cap" / "tt" / "sg13g2_inv_2.plane.csv"))):
        caps.load_plane("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)


def write_current(tmp_path, vin, vout, **arrays):
    path = tmp_path / "cap" / "tt" / "sg13g2_inv_2.current.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    values = np.outer(np.asarray(vin) - 0.6, np.ones(len(vout))) * 1e-3
    np.savez(path, **({"vin_v": vin, "vout_v": vout, "current_a": values} | arrays))
    return path


def test_load_current(tmp_path):
    print("current file: full range")
    write_current(tmp_path, [0.0, 0.6, 1.2], [-0.3, 0.6, 1.5])
    current = caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)
    assert current(0.3, 0.0) == pytest.approx(-0.3e-3)


@pytest.mark.parametrize("vin, vout, arrays, problem", [
    ([0.0, 0.6, 1.2], [-0.3, 0.6, 1.2], {}, "V_O -0.3 to 1.2 V, the stage needs"),
    ([0.0, 0.6, 1.2], [0.0, 0.6, 1.5], {}, "V_O 0 to 1.5 V, the stage needs"),
    ([0.0, 0.6], [-0.3, 0.6, 1.5], {}, "V_IN runs 0 to 0.6 V"),
    ([0.0, 0.6, 1.2], [-0.3, 0.6, 1.5], {"current_a": np.zeros((3, 2))}, "values are (3, 2)"),
])
def test_load_current_bad_file_fails(tmp_path, vin, vout, arrays, problem):
    print(f"current file: expect {problem!r}")
    path = write_current(tmp_path, vin, vout, **arrays)
    with pytest.raises(CapsError, match=re.escape(str(path)) + ".*" + re.escape(problem)):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)


def test_load_current_unreadable_fails(tmp_path):
    print("current file: missing, then not an archive, then without the current")
    path = tmp_path / "cap" / "tt" / "sg13g2_inv_2.current.npz"
    with pytest.raises(CapsError, match=re.escape(f"current file {path} not found")):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)
    path.parent.mkdir(parents=True)
    path.write_text("vin_v,vout_v,current_a\n0,0,0\n")
    with pytest.raises(CapsError, match=re.escape(f"{path}: not readable")):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)
    np.savez(path, vin_v=[0.0, 1.2], vout_v=[-0.3, 1.5])
    with pytest.raises(CapsError, match=re.escape(f"{path}: no array") + ".*current_a"):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)


# row and current tables of a plane session
def test_read_rows(cases):
    path = cases / "caps" / "rows_good.dat"
    print(f"row table {path.name}: one copy at two output levels and {caps.STACK_FREQUENCIES} Hz")
    currents = caps._read_rows(path, "cap_plane.sp", 6, 1, caps.STACK_FREQUENCIES)
    assert currents.shape == (6, 2)
    assert currents[4, 0] == pytest.approx(-3.955380425369676e-05 - 5.295034333454731e-04j, rel=1e-15)
    assert currents[2, 1] == pytest.approx(3.112999569343431e-12 - 2.859508203140182e-11j, rel=1e-15)


@pytest.mark.parametrize("name, problem", [
    ("rows_truncated.dat", ": 6 lines, expected 6 of 6 columns"),
    ("rows_short.dat", ": 5 lines, expected 6 of 6 columns"),
    ("rows_garbled.dat", ": non-numeric entry"),
    ("rows_not_finite.dat", ": an entry is not finite"),
    ("rows_good.dat", ": lines are not at 1e+06, 1.5e+06, 2e+06 Hz in turn"),
])
def test_read_rows_bad_table_fails(cases, name, problem):
    path = cases / "caps" / name
    expected = caps.FREQUENCIES if name == "rows_good.dat" else caps.STACK_FREQUENCIES
    print(f"row table {name} read at {expected} Hz: expect {problem!r}")
    with pytest.raises(CapsError, match="^" + re.escape(str(path) + problem)):
        caps._read_rows(path, "cap_plane.sp", 6, 1, expected)


def test_read_rows_missing_table_fails(tmp_path):
    path = tmp_path / "cap_plane.rows.dat"
    print(f"row table {path.name} missing")
    with pytest.raises(CapsError, match=re.escape(f"cap_plane.sp: row table {path} not written")):
        caps._read_rows(path, "cap_plane.sp", 6, 1)


# A supply of 20 mV keeps the current sweep to five input levels over two copies
SMALL = SimpleNamespace(vdd=0.02)


def write_sweep(run_dir, copies=2):
    """A current table laid out as the plane deck writes it, with 1 mS between input and output."""
    _, starts, span, levels = caps.sweep_layout(SMALL.vdd, copies)
    low, high = caps.output_range(SMALL.vdd)
    lines = []
    for step in range(span):
        for vout in caps.axis(low, high, caps.CURRENT_STEP):
            words = [vout, step * caps.CURRENT_STEP]
            for start in starts:
                words += [vout, 1e-3 * (levels[start + step] - vout)]
            lines.append(" ".join(repr(float(word)) for word in words))
    path = run_dir / "current.dat"
    path.write_text("\n".join(lines) + "\n")
    return path, f"RESULT points {len(lines)}\n"


def test_read_current(tmp_path):
    path, stdout = write_sweep(tmp_path)
    current = caps._read_current(tmp_path, stdout, SMALL, 2)
    print(f"current table: {current.axis_1.size} by {current.axis_2.size} points from {path}")
    assert list(current.axis_1) == pytest.approx([0.0, 0.005, 0.01, 0.015, 0.02])
    assert current(0.015, -0.3) == pytest.approx(0.315e-3, rel=1e-9)
    assert current(0.02, 0.32) == pytest.approx(-0.3e-3, rel=1e-9)


@pytest.mark.parametrize("damage, error, problem", [
    ("short", CapsError, ": current sweep has 372 rows, expected 375"),
    ("cut", spice.SpiceError, ":375: 3 columns, expected 6"),
    ("garbled", spice.SpiceError, ":200: non-numeric line"),
    ("not finite", CapsError, ": an entry is not finite"),
])
def test_read_current_bad_table_fails(tmp_path, damage, error, problem):
    path, stdout = write_sweep(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-3]
    elif damage == "cut":
        lines[-1] = " ".join(lines[-1].split()[:3])
    elif damage == "garbled":
        lines[199] = lines[199].replace("e-", "e_", 1)
    else:
        lines[199] = " ".join(lines[199].split()[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    print(f"current table {damage}: expect {problem!r}")
    with pytest.raises(error, match="^" + re.escape(str(path) + problem)):
        caps._read_current(tmp_path, stdout, SMALL, 2)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_load_current_truncated_or_garbled_archive_fails(tmp_path, damage):
    path = write_current(tmp_path, [0.0, 0.6, 1.2], [-0.3, 0.6, 1.5])
    data = bytearray(path.read_bytes())
    if damage == "truncated":
        data = data[:len(data) // 2]
    else:
        # the last value of the current, just ahead of the archive's directory
        end = data.find(b"PK\x01\x02")
        data[end - 8:end] = b"garbled!"
    path.write_bytes(bytes(data))
    print(f"current file {damage} to {len(data)} bytes")
    with pytest.raises(CapsError, match="^" + re.escape(f"{path}: not readable")):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, vdd=1.2)


# port currents over frequency
def fake_session(axis_in, axis_out, bend=None):
    """A stand-in for ngspice that writes a row table of port currents on a line over frequency.

    bend gives (copy, output level, port, excess): that port's current at the middle frequency is
    moved off the line by excess of its change between the lowest and highest frequency.
    """
    used = caps.FREQUENCIES
    copies, levels = np.meshgrid(np.arange(len(axis_in)), np.arange(len(axis_out)), indexing="ij")
    hand = {"coo": (2.5 + 0.1 * copies + 0.03 * levels) * FF, "coi": (-2.1 - 0.05 * copies + 0.02 * levels) * FF,
            "cio": (-1.8 + 0.04 * copies - 0.01 * levels) * FF, "cii": (4.7 + 0.2 * copies - 0.03 * levels) * FF}

    # Output port current: change with omega of C_OI - j C_OO, input port: C_II - j C_IO
    slopes = [hand["coi"] - 1j * hand["coo"], hand["cii"] - 1j * hand["cio"]]
    bases = [1e-5 * (1 + copies + levels), 1e-12 * (1 + copies)]

    def run(kit, text, run_dir, name):
        rows = []
        for level in range(len(axis_out)):
            for number, frequency in enumerate(used):
                words = []
                for copy in range(len(axis_in)):
                    for port in (0, 1):
                        value = bases[port][copy, level] + 2 * math.pi * frequency * slopes[port][copy, level]
                        if bend and number == 1 and bend[:3] == (copy, level, port):
                            change = 2 * math.pi * (used[-1] - used[0]) * abs(slopes[port][copy, level])
                            value += 1j * bend[3] * change
                        words += [frequency, value.real, value.imag]
                rows.append(" ".join(repr(float(word)) for word in words))
        (run_dir / (name.removesuffix(".sp") + ".rows.dat")).write_text("\n".join(rows) + "\n")
        return "".join(f"RESULT row {number} {float(level)!r}\n" for number, level in enumerate(axis_out))
    return run, hand


@pytest.mark.parametrize("port", [0, 1], ids=["output port", "input port"])
@pytest.mark.parametrize("excess, passes", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_port_currents_off_a_line_over_frequency_fail(kit, monkeypatch, tmp_path, port, excess, passes):
    state = caps.sole_state(kit, "sg13g2_inv_2")
    axis_in, axis_out = np.array([0.0, 0.6, 1.2]), np.array([-0.3, 0.6, 1.5])
    run, hand = fake_session(axis_in, axis_out, (2, 1, port, excess * caps.BEND_LIMIT))
    monkeypatch.setattr(caps.spice, "run", run)
    print(f"frequency line: port {port} of copy 2 at V_O = 0.6 V off by {excess:+g} of the limit")
    arguments = (kit, kit.corner("tt"), state, tmp_path, "cap_plane.sp", axis_in, axis_out, False)
    if passes:
        tables, _, _ = caps._run_plane(*arguments)
        for number, name in enumerate(caps.ENTRIES):
            assert tables[number] == pytest.approx(hand[name], rel=1e-9), name
    else:
        with pytest.raises(CapsError, match=re.escape(f"{tmp_path / 'cap_plane.sp'}: port currents depart from a "
                                                      f"line over frequency by 0.00101 of their change, more than "
                                                      f"0.001")):
            caps._run_plane(*arguments)


# splitting the coarse grid
# second value of a pair that changes by the given part of the larger magnitude
PAIRS = {"growing": lambda change: 1.0 / (1.0 - change), "shrinking": lambda change: 1.0 - change,
         "negative": lambda change: -1.0 / (1.0 - change)}


@pytest.mark.parametrize("direction", ["in", "out"])
@pytest.mark.parametrize("pair", sorted(PAIRS))
def test_split_rule(direction, pair):
    axis = [0.0, 0.05, 0.1]
    first = -1.0 if pair == "negative" else 1.0
    for change, split in ((0.0201, True), (0.0199, False)):
        second = PAIRS[pair](change)
        row = np.array([first, second, second])
        table = row[:, None] if direction == "in" else row[None, :]
        axis_in, axis_out = (axis, [0.0]) if direction == "in" else ([0.0], axis)
        new_in, new_out = caps.split_points(axis_in, axis_out, [np.ones_like(table), table])
        label = "V_IN" if direction == "in" else "V_O"
        print(f"split along {label}: {first:g} to {second:.5f} ({change:.2%}), "
              f"new V_IN {new_in.tolist()}, new V_O {new_out.tolist()}")
        assert list(new_in if direction == "in" else new_out) == ([0.025] if split else [])
        assert list(new_out if direction == "in" else new_in) == []


@pytest.mark.parametrize("direction", ["in", "out"])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_split_rule_in_the_last_interval(direction, order):
    axis = [0.0, 0.05, 0.1, 0.15]
    for change, split in ((0.0201, True), (0.0199, False)):
        low, high = 1.0 - change, 1.0
        row = np.array([low, low, low, high] if order == "rising" else [high, high, high, low])
        table = row[:, None] if direction == "in" else row[None, :]
        axis_in, axis_out = (axis, [0.0]) if direction == "in" else ([0.0], axis)
        new_in, new_out = caps.split_points(axis_in, axis_out, [table, np.ones_like(table)])
        print(f"split along V_{direction.upper()}: last interval {order} by {change:.2%}, "
              f"new V_IN {new_in.tolist()}, new V_O {new_out.tolist()}")
        assert list(new_in if direction == "in" else new_out) == ([0.125] if split else [])
        assert list(new_out if direction == "in" else new_in) == []


def test_axis_ends_on_the_range():
    for low, high, step, count in ((0.0, 1.2, 0.05, 25), (0.0, 1.08, 0.05, 23), (-0.3, 1.62, 0.05, 40),
                                   (-0.3, 1.5, 0.005, 361)):
        values = caps.axis(low, high, step)
        print(f"axis {low} to {high} in at most {step}: {values.size} values")
        assert values.size == count and values[0] == low and values[-1] == high
        assert np.diff(values).max() <= step + 1e-12


def test_plane_deck_keeps_negative_levels_apart(kit):
    corner = kit.corner("tt")
    text = caps.plane_deck(kit, corner, "sg13g2_inv_2", caps.axis(0.0, 1.2, 0.6), caps.axis(-0.3, 1.5, 0.6))
    line = next(line for line in text.splitlines() if line.startswith("compose out_axis"))
    print(line)
    assert line == "compose out_axis values (-0.3) 0.3 0.9 1.5"


# constants along the switching trajectory
def test_trajectory_constants_of_a_constant_plane():
    def constant(value):
        return Plane([0.0, 1.2], [-0.3, 1.5], np.full((2, 2), value))
    plane = StagePlane(1.2, constant(2.5 * FF), constant(-2.1 * FF), constant(-1.8 * FF), constant(4.7 * FF))
    for edge in ("rise", "fall"):
        cgd, co = caps.trajectory_constants(plane, edge)
        print(f"constant plane, {edge}: C_GD {cgd / FF:.6f} fF, C_O {co / FF:.6f} fF")
        assert cgd == pytest.approx(2.1 * FF, rel=1e-12)
        assert co == pytest.approx(0.4 * FF, rel=1e-12)


@pytest.mark.parametrize("along", ["vin", "vout"])
@pytest.mark.parametrize("at_zero, at_vdd", [(-2.0 * FF, -2.4 * FF), (-2.4 * FF, -2.0 * FF)])
def test_trajectory_constants_follow_the_edge(along, at_zero, at_vdd):
    """C_OI runs linearly from at_zero to at_vdd along one axis, C_OO is constant.

    A rising input spends half its path at V_O = VDD or V_IN = VDD, so it averages
    (at_zero + 3 at_vdd) / 4, and a falling one (3 at_zero + at_vdd) / 4.
    """
    vdd = 1.2
    vin, vout = [0.0, vdd], [-0.3, 0.0, vdd, vdd + 0.3]
    slope = (at_vdd - at_zero) / vdd
    if along == "vin":
        coi = [[at_zero + slope * a] * 4 for a in vin]
    else:
        coi = [[at_zero + slope * b for b in vout] for _ in vin]
    ones = np.ones((2, 4))
    plane = StagePlane(vdd, Plane(vin, vout, 2.5 * FF * ones), Plane(vin, vout, coi),
                       Plane(vin, vout, -1.8 * FF * ones), Plane(vin, vout, 4.7 * FF * ones))
    rise, fall = caps.trajectory_constants(plane, "rise"), caps.trajectory_constants(plane, "fall")
    print(f"C_OI along {along} from {at_zero / FF} to {at_vdd / FF} fF: rise C_GD {rise[0] / FF:.4f} fF, "
          f"fall C_GD {fall[0] / FF:.4f} fF")
    assert rise[0] == pytest.approx(-(at_zero + 3 * at_vdd) / 4, rel=1e-12)
    assert fall[0] == pytest.approx(-(3 * at_zero + at_vdd) / 4, rel=1e-12)
    assert rise[1] == pytest.approx(2.5 * FF - rise[0], rel=1e-12)
    assert fall[1] == pytest.approx(2.5 * FF - fall[0], rel=1e-12)
    assert (rise[0] > fall[0]) == (at_vdd < at_zero)


# stage states
KEYS = {
    "sg13g2_inv_2": ["Y.A"],
    "sg13g2_buf_8": ["net1.A", "X.net1"],
    "sg13g2_nand3_1": ["Y.A.B_C", "Y.B.A_C", "Y.C.A_B"],
    "sg13g2_nor2_2": ["Y.A.nB", "Y.B.nA"],
    "sg13g2_a21oi_1": ["Y.A1.A2_nB1", "Y.A2.A1_nB1", "Y.B1.nA1_nA2", "Y.B1.nA1_A2", "Y.B1.A1_nA2"],
    "sg13g2_mux2_1": ["Sb.S", "net6.A0.nA1_nS_Sb", "net6.A0.A1_nS_Sb", "net6.A1.nA0_S_nSb", "net6.A1.A0_S_nSb",
                      "net6.S.nA0_A1_nSb", "net6.S.nA0_A1_Sb", "net6.Sb.A0_nA1_S", "net6.Sb.A0_nA1_nS", "X.net6"],
}
CHECKED = {"Y.A", "net1.A", "X.net1", "Sb.S", "X.net6"}


@pytest.mark.parametrize("cell", list(KEYS))
def test_stage_keys_of_the_six_cells(kit, cell):
    states = caps.stage_states(kit, cell)
    for state in states:
        print(f"{cell} {state.key}: {state.output} moved by {state.moving}, static {state.levels}, "
              f"arcs {list(state.arcs)}, swing check {caps.checked(state)}")
    assert [state.key for state in caps.stage_keys(kit, cell)] == KEYS[cell]
    assert {state.key for state in states if caps.checked(state)} == CHECKED & set(KEYS[cell])

    # each key names its own state, and every static level is a rail
    for state in states:
        output, moving, *rest = state.key.split(".")
        assert (output, moving) == (state.output, state.moving)
        assert set(state.levels.values()) <= {0, 1}
        assert set(state.levels) | {state.moving} == set(state.stage.inputs)

    # mux2_1's net6 has a state for each edge of the S arcs, with the other select input at its
    # level after the edge
    if cell == "sg13g2_mux2_1":
        both = [state for state in states if state.key.startswith("net6.Sb.")]
        assert sorted(state.levels["S"] for state in both) == [0, 1]


def test_stage_state_levels(kit):
    nand = {state.key: state for state in caps.stage_keys(kit, "sg13g2_nand3_1")}
    assert nand["Y.A.B_C"].static == (("B", 1), ("C", 1))
    mux = {state.key: state for state in caps.stage_keys(kit, "sg13g2_mux2_1")}
    assert mux["net6.A0.nA1_nS_Sb"].levels == {"A1": 0, "S": 0, "Sb": 1}
    assert mux["X.net6"].arcs == tuple(arc.label for arc in states.arcs(kit, "sg13g2_mux2_1"))
    assert caps.sole_state(kit, "sg13g2_inv_2").key == "Y.A"
    assert caps.sole_state(kit, "sg13g2_buf_8") is None

    # a copy of a stage ties its static inputs to the rails
    line = mux["net6.A0.nA1_nS_Sb"].instance("3", "in3", "out3")
    print(line)
    assert line == "x3 out3 in3 vss vss vdd vdd vss sg13g2_mux2_1_net6"


def test_inverter_plane_by_the_stage_equals_the_cell(kit, tt_build, monkeypatch, tmp_path):
    """The stage's own subcircuit gives inv_2 the plane that the kit's cell gave."""
    state = caps.sole_state(kit, "sg13g2_inv_2")
    stage_deck = caps.plane_deck

    # build the deck as it was, with the kit's cell in place of the stage
    def cell_deck(*args, **kwargs):
        text = stage_deck(*args, **kwargs)
        assert state.stage.text() in text
        text = text.replace(state.stage.text(), ".include sg13g2_stdcell.spice\n")
        return text.replace(f" {state.stage.name}\n", " sg13g2_inv_2\n")

    monkeypatch.setattr(caps, "plane_deck", cell_deck)
    print("plane of inv_2 at tt with the cell instantiated")
    plane, current, seconds = caps.measure_plane(kit, kit.corner("tt"), "sg13g2_inv_2", tmp_path / "run")
    assert "sg13g2_inv_2_Y" not in (tmp_path / "run" / "cap_plane.sp").read_text()
    caps.write_plane(tmp_path / "cell.plane.csv", plane)

    # the same file and current, by key and by the cell's name
    for stage in (None, "Y.A"):
        written = caps.plane_path(tt_build, "tt", "sg13g2_inv_2", stage)
        print(f"compare {written.name}: {plane.coo.axis_1.size} by {plane.coo.axis_2.size} points, "
              f"ngspice {seconds:.2f} s")
        assert written.read_text() == (tmp_path / "cell.plane.csv").read_text()
        stored = caps.load_current("tt", "sg13g2_inv_2", tt_build, stage=stage)
        assert np.array_equal(stored.values, current.values)


# plane files by key
def test_load_plane_by_key(cases, tmp_path):
    path = tmp_path / "cap" / "tt" / "sg13g2_nand3_1.Y.A.B_C.plane.csv"
    path.parent.mkdir(parents=True)
    shutil.copyfile(cases / "caps" / "plane_good.csv", path)
    print(f"plane file {path.name}")
    plane = caps.load_plane("tt", "sg13g2_nand3_1", tmp_path, vdd=1.2, stage="Y.A.B_C")
    assert plane.coo(0.6, 0.45) == pytest.approx(2.495 * FF, rel=1e-12)

    # a key that was not written is named with the ones that were
    for stage in ("Y.B.A_C", "Y.A.nB_C"):
        with pytest.raises(CapsError) as failure:
            caps.load_plane("tt", "sg13g2_nand3_1", tmp_path, vdd=1.2, stage=stage)
        print(failure.value)
        missing = tmp_path / "cap" / "tt" / f"sg13g2_nand3_1.{stage}.plane.csv"
        assert str(failure.value).startswith(f"plane file {missing} not found, no key {stage} for sg13g2_nand3_1 "
                                             f"(present: Y.A.B_C); run python -m plumbdelay caps")
    with pytest.raises(CapsError, match=re.escape(f"current file {tmp_path / 'cap' / 'tt'}/sg13g2_nand3_1.Y.A.B_C"
                                                  f".current.npz not found, no key Y.A.B_C")):
        caps.load_current("tt", "sg13g2_nand3_1", tmp_path, vdd=1.2, stage="Y.A.B_C")

    # without a key only a cell of one stage and one input has a file
    with pytest.raises(CapsError, match=re.escape(str(tmp_path / "cap" / "tt" / "sg13g2_nand3_1.plane.csv"))):
        caps.load_plane("tt", "sg13g2_nand3_1", tmp_path, vdd=1.2)


# buf_8 at tt, both stages
@pytest.fixture(scope="module")
def buffer_build(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("caps_buf")
    print(f"caps stage of sg13g2_buf_8 at tt into {build}")
    caps.caps_corner(kit, "tt", ("sg13g2_buf_8",), build=build)
    return build


def test_buffer_stage_files(buffer_build):
    folder = buffer_build / "cap" / "tt"
    names = sorted(path.name for path in folder.iterdir())
    print(names)
    assert names == ["sg13g2_buf_8.X.net1.current.npz", "sg13g2_buf_8.X.net1.plane.csv", "sg13g2_buf_8.csv",
                     "sg13g2_buf_8.net1.A.current.npz", "sg13g2_buf_8.net1.A.plane.csv"]
    for key in ("net1.A", "X.net1"):
        rows = (buffer_build / "report" / f"caps_check_tt_sg13g2_buf_8.{key}.csv").read_text().splitlines()
        print(f"{key}: " + "; ".join(rows[1:]))
        assert len(rows) == 7
        assert all(abs(float(row.split(",")[3])) <= SWING_LIMIT_PCT for row in rows[1:])


def test_buffer_output_stage_gate_capacitance_against_process_figures(kit, buffer_build):
    """C_II of the output stage at the two static points against the gate widths.

    With net1 low and X high the pMOS is inverted and the nMOS is off, and the other way round.
    The inverted device holds its whole gate (oxide over the effective length and both overlaps),
    the off device its overlaps only.
    """
    plane = caps.load_plane("tt", "sg13g2_buf_8", buffer_build, stage="X.net1")
    devices = {d.kind: d for d in kit.subckt("sg13g2_buf_8").stages()[1].devices}
    assert devices["nmos"].w == pytest.approx(5.92e-6) and devices["pmos"].w == pytest.approx(8.96e-6)

    def whole(kind):
        gate = GATE[kind]
        return devices[kind].w * (EPS_OX / gate["t_ox"] * gate["l_eff"] + 2 * gate["c_miller"])

    def overlaps(kind):
        return devices[kind].w * 2 * GATE[kind]["c_miller"]

    total = whole("nmos") + whole("pmos")
    print(f"buf_8 output stage: hand gate capacitance of both devices {total / FF:.2f} fF")
    for vin, vout, on, off in ((0.0, plane.vdd, "pmos", "nmos"), (plane.vdd, 0.0, "nmos", "pmos")):
        measured = plane.cii(vin, vout)
        hand = whole(on) + overlaps(off)
        ratio = measured / hand
        print(f"  net1 {vin:g} V, X {vout:g} V: C_II {measured / FF:.2f} fF, hand {hand / FF:.2f} fF "
              f"({on} inverted), ratio {ratio:.3f}, {measured / total:.3f} of both whole gates")

        # As for inv_2's pin, the inverted channel sees less than the whole oxide capacitance and the
        # ratio sits below 1. A factor of 2 either way falls outside.
        assert 0.65 < ratio < 1.15


def test_stage_without_the_current_removes_an_older_current(monkeypatch, tmp_path):
    print("caps: a run without the DC current plane leaves no older current file behind")
    case = {key: dict(value) for key, value in CASE.items()}
    case["cout"].update({("fall", "l"): 2.6 * FF, ("rise", "h"): 3.1 * FF})
    swing = caps.capacitances(hand_charges(**case), VDD)
    plane = hand_plane(VDD, {"low": 2.6 * FF, "high": 3.1 * FF},
                       {"low": -swing["cgd_in_low"], "high": -swing["cgd_in_high"]})
    current = Plane([0.0, VDD], [-0.3, VDD + 0.3], np.zeros((2, 2)))
    monkeypatch.setattr(caps, "charges", lambda kit, corner, cell, run_dir: hand_charges(**case))
    monkeypatch.setattr(caps, "measure_plane", lambda kit, corner, cell, run_dir, with_current: (
        plane, current if with_current else None, 0.0))
    assert caps.main(["--corner", "tt", "--build", str(tmp_path)]) == 0
    assert caps.current_path(tmp_path, "tt", "sg13g2_inv_2").exists()
    assert caps.main(["--corner", "tt", "--build", str(tmp_path), "--no-current"]) == 0
    assert caps.plane_path(tmp_path, "tt", "sg13g2_inv_2").exists()
    assert not caps.current_path(tmp_path, "tt", "sg13g2_inv_2").exists()
    with pytest.raises(CapsError, match="not found"):
        caps.load_current("tt", "sg13g2_inv_2", tmp_path, VDD)


# planes against reference planes
COMPARE_IN, COMPARE_OUT = [0.0, 0.6, 1.2], [-0.3, 0.45, 1.2, 1.5]


def made_plane(changes=()):
    """A small plane whose entries all differ, in fF, with (entry, i, j, value) put in place.

    C_OI runs from -2.4 fF down to near zero at (1.2, 1.5) V, so that its floor is 0.12 fF.
    """
    i, j = np.meshgrid(np.arange(3), np.arange(4), indexing="ij")
    values = {"coo": 2.5 + 0.1 * i + 0.03 * j, "coi": -2.4 + 0.35 * i + 0.291 * j,
              "cio": -1.8 + 0.04 * i - 0.01 * j, "cii": 4.7 + 0.2 * i - 0.03 * j}
    values["coi"][2, 3] = -0.096
    values["coi"][2, 2] = -0.15
    for entry, row, column, value in changes:
        values[entry][row, column] = value
    tables = [Plane(COMPARE_IN, COMPARE_OUT, values[name] * FF) for name in caps.ENTRIES]
    return StagePlane(VDD, *tables)


def write_folder(folder, planes):
    folder.mkdir(parents=True, exist_ok=True)
    for stem, plane in planes.items():
        caps.write_plane(folder / f"{stem}.plane.csv", plane)
    return folder


def compared(tmp_path, changes, stems=("sg13g2_nand3_1.Y.A.B_C", "sg13g2_inv_2")):
    reference = write_folder(tmp_path / "reference" / "tt", {stem: made_plane() for stem in stems})
    new = write_folder(tmp_path / "build" / "cap" / "tt",
                       {stem: made_plane(changes if number == 0 else ()) for number, stem in enumerate(stems)})
    return caps.compare_planes(reference, new, VDD)


def test_made_plane_entries_all_differ():
    plane = made_plane()
    values = np.concatenate([getattr(plane, name).values.ravel() for name in caps.ENTRIES])
    print(f"made plane: {values.size} entries, {np.unique(values).size} distinct")
    assert np.unique(values).size == values.size


@pytest.mark.parametrize("share, passes", [(0.00499, True), (0.00501, False), (-0.00499, True), (-0.00501, False)])
def test_compare_limit_just_inside_and_just_past(tmp_path, share, passes):
    was = 2.5 + 0.1 + 0.03
    rows = compared(tmp_path, [("coo", 1, 1, was * (1 + share))])
    stem, entry, vin, vout, _, _, change = max(rows, key=lambda row: abs(row[-1]))
    print(f"C_OO at (0.6, 0.45) V changed by {share:+.3%}: largest change {entry} at ({vin}, {vout}) V, {change:+.5%}")
    assert (stem, entry, vin, vout) == ("sg13g2_nand3_1.Y.A.B_C", "coo", 0.6, 0.45)
    assert change == pytest.approx(share, abs=2e-6)
    if passes:
        caps.check_compare(rows)
    else:
        with pytest.raises(CapsError, match=r"^sg13g2_nand3_1\.Y\.A\.B_C coo at \(0\.6, 0\.45\) V is .* "
                                            rf"{re.escape(f'{100 * share:+.3f}')} %, more than 0\.5 %$"):
            caps.check_compare(rows)


# The floor of C_OI is 5 % of 2.4 fF, 0.12 fF. The entry at (1.2, 1.5) V lies below it and is judged
# against 0.12 fF, the one at (1.2, 1.2) V lies above it and is judged against itself.
@pytest.mark.parametrize("column, was, shift, passes", [
    (3, -0.096, 0.12 * 0.0045, True), (3, -0.096, 0.12 * 0.0055, False),
    (2, -0.15, 0.15 * 0.0045, True), (2, -0.15, 0.15 * 0.0055, False),
])
def test_compare_near_zero_entry_against_the_floor(tmp_path, column, was, shift, passes):
    rows = compared(tmp_path, [("coi", 2, column, was + shift)])
    stem, entry, vin, vout, _, _, change = max(rows, key=lambda row: abs(row[-1]))
    scale = max(abs(was), caps.FLOOR_SHARE * 2.4)
    print(f"C_OI {was} fF at (1.2, {COMPARE_OUT[column]}) V moved by {shift:.6f} fF: judged against {scale:.3f} fF, "
          f"change {change:+.4%}, relative to the entry {shift / abs(was):+.4%}")
    assert (entry, vin, vout) == ("coi", 1.2, COMPARE_OUT[column])
    assert change == pytest.approx(shift / scale, rel=1e-3)
    if passes:
        caps.check_compare(rows)
    else:
        with pytest.raises(CapsError, match=r"coi at \(1\.2, 1\.[25]\) V .* more than 0\.5 %$"):
            caps.check_compare(rows)


def test_compare_below_the_floor_passes_where_the_entry_alone_would_not(tmp_path):
    rows = compared(tmp_path, [("coi", 2, 3, -0.096 + 0.12 * 0.0045)])
    print(f"C_OI near zero moved by {0.12 * 0.0045 / 0.096:.3%} of itself, {max(abs(r[-1]) for r in rows):.3%} "
          f"against the floor")
    assert 0.12 * 0.0045 / 0.096 > caps.COMPARE_LIMIT
    caps.check_compare(rows)


def test_compare_names_every_failing_state(tmp_path):
    stems = ("sg13g2_nand3_1.Y.A.B_C", "sg13g2_nor2_2.Y.A.nB")
    reference = write_folder(tmp_path / "reference", {stem: made_plane() for stem in stems})
    new = write_folder(tmp_path / "new", {stems[0]: made_plane([("cii", 0, 0, 4.7 * 1.01)]),
                                          stems[1]: made_plane([("cio", 2, 1, (-1.8 + 0.08 - 0.01) * 0.98)])})
    with pytest.raises(CapsError) as failure:
        caps.check_compare(caps.compare_planes(reference, new, VDD))
    print(failure.value)
    assert str(failure.value) == ("sg13g2_nand3_1.Y.A.B_C cii at (0, -0.3) V is 4.747 fF against 4.7 fF, +1.000 %; "
                                  "sg13g2_nor2_2.Y.A.nB cio at (1.2, 0.45) V is -1.6954 fF against -1.73 fF, "
                                  "+2.000 %, more than 0.5 %")


@pytest.mark.parametrize("side", ["reference", "new"])
def test_compare_state_in_one_folder_only_fails(tmp_path, side):
    reference = write_folder(tmp_path / "reference", {"sg13g2_inv_2": made_plane()})
    new = write_folder(tmp_path / "new", {"sg13g2_inv_2": made_plane()})
    extra = reference if side == "reference" else new
    caps.write_plane(extra / "sg13g2_nor2_2.Y.B.nA.plane.csv", made_plane())
    other = new if side == "reference" else reference
    print(f"state sg13g2_nor2_2.Y.B.nA only in the {side} folder")
    with pytest.raises(CapsError, match=re.escape(f"sg13g2_nor2_2.Y.B.nA.plane.csv in {extra} but not in {other}")):
        caps.compare_planes(reference, new, VDD)


def test_compare_missing_folder_or_file_fails(tmp_path):
    reference = write_folder(tmp_path / "reference", {"sg13g2_inv_2": made_plane()})
    print("new folder missing, then the reference folder empty")
    with pytest.raises(CapsError, match=re.escape(f"sg13g2_inv_2.plane.csv in {reference} but not in "
                                                  f"{tmp_path / 'new'}")):
        caps.compare_planes(reference, tmp_path / "new", VDD)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(CapsError, match=re.escape(f"no plane file in the reference folder {empty}")):
        caps.compare_planes(empty, reference, VDD)


@pytest.mark.parametrize("side", ["reference", "new"])
def test_compare_garbled_file_fails(tmp_path, side):
    reference = write_folder(tmp_path / "reference", {"sg13g2_inv_2": made_plane()})
    new = write_folder(tmp_path / "new", {"sg13g2_inv_2": made_plane()})
    path = (reference if side == "reference" else new) / "sg13g2_inv_2.plane.csv"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    print(f"{side} plane garbled on line 5: {lines[4]}")
    with pytest.raises(CapsError, match=re.escape(f"{path}:5: garbled row")):
        caps.compare_planes(reference, new, VDD)


def test_compare_moved_point_fails(tmp_path):
    reference = write_folder(tmp_path / "reference", {"sg13g2_inv_2": made_plane()})
    moved = StagePlane(VDD, *(Plane(COMPARE_IN, [-0.3, 0.5, 1.2, 1.5], table.values)
                              for table in (made_plane().coo, made_plane().coi, made_plane().cio, made_plane().cii)))
    new = write_folder(tmp_path / "new", {"sg13g2_inv_2": moved})
    print("V_O point 0.45 V moved to 0.5 V")
    with pytest.raises(CapsError, match=re.escape("sg13g2_inv_2: the V_O axis differs from the reference, points at "
                                                  "[0.45] V lost and at [0.5] V added")):
        caps.compare_planes(reference, new, VDD)


def test_compare_command(tmp_path, capsys):
    reference = write_folder(tmp_path / "reference" / "tt", {"sg13g2_inv_2": made_plane()})
    build = tmp_path / "build"
    write_folder(build / "cap" / "tt", {"sg13g2_inv_2": made_plane()})
    arguments = ["--compare", str(reference.parent), "--corner", "tt", "--build", str(build)]
    print("compare command on equal planes, then with C_OO off by 0.6 %")
    assert caps.main(arguments) == 0
    assert "compare tt: 1 planes, largest change +0.0000 %" in capsys.readouterr().out
    write_folder(build / "cap" / "tt", {"sg13g2_inv_2": made_plane([("coo", 2, 0, 2.7 * 1.006)])})
    assert caps.main(arguments) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error == ("caps: sg13g2_inv_2 coo at (1.2, -0.3) V is 2.7162 fF against 2.7 fF, +0.600 %, "
                     "more than 0.5 %\n")


@pytest.mark.parametrize("cell, plain_keys", [
    ("sg13g2_inv_2", {"Y.A"}),
    ("sg13g2_buf_8", {"net1.A", "X.net1"}),
    ("sg13g2_nand3_1", set()),
])
def test_plain_current_picks_the_plain_inverter_stages(kit, cell, plain_keys):
    print(f"caps --plain-current: {cell} measures the current plane of {sorted(plain_keys) or 'no state'}")
    found = caps.stage_states(kit, cell)
    assert {state.key for state in found if caps.wants_current(state, "plain")} == plain_keys
    assert all(caps.wants_current(state, True) for state in found)
    assert not any(caps.wants_current(state, False) for state in found)


def test_plain_and_no_current_exclude_each_other(capsys):
    with pytest.raises(SystemExit):
        caps.main(["--no-current", "--plain-current"])
    assert "not allowed with argument" in capsys.readouterr().err
