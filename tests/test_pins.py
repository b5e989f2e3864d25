# Pin capacitance per state
import csv

import pytest

from plumbdelay import characterise, indexes, pins
from plumbdelay.kit import Grid
from plumbdelay.pins import PinError, State
from plumbdelay.states import arcs

NAND = "sg13g2_nand3_1"
MUX = "sg13g2_mux2_1"
VDD = 1.2


def by_pin(found):
    return {pin: [(state.when, state.sensitising, state.output) for state in states] for pin, states in found.items()}


def write_pins(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(pins.COLUMNS)
        writer.writerows(rows)


def nand_rows(rise_a=(2.0, 3.0, 2.5, 4.5)):
    """Rows of every state of a two-input cell, A's rise capacitances as given in its state order."""
    rows = []
    for when, rise in zip(("!B", "B"), rise_a[:2]):
        rows += [["A", when, "no", "rise", rise, 3], ["A", when, "no", "fall", 2.0, 3]]
    for when, rise in zip(("!A", "A"), rise_a[2:]):
        rows += [["B", when, "yes", "rise", rise, 49], ["B", when, "yes", "fall", 3.0, 49]]
    return rows


# states by hand
def test_nand3_states(kit):
    print("states: nand3_1 sensitises a pin only with both other inputs high; otherwise Y stays high")
    found = by_pin(pins.pin_states(kit, NAND))
    assert found == {
        "A": [("!B&!C", False, 1), ("!B&C", False, 1), ("B&!C", False, 1), ("B&C", True, None)],
        "B": [("!A&!C", False, 1), ("!A&C", False, 1), ("A&!C", False, 1), ("A&C", True, None)],
        "C": [("!A&!B", False, 1), ("!A&B", False, 1), ("A&!B", False, 1), ("A&B", True, None)]}


def test_mux2_states(kit):
    print("states: mux2_1 passes A0 with S low and A1 with S high; S switches X only where A0 and A1 differ")
    found = by_pin(pins.pin_states(kit, MUX))
    assert found == {
        "A0": [("!A1&!S", True, None), ("!A1&S", False, 0), ("A1&!S", True, None), ("A1&S", False, 1)],
        "A1": [("!A0&!S", False, 0), ("!A0&S", True, None), ("A0&!S", False, 1), ("A0&S", True, None)],
        "S": [("!A0&!A1", False, 0), ("!A0&A1", True, None), ("A0&!A1", True, None), ("A0&A1", False, 1)]}


@pytest.mark.parametrize("slews, expected", [
    ((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074), [0.0186, 0.3294, 2.5074]),
    ((0.01, 0.02, 0.04, 0.08), [0.01, 0.04, 0.08]),
    ((0.01, 0.02), [0.01, 0.02])])
def test_first_middle_and_last_slew(slews, expected):
    print(f"slews: {slews}")
    assert pins.slews(Grid(slews, (0.001, 0.01), "t")) == expected


# one point's check
STATE = State(NAND, "A", {"B": 0, "C": 0}, "!B&!C", False, 1)
ROW = [-2.8e-15, 2.8e-15, VDD, VDD, 1.15, 1.16, 1.25, 1.24]


def test_capacitance_is_charge_over_swing():
    print("point: 2.8 fC each way at 1.2 V")
    found = pins.capacitance("deck.sp", (STATE, 0.0186), VDD, ROW)
    assert found == {"rise": pytest.approx(2.8e-15 / VDD), "fall": pytest.approx(2.8e-15 / VDD)}


@pytest.mark.parametrize("index, value, match", [
    (0, 1e-18, "rise input gives"),
    (1, -1e-18, "fall input gives"),
    (0, float("nan"), "not a number"),
    (2, VDD - 0.0241, "before the rise input"),
    (5, VDD - 0.301, "over the fall input"),
    (6, VDD + 0.301, "over the rise input"),
], ids=["rise-sign", "fall-sign", "nan", "level", "dip", "bump"])
def test_bad_point_fails(index, value, match):
    row = list(ROW)
    row[index] = value
    print(f"point: value {index} set to {value}")
    with pytest.raises(PinError, match=match):
        pins.capacitance("deck.sp", (STATE, 0.0186), VDD, row)


@pytest.mark.parametrize("index, value", [(2, VDD - 0.0239), (5, VDD - 0.299), (6, VDD + 0.299)])
def test_point_just_inside_its_limits_passes(index, value):
    row = list(ROW)
    row[index] = value
    print(f"point: value {index} set to {value}")
    assert pins.capacitance("deck.sp", (STATE, 0.0186), VDD, row)["rise"] > 0


def test_missing_or_short_point_fails():
    print("point: no row, then a row of seven values")
    with pytest.raises(PinError, match="missing"):
        pins.capacitance("deck.sp", (STATE, 0.0186), VDD, None)
    with pytest.raises(PinError, match="missing"):
        pins.capacitance("deck.sp", (STATE, 0.0186), VDD, ROW[:7])


# the Liberty figures
@pytest.mark.parametrize("rise_a", [(2.0, 3.0, 2.5, 4.5), (3.0, 2.0, 4.5, 2.5)])
def test_liberty_pins_mean_over_unequal_states(tmp_path, rise_a):
    print(f"liberty: A's rise {rise_a[:2]} and B's rise {rise_a[2:]} over their states")
    write_pins(tmp_path / "tt" / "cell.pins.csv", nand_rows(rise_a))
    found = pins.liberty_pins("tt", "cell", tmp_path)
    assert found["A"] == {"rise_capacitance": pytest.approx(2.5), "fall_capacitance": pytest.approx(2.0),
                          "capacitance": pytest.approx(2.25)}
    assert found["B"] == {"rise_capacitance": pytest.approx(3.5), "fall_capacitance": pytest.approx(3.0),
                          "capacitance": pytest.approx(3.25)}


@pytest.mark.parametrize("drop, match", [
    (lambda row: row[0] == "A" and row[1] == "B", "A has 1 states of the other inputs, not 2"),
    (lambda row: row[0] == "A" and row[1] == "B" and row[3] == "fall", "lacks the fall edge"),
    (lambda row: row[0] == "B", "does not set exactly the other inputs"),
    (lambda row: True, "holds no rows"),
], ids=["state", "edge", "pin", "all"])
def test_liberty_pins_with_a_gap_fails(tmp_path, drop, match):
    rows = [row for row in nand_rows() if not drop(row)]
    print(f"liberty: {len(rows)} rows left")
    write_pins(tmp_path / "tt" / "cell.pins.csv", rows)
    with pytest.raises(PinError, match=match):
        pins.liberty_pins("tt", "cell", tmp_path)


@pytest.mark.parametrize("change, match", [
    ((0, 4, "n/a"), "not understood"),
    ((0, 4, "-0.001"), "not a positive"),
    ((0, 4, "inf"), "not a positive"),
    ((0, 5, "0"), "not understood"),
    ((0, 3, "up"), "not understood"),
    ((0, 2, "maybe"), "not understood"),
    ((1, 3, "rise"), "listed twice"),
], ids=["garbled", "negative", "infinite", "points", "edge", "sensitising", "twice"])
def test_garbled_pins_file_fails(tmp_path, change, match):
    line, column, value = change
    rows = nand_rows()
    rows[line][column] = value
    print(f"file: row {line} column {pins.COLUMNS[column]} set to {value!r}")
    write_pins(tmp_path / "tt" / "cell.pins.csv", rows)
    with pytest.raises(PinError, match=match):
        pins.liberty_pins("tt", "cell", tmp_path)


def test_missing_pins_file_fails(tmp_path):
    print("file: none written")
    with pytest.raises(PinError, match="not found"):
        pins.liberty_pins("tt", "cell", tmp_path)


# the stage without ngspice
def characterisation(build, kit, sensitising):
    """A characterisation CSV of nand3_1 with the given input_cap_pf per grid point of each arc."""
    path = build / "char" / "tt" / f"{NAND}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, characterise.COLUMNS)
        writer.writeheader()
        for pin, when in (("A", "B&C"), ("B", "A&C"), ("C", "A&B")):
            for number, value in enumerate(sensitising.get(pin, ())):
                for edge in ("rise", "fall"):
                    writer.writerow({"cell": NAND, "pin": pin, "output": "Y", "when": when, "input_edge": edge,
                                     "output_edge": "fall" if edge == "rise" else "rise", "slew_ns": 0.1,
                                     "load_pf": 0.001 * (number + 1), "delay_ns": 0.05, "transition_ns": 0.03,
                                     "input_cap_pf": value, "internal_pj": 0.004})


def fake_measure(values):
    """Capacitances per slew in the order of the pin's three slews, the same for every state."""
    def measure(kit, corner, cell, pin_points, cache, runs, workers=None, shape=None):
        found = {}
        for pin, (points, load) in pin_points.items():
            slews = sorted({slew for _, slew in points})
            for state, slew in points:
                value = values[slews.index(slew)] * 1e-12
                found[(state, slew)] = {"rise": value, "fall": 2 * value}
        return found, 0, 0.0
    return measure


@pytest.mark.parametrize("values", [(0.003, 0.001, 0.002), (0.001, 0.002, 0.003)])
def test_stage_takes_medians_over_slews_and_points(kit, tmp_path, monkeypatch, values):
    print(f"stage: slews give {values} pF, A's two points 0.004 and 0.002 pF, B's three 0.001, 0.005, 0.003 pF")
    characterisation(tmp_path, kit, {"A": (0.004, 0.002), "B": (0.001, 0.005, 0.003), "C": (0.003,)})
    monkeypatch.setattr(pins, "measure", fake_measure(values))
    pins.characterise_pins(kit, "tt", NAND, tmp_path, log=print)
    _, rows = pins.load("tt", NAND, tmp_path / "char")
    table = {(row["pin"], row["when"], row["edge"]): (row["capacitance_pf"], row["points"], row["sensitising"])
             for row in rows}
    assert len(rows) == 24
    assert table[("A", "!B&C", "rise")] == (pytest.approx(0.002), 3, "no")
    assert table[("A", "!B&C", "fall")] == (pytest.approx(0.004), 3, "no")
    assert table[("A", "B&C", "rise")] == (pytest.approx(0.003), 2, "yes")
    assert table[("B", "A&C", "fall")] == (pytest.approx(0.003), 3, "yes")
    found = pins.liberty_pins("tt", NAND, tmp_path / "char")
    assert found["A"]["rise_capacitance"] == pytest.approx((3 * 0.002 + 0.003) / 4)


def test_stage_without_a_sensitising_state_fails_and_writes_nothing(kit, tmp_path, monkeypatch):
    print("stage: the characterisation holds no row of C when A&B")
    characterisation(tmp_path, kit, {"A": (0.004,), "B": (0.001,)})
    monkeypatch.setattr(pins, "measure", fake_measure((0.001, 0.002, 0.003)))
    with pytest.raises(PinError, match="C when A&B: no rise input"):
        pins.characterise_pins(kit, "tt", NAND, tmp_path, log=print)
    assert not (tmp_path / "char" / "tt" / f"{NAND}.pins.csv").exists()


def test_stage_without_characterisation_fails(kit, tmp_path):
    print("stage: no characterisation CSV")
    with pytest.raises(characterise.CharError, match="not found"):
        pins.characterise_pins(kit, "tt", NAND, tmp_path, log=print)


def test_deck_ties_the_other_inputs_to_sources(kit):
    print("deck: nand3_1 B over two states of A and C")
    header = kit.header("tt")
    states = [state for state in pins.pin_states(kit, NAND)["B"] if not state.sensitising][:2]
    text = pins.deck_text(kit, "tt", header, "B", [(states[0], 0.0186), (states[1], 2.5074)], 1e-15)
    assert not pins.spice.PLACEHOLDER.search(text)
    assert "Xdut out side_a in side_c vdd 0 sg13g2_nand3_1" in text
    assert "compose level_a values 0 0" in text and "compose level_c values 0 1.2" in text
    assert "alter vside_c dc = $&level" in text
    with pytest.raises(PinError, match="another pin"):
        pins.deck_text(kit, "tt", header, "A", [(states[0], 0.0186)], 1e-15)


# ngspice
@pytest.fixture(scope="module")
def nand_a(kit, tmp_path_factory):
    """nand3_1 A with B low at tt, both levels of C, at the three slews of A's grid, and one grid point
    of A's arc at the middle slew and the smallest load."""
    build = tmp_path_factory.mktemp("pins")
    corner = kit.corner("tt")
    header = kit.header(corner)
    grid = indexes.grid_for(kit, NAND, "tt", "A")
    states = [state for state in pins.pin_states(kit, NAND)["A"] if state.side["B"] == 0]
    points = [(state, slew) for state in states for slew in pins.slews(grid)]
    print(f"ngspice: nand3_1 A when {' and '.join(s.when for s in states)} at {pins.slews(grid)} ns", flush=True)
    found, run, seconds = pins.measure(kit, corner, NAND, {"A": (points, grid.loads[0] * header.cap_unit)},
                                       build / "cache", build / "run", workers=2)
    print(f"ngspice: {run} points, {seconds:.2f} s")
    again, rerun, _ = pins.measure(kit, corner, NAND, {"A": (points, grid.loads[0] * header.cap_unit)},
                                   build / "cache", build / "run", workers=2)
    assert rerun == 0 and again == found
    arc = next(arc for arc in arcs(kit, NAND) if arc.pin == "A")
    sensitised = {}
    characterise.simulate(kit, corner, arc, [(pins.slews(grid)[1], grid.loads[0])], workers=1, pins=sensitised,
                          cache=build / "cache", runs=build / "run")
    return states, points, found, next(iter(sensitised.values()))


def test_nand3_a_with_b_low(nand_a):
    # With B low XN1 is off, so C's level reaches neither of A's devices, and Y is held high, so no
    # Miller charge flows. Both states then agree within 1 % and lie below the arc's state.
    states, points, found, sensitised = nand_a
    median = {}
    for state in states:
        for edge in ("rise", "fall"):
            values = sorted(found[point][edge] * 1e15 for point in points if point[0] == state)
            median[(state.when, edge)] = values[1]
            print(f"A when {state.when} {edge}: {', '.join(f'{v:.3f}' for v in values)} fF")
    print(f"A when B&C at the middle slew: rise {sensitised['rise'] * 1e3:.3f}, fall {sensitised['fall'] * 1e3:.3f} fF")
    for edge in ("rise", "fall"):
        low, high = median[("!B&!C", edge)], median[("!B&C", edge)]
        assert low == pytest.approx(high, rel=0.01)
        assert low < sensitised[edge] * 1e3
    assert median[("!B&!C", "rise")] == pytest.approx(median[("!B&!C", "fall")], rel=0.05)


def test_garbled_cache_entry_fails(tmp_path):
    print("cache: an entry without its row")
    key = "cd" + "0" * 62
    path = characterise._cache_path(key, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"deck": "pin.sp"}')
    with pytest.raises(PinError, match="garbled"):
        pins.cached(key, (STATE, 0.0186), VDD, tmp_path)
    assert pins.cached("ef" + "0" * 62, (STATE, 0.0186), VDD, tmp_path) is None
