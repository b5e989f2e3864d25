# Formula cells left out of the library
import csv
import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from plumbdelay import bounds, characterise, formula, grids, states, variants
from plumbdelay.grids import Miss, Refinement
from plumbdelay.kit import Grid

CELL = "sg13g2_inv_2"
SLEWS = (0.1, 0.5, 1.0)
LOADS = (0.01, 0.1)
SHARE = bounds.interpolation_bound()


def plane(slew, load):
    """A transition with no interpolation miss anywhere, in ns."""
    return 0.02 + 0.5 * slew + 5 * load


def bent(weight):
    """A delay that bends in slew only, in ns."""
    return lambda slew, load: 0.05 + weight * (slew - 0.1) ** 2


def bump(base, height):
    """A delay of base at the grid slews that rises by height times base midway between them, in ns."""
    def delay(slew, load):
        for lower, upper in zip(SLEWS, SLEWS[1:]):
            if lower <= slew <= upper:
                return base * (1 + height * 4 * (slew - lower) * (upper - slew) / (upper - lower) ** 2)
        raise AssertionError(f"slew {slew} off the grid")
    return delay


def stub_model(delay):
    """A chain model whose delay follows the given function and whose slew is the plane above."""
    class StubModel:
        def __init__(self, kit, corner, cell, build):
            self.corner, self.cell, self.build = corner, cell, build
            self.header = kit.header(corner)

        def evaluate(self, arc, input_edge, loads, slews, form, calibration=None):
            assert form == "extended"
            time_unit, cap_unit = self.header.time_unit, self.header.cap_unit
            points = [(slew / time_unit, load / cap_unit) for load, slew in zip(loads, slews)]
            return (np.array([delay(s, c) * time_unit for s, c in points]),
                    np.array([plane(s, c) * time_unit for s, c in points]))
    return StubModel


def energy(output_edge, slew, load):
    """Internal energy in pJ that differs by edge, slew and load."""
    return (0.004 if output_edge == "rise" else -0.002) + 0.01 * slew + 0.001 * load


def spice_rows(delay, slews=SLEWS, loads=LOADS, scale=None):
    """Characterisation rows of inv_2 A to Y on a grid; scale maps (output edge, slew, load) to a factor."""
    rows = []
    for slew, load in itertools.product(slews, loads):
        for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
            factor = (scale or {}).get((output_edge, slew, load), 1.0)
            rows.append({"cell": CELL, "pin": "A", "output": "Y", "when": "", "input_edge": input_edge,
                         "output_edge": output_edge, "slew_ns": slew, "load_pf": load,
                         "delay_ns": delay(slew, load) * factor, "transition_ns": plane(slew, load),
                         "input_cap_pf": 0.0067, "internal_pj": energy(output_edge, slew, load)})
    return rows


@pytest.fixture(autouse=True)
def stub_statics(monkeypatch):
    """Pin capacitances and leakage of the statics stages, made up for every input of the cell."""
    def statics(kit, corner, cell, build, shape=None):
        inputs = kit.subckt(cell).inputs()
        capacitances = {pin: {"capacitance": 0.003, "rise_capacitance": 0.0031, "fall_capacitance": 0.0029}
                        for pin in inputs}
        states = [("&".join(("" if level else "!") + pin for pin, level in zip(inputs, levels)), 50.0 + k)
                  for k, levels in enumerate(itertools.product((0, 1), repeat=len(inputs)))]
        return capacitances, {"cell": 60.0, "states": states}
    monkeypatch.setattr(variants, "statics", statics)


def stub_inputs(monkeypatch, delay, rows=None, status="ok"):
    rows = spice_rows(delay) if rows is None else rows
    monkeypatch.setattr(characterise, "load", lambda corner, cell, folder: rows)
    monkeypatch.setattr(variants.indexes, "grid_for", lambda kit, cell, corner, pin: Grid(SLEWS, LOADS, "stub"))
    monkeypatch.setattr(formula, "ChainModel", stub_model(delay))
    calibrations = {("A to Y", "rise"): (formula.Calibration(), "ok"),
                    ("A to Y", "fall"): (formula.Calibration(), status)}
    monkeypatch.setattr(variants.calibrate, "load", lambda corner, cell, build: calibrations)


