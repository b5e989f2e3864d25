# Capacitances by charge over swing
import re
import shutil

import pytest

from plumbdelay import caps
from plumbdelay.caps import RAMP_LONG, RAMP_SHORT, CapsError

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


# one real run and a hand check
def test_inverter_input_capacitance_against_process_figures(kit, tmp_path):
    caps.caps_corner(kit, "tt", ("sg13g2_inv_2",), build=tmp_path)
    measured = caps.load("tt", "sg13g2_inv_2", tmp_path)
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
