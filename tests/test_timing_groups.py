# Timing groups per state and the default group
import itertools

import pytest

from plumbdelay import characterise, liberty, states, variants
from plumbdelay.states import Arc
from plumbdelay.kit import Grid
from plumbdelay.liberty import Table

SLEWS = (0.1, 1.0)
LOADS = (0.01, 0.1)


def tables(delay, transition):
    """Four tables whose entries are the given value plus a different offset at each corner."""
    offsets = ((0.0, 0.001), (0.002, 0.003))
    make = lambda value: Table(SLEWS, LOADS, [[value + offset for offset in row] for row in offsets])
    return {"cell_rise": make(delay), "rise_transition": make(transition),
            "cell_fall": make(delay + 0.01), "fall_transition": make(transition + 0.01)}


def arc(pin, when, sense="negative_unate", cell="sg13g2_a21oi_1", output="Y"):
    side = {}
    for literal in when.split("&") if when else []:
        side[literal.lstrip("!")] = 0 if literal.startswith("!") else 1
    return Arc(cell, pin, output, sense, side, when)


# Default group tables
@pytest.mark.parametrize("order", ["slower state first", "slower state second"])
def test_default_takes_each_table_on_its_own(order):
    print(f"default: one state slower in delay, the other slower in transition, {order}")
    slower, sharper = tables(0.20, 0.10), tables(0.19, 0.13)
    states = [slower, sharper] if order == "slower state first" else [sharper, slower]
    found = variants.default_tables(states)
    assert found["cell_rise"].values == slower["cell_rise"].values
    assert found["rise_transition"].values == sharper["rise_transition"].values
    assert found["cell_fall"].values == slower["cell_fall"].values
    assert found["fall_transition"].values == sharper["fall_transition"].values


def test_default_takes_the_maximum_point_by_point():
    print("default: states that swap rank between two points of one table")
    first = dict(tables(0.2, 0.1), cell_rise=Table(SLEWS, LOADS, [[0.30, 0.10], [0.10, 0.40]]))
    second = dict(tables(0.2, 0.1), cell_rise=Table(SLEWS, LOADS, [[0.20, 0.25], [0.35, 0.05]]))
    for states in ([first, second], [second, first]):
        assert variants.default_tables(states)["cell_rise"].values == ((0.30, 0.25), (0.35, 0.40))


def test_default_refuses_states_on_other_indexes():
    print("default: two states on different load indexes")
    other = dict(tables(0.2, 0.1), cell_rise=Table(SLEWS, (0.01, 0.2), [[0.1, 0.2], [0.3, 0.4]]))
    with pytest.raises(variants.VariantError, match="tables do not share their index"):
        variants.default_tables([tables(0.2, 0.1), other])
    with pytest.raises(variants.VariantError, match="no states"):
        variants.default_tables([])


# Groups of one output
def test_one_state_gives_one_group_without_when():
    print("groups: nand3_1-like pin with a single sensitising state")
    single = arc("A", "B&C", cell="sg13g2_nand3_1")
    groups = variants.timing_groups({single: tables(0.1, 0.1)}, {single: "negative_unate"}, "Y")
    assert len(groups) == 1
    assert "when" not in groups[0] and groups[0]["timing_sense"] == "negative_unate"


def test_three_states_give_three_conditional_groups_and_a_default():
    print("groups: a21oi_1 B1 in three states")
    states = [arc("B1", when) for when in ("!A1&!A2", "!A1&A2", "A1&!A2")]
    values = {state: tables(0.1 + 0.01 * number, 0.2 - 0.01 * number) for number, state in enumerate(states)}
    groups = variants.timing_groups(values, {state: state.sense for state in states}, "Y")
    assert [group.get("when", "") for group in groups] == ["!A1&!A2", "!A1&A2", "A1&!A2", ""]
    default = groups[-1]
    assert default["timing_sense"] == "negative_unate"
    assert default["tables"]["cell_rise"].values == values[states[2]]["cell_rise"].values
    assert default["tables"]["rise_transition"].values == values[states[0]]["rise_transition"].values


