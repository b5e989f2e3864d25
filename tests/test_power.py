# Internal energy of the arc runs
import json
import re

import pytest

from plumbdelay import characterise, liberty, spice, states, variants
from plumbdelay.characterise import CharError

DECK = "chunk-0/arc.sp"
POINT = (0.0186, 0.001)
VDD = 1.2

# supply charge over the rising and the falling input and the current before each, signed as ngspice
# gives them (into the source's positive node)
SUPPLY = {"rise": [2.3e-15, -6.7e-11], "fall": [-7.3e-15, -1.2e-10]}
MEASURED = {"rise": [1.5e-11, 6e-12], "fall": [1.6e-11, 8e-12]}


@pytest.fixture(scope="module")
def inverter(kit):
    return states.arcs(kit, "sg13g2_inv_2")[0]


# RESULT rows
@pytest.mark.parametrize("rows", [
    [],
    [["supply0", 2.3e-15, -6.7e-11, -7.3e-15]],
    [["supply0", 2.3e-15, -6.7e-11, -7.3e-15, -5.9e-8, 1.0]],
    [["supply0", float("nan"), -6.7e-11, -7.3e-15, -5.9e-8]],
    [["supply1", 2.3e-15, -6.7e-11, -7.3e-15, -5.9e-8]],
])
def test_missing_or_garbled_supply_row_fails_with_the_deck(rows):
    print(f"supply readings: rows {rows}")
    with pytest.raises(CharError, match=re.escape(f"{DECK}: result supply0 missing or not a number")):
        characterise.supply_readings(DECK, rows, [POINT])


def test_supply_row_read_by_input_edge():
    print("supply readings: one point")
    rows = [["supply0", 2.3e-15, -6.7e-11, -7.3e-15, -1.2e-10]]
    assert characterise.supply_readings(DECK, rows, [POINT]) == {POINT: SUPPLY}


# Energy by hand
def by_hand(kit, arc, input_edge, supply=SUPPLY, measured=MEASURED):
    """The internal energy of one input edge, written out term by term."""
    header = kit.header("tt")
    slew, load = POINT
    ramp = slew * 1e-9 * header.derate / header.slew_span(input_edge)
    window = ramp + characterise.settle_window(load * 1e-12, characterise.edge_scale(kit, arc, input_edge))
    other = "fall" if input_edge == "rise" else "rise"
    crossing = 0.5 * ramp + measured[input_edge][0]
    leakage = -supply[input_edge][1] * crossing - supply[other][1] * (window - crossing)
    energy = VDD * (-supply[input_edge][0] - leakage)

    # the inverter's output rises on the falling input, and then the supply charges the load
    if input_edge == "fall":
        energy -= load * 1e-12 * VDD ** 2
    return energy


def test_energy_of_each_edge_by_hand(kit, inverter):
    print("internal energy: inv_2 at 18.6 ps and 1 fF from planted supply readings")
    found = characterise.internal_energy(DECK, kit, inverter, VDD, kit.header("tt"), POINT, MEASURED, SUPPLY)
    for edge in ("rise", "fall"):
        print(f"internal energy: {edge} input {found[edge] * 1e15:.4f} fJ, by hand {by_hand(kit, inverter, edge) * 1e15:.4f} fJ")
        assert found[edge] == pytest.approx(by_hand(kit, inverter, edge), rel=1e-12)

    # the load's C V^2 comes off the falling input only, which a swapped edge would move by 1.44 fJ
    assert found["fall"] == pytest.approx(VDD * 7.3e-15 - 1e-15 * VDD ** 2, abs=2e-18)
    assert found["rise"] == pytest.approx(-VDD * 2.3e-15, abs=2e-18)


@pytest.mark.parametrize("edge, index", [("rise", 0), ("fall", 1)])
def test_supply_taking_current_at_dc_is_refused(kit, inverter, edge, index):
    print(f"internal energy: the supply takes current before the {edge} input")
    supply = {key: list(value) for key, value in SUPPLY.items()}
    supply[edge][1] = 1e-12
    with pytest.raises(CharError, match=re.escape(f"{DECK}: A to Y at slew 0.0186, load 0.001: the supply takes "
                                                  f"1e-12 A at DC before the {edge} input")):
        characterise.internal_energy(DECK, kit, inverter, VDD, kit.header("tt"), POINT, MEASURED, supply)