def write(kit, tmp_path, variant="formula"):
    written, left_out = variants.write(kit, "tt", [CELL], variant, tmp_path, log=print)
    libraries = sorted(p.name for p in (tmp_path / "lib" / variant / "tt").glob("*.lib"))
    with (tmp_path / "report" / f"left_out_{variant}_tt.csv").open(newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == variants.LEFT_OUT_COLUMNS
        listed = list(reader)
    return written, libraries, listed


def assert_left_out(kit, tmp_path, reason):
    written, libraries, listed = write(kit, tmp_path)
    assert written == [] and libraries == []
    assert len(listed) == 1 and listed[0]["cell"] == CELL and listed[0]["arc"] == "A to Y"
    assert reason in listed[0]["reason"]
    return listed[0]


# Cells that are written
def test_cell_just_under_the_share_after_refinement_is_written(kit, tmp_path, monkeypatch):
    print("variants: refinement adds six slews and ends at 0.985 of the share")
    stub_inputs(monkeypatch, bent(0.3))
    cell_model = formula.ChainModel(kit, kit.corner("tt"), CELL, tmp_path)
    calibrations = variants.calibrate.load("tt", CELL, tmp_path)
    arc = states.arcs(kit, CELL)[0]
    model = variants.FormulaArc(cell_model, arc, calibrations=calibrations)
    refinement = grids.refine(SLEWS, LOADS, lambda points: {arc.label: model.points(points)}, SHARE,
                              log=lambda text: None)
    print(f"variants: {len(refinement.added[0])} slews added, worst {refinement.worst.share:.3f} of the share")
    assert len(refinement.added[0]) == 6 and 0.98 < refinement.worst.share < 1
    written, libraries, listed = write(kit, tmp_path)
    assert written == [CELL] and libraries == [f"{CELL}.lib"] and listed == []
    text = (tmp_path / "lib" / "formula" / "tt" / f"{CELL}.lib").read_text()
    assert all(f"{slew!r}" in text for slew in refinement.slews)


# Cells that are left out
def test_missed_acceptance_leaves_the_cell_out(kit, tmp_path, monkeypatch):
    print("variants: SPICE 5 % above the formula at one grid point")
    delay = bent(0.3)
    stub_inputs(monkeypatch, delay, spice_rows(delay, scale={("fall", 0.5, 0.1): 1.05}))
    row = assert_left_out(kit, tmp_path, "misses the acceptance")
    print(row)
    assert (row["table"], float(row["slew_ns"]), float(row["load_pf"])) == ("cell_fall", 0.5, 0.1)
    assert float(row["error_pct"]) == pytest.approx(-100 * 0.05 / 1.05, abs=0.01)
    with (tmp_path / "report" / "acceptance_formula_tt.csv").open(newline="") as handle:
        assert [line["cell_written"] for line in csv.DictReader(handle)] == ["False"]


def test_failed_calibration_leaves_the_cell_out(kit, tmp_path, monkeypatch):
    print("variants: the fall input's calibration ended at a range edge")
    stub_inputs(monkeypatch, bent(0.3), status="calibration at a range edge: drive 1.4 in (0.7, 1.4)")
    row = assert_left_out(kit, tmp_path, "fall input calibration at a range edge: drive 1.4")

    # the row still gives the arc's worst point, here inside the acceptance
    assert row["table"] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert float(row["share_of_bound"]) < 1


@pytest.mark.parametrize("gap, reason", [
    (("rise", 0.5, 0.1), "no characterisation row for the rise output at 0.5 ns, 0.1 pF"),
    (None, "no characterisation rows"),
])
def test_missing_spice_point_leaves_the_cell_out(kit, tmp_path, monkeypatch, gap, reason):
    print(f"variants: characterisation without {gap or 'any row of the arc'}")
    delay = bent(0.3)
    rows = [r for r in spice_rows(delay) if gap and (r["output_edge"], r["slew_ns"], r["load_pf"]) != gap]
    stub_inputs(monkeypatch, delay, rows)
    assert_left_out(kit, tmp_path, reason)


@pytest.mark.parametrize("axis, value", [("slew", 0.5), ("load", 0.1)])
def test_rows_short_of_a_whole_index_line_leave_the_cell_out(kit, tmp_path, monkeypatch, axis, value):
    print(f"variants: characterisation without any row at {axis} {value:g}, which would shrink the table")
    delay = bent(0.3)
    rows = [r for r in spice_rows(delay) if r[f"{axis}_ns" if axis == "slew" else "load_pf"] != value]
    stub_inputs(monkeypatch, delay, rows)
    assert_left_out(kit, tmp_path, f"do not span the grid's {axis} index (missing {value:g}, not on the grid none)")
    with pytest.raises(variants.MissingPoint, match=f"grid's {axis} index"):
        variants.write(kit, "tt", [CELL], "spice", tmp_path, log=print)


def test_rows_off_the_grid_leave_the_cell_out(kit, tmp_path, monkeypatch):
    print("variants: characterisation on a slew index that is not the committed grid's")
    delay = bent(0.3)
    stub_inputs(monkeypatch, delay, spice_rows(delay, slews=(0.1, 0.6, 1.0)))
    assert_left_out(kit, tmp_path, "do not span the grid's slew index (missing 0.5, not on the grid 0.6)")


def test_missing_spice_point_stops_the_spice_variant(kit, tmp_path, monkeypatch):
    print("variants: the spice variant fails on a missing grid point")
    delay = bent(0.3)
    rows = [r for r in spice_rows(delay) if (r["output_edge"], r["slew_ns"], r["load_pf"]) != ("fall", 1.0, 0.01)]
    stub_inputs(monkeypatch, delay, rows)
    with pytest.raises(variants.MissingPoint, match="fall output at 1 ns, 0.01 pF"):
        variants.write(kit, "tt", [CELL], "spice", tmp_path, log=print)


def test_refinement_over_its_share_leaves_the_cell_out(kit, tmp_path, monkeypatch):
    print("variants: a delay bent so hard in slew that ten added slews leave 1.36 of the share")
    stub_inputs(monkeypatch, bent(2.0))
    row = assert_left_out(kit, tmp_path, f"times its share ({SHARE}) after {grids.CAP_PER_AXIS} added points")
    print(row)
    formula_ns, interpolated_ns = float(row["formula_ns"]), float(row["interpolated_ns"])
    assert formula_ns == pytest.approx(bent(2.0)(float(row["slew_ns"]), 0.0)) and row["spice_ns"] == ""
    share = abs(interpolated_ns - formula_ns) * 1e-9 / SHARE.allowed(formula_ns * 1e-9)
    assert float(row["share_of_bound"]) == pytest.approx(share, abs=1e-3) and share > 1
    assert float(row["error_ps"]) == pytest.approx((interpolated_ns - formula_ns) * 1e3, abs=0.01)
    with (tmp_path / "report" / "acceptance_formula_tt.csv").open(newline="") as handle:
        assert [(line["ok"], line["cell_written"]) for line in csv.DictReader(handle)] == [("True", "False")]


def height_for(share, base, regime):
    """Bump height whose centre miss is the given share of the interpolation bound."""
    if regime == "percent":
        fraction = SHARE.pct / 100 * share
        return fraction / (1 - fraction)
    return share * SHARE.ps * 1e-3 / base


@pytest.mark.parametrize("share, written", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("base, regime", [(0.1, "percent"), (0.01, "picosecond")])
def test_share_limit_both_sides(kit, tmp_path, monkeypatch, share, written, base, regime):
    # With no points allowed, refinement keeps the SPICE grid and its first centre miss
    print(f"variants: centre miss {share} of the share on a {base * 1e3:g} ps table ({regime} limit)")
    monkeypatch.setattr(grids, "CAP_PER_AXIS", 0)
    delay = bump(base, height_for(share, base, regime))
    stub_inputs(monkeypatch, delay)
    _, libraries, listed = write(kit, tmp_path)
    assert (libraries == [f"{CELL}.lib"]) is written
    if not written:
        print(listed[0])
        assert float(listed[0]["share_of_bound"]) == pytest.approx(share, abs=1e-3)
        assert float(listed[0]["slew_ns"]) in (0.3, 0.75)


# Worst arc and share
def refinement(share):
    return Refinement(SLEWS, LOADS, worst=Miss(share, "cell_rise", "A to Y", 0.3, 0.055, 0.1, 0.1))


@pytest.mark.parametrize("first, second", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_refinement_in_both_orders(first, second):
    print(f"variants: remaining misses {first} then {second}")
    label, worst = variants.worst_refinement({"A to Y when B": refinement(first), "A to Y when !B": refinement(second)})
    assert worst.worst.share == 1.2
    assert label == ("A to Y when B" if first > second else "A to Y when !B")


@pytest.mark.parametrize("interpolated, over", [(0.10149, False), (0.10151, True), (0.09851, False), (0.09849, True)])
def test_over_share_just_inside_and_past(interpolated, over):
    print(f"variants: 100 ps centre interpolated at {interpolated * 1e3:g} ps")
    miss = Miss(abs(interpolated - 0.1) / 0.0015, "cell_fall", "A to Y", 0.3, 0.055, 0.1, interpolated)
    assert variants.over_share(Refinement(SLEWS, LOADS, worst=miss), 1e-9) is over


# Cells of any sense, chain and number of states through the writer
def cell_rows(kit, cell, delay, moved=None):
    """Characterisation rows of every arc of a cell on the stub grid; moved maps (arc label, output
    edge, slew, load) to a function of the delay there."""
    rows = []
    for arc in states.arcs(kit, cell):
        for slew, load in itertools.product(SLEWS, LOADS):
            for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
                value = delay(slew, load)
                change = (moved or {}).get((arc.label, output_edge, slew, load))
                rows.append({"cell": cell, "pin": arc.pin, "output": arc.output, "when": arc.when,
                             "input_edge": input_edge, "output_edge": output_edge, "slew_ns": slew,
                             "load_pf": load, "delay_ns": change(value) if change else value,
                             "transition_ns": plane(slew, load), "input_cap_pf": 0.002,
                             "internal_pj": energy(output_edge, slew, load)})
    return rows


def stub_cell(kit, monkeypatch, cell, delay, rows):
    stub_inputs(monkeypatch, delay, rows)
    calibrations = {(arc.label, edge): (formula.Calibration(), "ok")
                    for arc in states.arcs(kit, cell) for edge in ("rise", "fall")}
    monkeypatch.setattr(variants.calibrate, "load", lambda corner, cell, build: calibrations)


def test_positive_unate_arc_takes_each_output_edge_from_its_own_input_edge(kit, tmp_path, monkeypatch):
    print("variants: buf_8 with a rising input 30 ps and a falling input 70 ps")

    class EdgeModel:
        def __init__(self, kit, corner, cell, build):
            self.corner, self.cell, self.build, self.header = corner, cell, build, kit.header(corner)

        def evaluate(self, arc, input_edge, loads, slews, form, calibration=None):
            value = (30e-12 if input_edge == "rise" else 70e-12) * np.ones(len(loads))
            return value, value / 2

    rows = cell_rows(kit, "sg13g2_buf_8", bent(0.0))
    for row in rows:
        row["delay_ns"] = 0.03 if row["output_edge"] == "rise" else 0.07
        row["transition_ns"] = row["delay_ns"] / 2
    stub_cell(kit, monkeypatch, "sg13g2_buf_8", bent(0.0), rows)
    monkeypatch.setattr(formula, "ChainModel", EdgeModel)
    written, left_out = variants.write(kit, "tt", ["sg13g2_buf_8"], "formula", tmp_path, log=print)
    assert written == ["sg13g2_buf_8"] and left_out == []
    text = (tmp_path / "lib" / "formula" / "tt" / "sg13g2_buf_8.lib").read_text()
    assert "timing_sense : positive_unate" in text
    rise = text[text.index("cell_rise"):text.index("cell_fall")]
    fall = text[text.index("cell_fall"):]
    assert "0.03" in rise and "0.07" not in rise
    assert "0.07" in fall.split("}")[0]


def test_three_stage_arc_adds_its_stages_in_order(kit, monkeypatch):
    print("variants: mux2_1 S in A0&!A1 through S, Sb, net6 and X, each stage made up")
    arc = next(a for a in states.arcs(kit, "sg13g2_mux2_1") if a.label == "S to X when A0&!A1")
    inputs = {"Sb.S": 2e-15, "net6.Sb.A0_nA1_S": 3e-15, "X.net6": 4e-15}
    seen = []

    class MadeUpStage:
        def __init__(self, number):
            self.number = number

        def evaluate(self, loads, slews, shares):
            seen.append((self.number, float(loads[0]), float(slews[0])))
            return [SimpleNamespace(delay=(self.number + 1) * 1e-11 + 0.1 * slew + 1e3 * load,
                                    slew=0.5 * slew + (self.number + 1) * 1e-12) for load, slew in zip(loads, slews)]

    model = formula.ChainModel(kit, kit.corner("tt"), "sg13g2_mux2_1")
    links = model.links(arc, "rise")
    assert [link.key for link in links] == ["Sb.S", "net6.Sb.A0_nA1_S", "X.net6"]
    monkeypatch.setattr(model, "plane", lambda key: key)
    monkeypatch.setattr(formula.capsmod, "input_capacitance", lambda key, edge: inputs[key])
    monkeypatch.setattr(model, "stage", lambda link, form, calibration=None: MadeUpStage(links.index(link)))
    delays, slews = model.evaluate(arc, "rise", [5e-15], [100e-12], "extended")

    # hand: each stage sees the next one's input capacitance and the slew the last one gave
    slew, total, expected = 100e-12, 0.0, []
    for number, load in enumerate((3e-15, 4e-15, 5e-15)):
        expected.append((number, load, slew))
        total += (number + 1) * 1e-11 + 0.1 * slew + 1e3 * load
        slew = 0.5 * slew + (number + 1) * 1e-12
    assert seen == [pytest.approx(item) for item in expected]
    assert delays[0] == pytest.approx(total) and slews[0] == pytest.approx(slew)


@pytest.mark.parametrize("base, error, written", [
    (0.1, lambda value: value / (1 - 0.02749), True), (0.1, lambda value: value / (1 - 0.02751), False),
    (0.1, lambda value: value / (1 + 0.02749), True), (0.1, lambda value: value / (1 + 0.02751), False),
    (0.01, lambda value: value - 0.001099, True), (0.01, lambda value: value - 0.001101, False),
    (0.01, lambda value: value + 0.001099, True), (0.01, lambda value: value + 0.001101, False),
])
def test_multi_state_pin_acceptance_just_inside_and_past(kit, tmp_path, monkeypatch, base, error, written):
    # The formula gives base everywhere; SPICE differs at one point of one of B1's three states
    print(f"variants: a21oi_1 B1 when A1&!A2 moved at 0.5 ns and 0.1 pF from {base * 1e3:g} ps")
    flat = lambda slew, load: base
    moved = {("B1 to Y when A1&!A2", "fall", 0.5, 0.1): error}
    rows = cell_rows(kit, "sg13g2_a21oi_1", flat, moved)
    stub_cell(kit, monkeypatch, "sg13g2_a21oi_1", flat, rows)
    written_cells, left_out = variants.write(kit, "tt", ["sg13g2_a21oi_1"], "formula", tmp_path, log=print)
    assert (written_cells == ["sg13g2_a21oi_1"]) is written
    if not written:
        row = left_out[0]
        assert (row["arc"], row["table"], row["slew_ns"], row["load_pf"]) == ("B1 to Y when A1&!A2", "cell_fall", 0.5, 0.1)
        assert 1.0 <= row["share_of_bound"] <= 1.001