def test_states_of_opposite_sense_give_a_non_unate_default():
    print("groups: mux2_1 S in two states of opposite sense")
    states = [arc("S", "!A0&A1", "positive_unate", "sg13g2_mux2_1", "X"),
              arc("S", "A0&!A1", "negative_unate", "sg13g2_mux2_1", "X")]
    values = {state: tables(0.1, 0.1) for state in states}
    groups = variants.timing_groups(values, {state: state.sense for state in states}, "X")
    assert [group["timing_sense"] for group in groups] == ["positive_unate", "negative_unate", "non_unate"]


def test_written_cell_carries_when_and_sdf_cond(kit):
    print("liberty: a21oi_1 B1 groups written and read back as text")
    states = [arc("B1", when) for when in ("!A1&!A2", "!A1&A2", "A1&!A2")]
    values = {state: tables(0.1, 0.1) for state in states}
    timing = variants.timing_groups(values, {state: state.sense for state in states}, "Y")
    cell = {"name": "sg13g2_a21oi_1", "area": 7.26, "pins": [
        *({"name": pin, "direction": "input", "capacitance": 0.003, "rise_capacitance": 0.003,
           "fall_capacitance": 0.003} for pin in ("A1", "A2", "B1")),
        {"name": "Y", "direction": "output", "function": "!((A1&A2)|B1)", "timing": timing}]}
    text = liberty.cell_text(cell, "spice", "tt")
    print("\n".join(line for line in text.splitlines() if "when" in line or "sdf_cond" in line))
    assert text.count("timing () {") == 4
    assert 'when : "!A1&!A2";' in text and 'sdf_cond : "A1 == 1\'b0 && A2 == 1\'b0";' in text
    assert text.count("when :") == 3


# The spice variant of a multi-state cell
def test_spice_cell_writes_states_default_and_pin_caps(kit, tmp_path, monkeypatch):
    print("spice variant: a21oi_1 from made-up rows on a 2 x 2 grid")
    rows = []
    arcs = states.arcs(kit, "sg13g2_a21oi_1")
    for number, state in enumerate(arcs):
        for (slew, load), (input_edge, output_edge) in itertools.product(
                itertools.product(SLEWS, LOADS), zip(("rise", "fall"), state.edges)):
            rows.append({"cell": state.cell, "pin": state.pin, "output": state.output, "when": state.when,
                         "input_edge": input_edge, "output_edge": output_edge, "slew_ns": slew, "load_pf": load,
                         "delay_ns": 0.05 + slew * 0.1 + load + 0.001 * number,
                         "transition_ns": 0.04 + slew * 0.2 + 2 * load - 0.001 * number,
                         "input_cap_pf": 0.003 + 0.0001 * number,
                         "internal_pj": (0.004 if output_edge == "rise" else -0.001) + 0.001 * number})
    monkeypatch.setattr(characterise, "load", lambda corner, cell, folder: rows)
    monkeypatch.setattr(variants.indexes, "grid_for", lambda kit, cell, corner, pin: Grid(SLEWS, LOADS, "stub"))

    # capacitances and leakage of the statics stages
    capacitances = {pin: {"capacitance": 0.0031, "rise_capacitance": 0.0032, "fall_capacitance": 0.003}
                    for pin in ("A1", "A2", "B1")}
    leakage = {"cell": 60.0, "states": [(f"{'' if a else '!'}A1&{'' if b else '!'}A2&{'' if c else '!'}B1", 40.0 + 5 * k)
                                        for k, (a, b, c) in enumerate(itertools.product((0, 1), repeat=3))]}
    monkeypatch.setattr(variants, "statics", lambda kit, corner, cell, build, shape=None: (capacitances, leakage))
    written, left_out = variants.write(kit, "tt", ["sg13g2_a21oi_1"], "spice", tmp_path, log=print)
    assert written == ["sg13g2_a21oi_1"] and left_out == []
    text = (tmp_path / "lib" / "spice" / "tt" / "sg13g2_a21oi_1.lib").read_text()

    # timing and internal power both with three states of B1 and a default, leakage with eight
    assert text.count("timing () {") == 6 and text.count("internal_power () {") == 6
    assert text.count("leakage_power () {") == 8 and "cell_leakage_power : 60;" in text
    assert text.count("when :") == 3 + 3 + 8
    assert "rise_capacitance : 0.0032;" in text