@pytest.mark.parametrize("first, second", [(0.004, 0.006), (0.006, 0.004)])
def test_default_power_group_is_the_mean_of_its_states(first, second):
    print(f"default power group: states at {first} and {second} pJ, in both orders")
    states_tables = [{name: liberty.Table((0.1, 0.2), (0.01, 0.02), [[value, value + 0.001], [value + 0.002, value]])
                      for name in liberty.POWER_TABLES} for value in (first, second)]
    mean = variants.mean_power_tables(states_tables)
    assert mean["rise_power"].values == ((0.005, 0.006), (0.007, 0.005))
    with pytest.raises(variants.VariantError, match="no states"):
        variants.mean_power_tables([])


# Runs
def test_table_entry_from_the_saved_supply_charge(kit, inverter, tmp_path):
    print("internal energy: inv_2 at tt, 18.6 ps and 1 fF, run and recomputed from its cache entry", flush=True)
    found = characterise.simulate(kit, "tt", inverter, [POINT], workers=1, cache=tmp_path / "cache",
                                  runs=tmp_path / "run")[POINT]
    entry = json.loads(next((tmp_path / "cache").rglob("*.json")).read_text())
    measured = {edge: entry["measured"][edge] for edge in ("rise", "fall")}
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        expected = by_hand(kit, inverter, input_edge, entry["supply"], measured) / 1e-12
        print(f"internal energy: {output_edge}_power {found[output_edge + '_power'] * 1e3:.4f} fJ, "
              f"from the entry by hand {expected * 1e3:.4f} fJ")
        assert found[output_edge + "_power"] == pytest.approx(expected, rel=1e-9)


def test_each_edge_against_one_transient_of_both(kit, inverter, cases, tmp_path):
    # A second simulation: both edges in one transient of the test's own deck, each integrated over
    # its half. Leakage over the window (about 1e-19 J) is left in.
    section, header = kit.corner("tt"), kit.header("tt")
    slew, load = POINT
    print("internal energy: inv_2 at tt, 18.6 ps and 1 fF against one transient of both edges", flush=True)
    found = characterise.simulate(kit, "tt", inverter, [POINT], workers=1, cache=tmp_path / "cache",
                                  runs=tmp_path / "run")[POINT]
    lead, hold, step = characterise.LEAD, 2e-9, characterise.FINE_CAP * characterise.STEP_SKEW
    rise, fall = (characterise.ramp(slew, header, edge) for edge in ("rise", "fall"))
    middle = lead + rise + hold
    end = middle + fall + hold
    times = [0, 0, lead, 0, lead + rise, VDD, middle, VDD, middle + fall, 0]
    nets = {"VDD": "vdd", "VSS": "0", "A": "in", "Y": "out"}
    text = (cases / "decks" / "cycle.sp").read_text().format(
        title="sg13g2_inv_2 both edges in one transient", section=section.section, temp=section.temp, vdd=VDD,
        nets=" ".join(nets[port] for port in kit.subckt("sg13g2_inv_2").ports), cell="sg13g2_inv_2",
        load=load * 1e-12, pwl=" ".join(f"{value:.9g}" for value in times), step=step,
        stop=end + characterise.tail(step), start=lead, middle=middle, end=end)
    rows = spice.results(spice.run(kit, text, tmp_path / "cycle", "cycle.sp"), tmp_path / "cycle" / "cycle.sp",
                         ["cycle"])
    supply_rise, supply_fall = rows[0][1:]
    reference = {"fall_power": -VDD * supply_rise / 1e-12,
                 "rise_power": (-VDD * supply_fall - load * 1e-12 * VDD ** 2) / 1e-12}
    for name, value in reference.items():
        print(f"internal energy: {name} {found[name] * 1e3:.4f} fJ, one transient {value * 1e3:.4f} fJ")
        assert found[name] == pytest.approx(value, rel=0.03)
    total = found["rise_power"] + found["fall_power"]
    print(f"internal energy: rise plus fall {total * 1e3:.4f} fJ, one transient {sum(reference.values()) * 1e3:.4f} fJ")
    assert total == pytest.approx(sum(reference.values()), rel=0.03)
