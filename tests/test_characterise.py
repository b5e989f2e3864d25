# Direct ngspice characterisation
import csv
from dataclasses import dataclass

import pytest

from plumbdelay import characterise, spice
from plumbdelay.characterise import Arc, CharError

INV = Arc("sg13g2_inv_2", "A", "Y", "negative_unate", {}, "")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Cache, run folders and results under tmp_path."""
    monkeypatch.setattr(characterise, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "run" / "char")
    monkeypatch.setattr(characterise, "CHAR", tmp_path / "char")
    return tmp_path


@dataclass
class Header:
    lower: float
    upper: float
    derate: float
    time_unit: float = 1e-9

    def slew_span(self, edge):
        return (self.upper - self.lower) / 100


def test_ramp_of_a_table_slew():
    print("ramp: 0.6 ns at 20-80 % and derate 1 is a 1.0 ns swing")
    assert characterise.ramp(0.6, Header(20, 80, 1.0), "rise") == pytest.approx(1.0e-9)
    print("ramp: 0.6 ns at 20-80 % and derate 0.5 is a 0.5 ns swing")
    assert characterise.ramp(0.6, Header(20, 80, 0.5), "fall") == pytest.approx(0.5e-9)
    print("ramp: 0.3 ns at 10-90 % and derate 1 is a 0.375 ns swing")
    assert characterise.ramp(0.3, Header(10, 90, 1.0), "rise") == pytest.approx(0.375e-9)


def test_ramp_reads_the_kit_header(kit):
    header = kit.header("tt")
    print(f"ramp: kit thresholds {header.slew_levels('rise')}, derate {header.derate}")
    assert characterise.ramp(0.6, header, "rise") == pytest.approx(1.0e-9)


def test_deck_fill_leaves_no_placeholder(kit):
    print("deck: inv_2 at two points")
    text = characterise.deck_text(kit, "tt", kit.header("tt"), INV, [(0.0186, 0.001), (2.5074, 0.6)])
    assert text.startswith("* sg13g2_inv_2 A to Y at mos_tt")
    assert not spice.PLACEHOLDER.search(text)
    assert "Xdut out in vdd 0 sg13g2_inv_2" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text and str(kit.root) not in text
    assert "val=0.6 rise=1 targ v(out) val=0.6 fall=1" in text


def test_deck_ties_side_inputs_in_port_order(kit):
    arc = Arc("sg13g2_nand3_1", "B", "Y", "negative_unate", {"A": 1, "C": 1}, "A&C")
    ports = kit.subckt("sg13g2_nand3_1").ports
    print(f"deck: nand3_1 ports {ports}")
    nets = characterise.nets(kit.subckt("sg13g2_nand3_1"), arc).split()
    expected = {"Y": "out", "B": "in", "A": "vdd", "C": "vdd", "VDD": "vdd", "VSS": "0"}
    assert nets == [expected[port] for port in ports]
    with pytest.raises(CharError, match="input C has no level"):
        characterise.nets(kit.subckt("sg13g2_nand3_1"), Arc("sg13g2_nand3_1", "B", "Y", "negative_unate", {"A": 1}))


def test_arcs_from_the_netlist(kit):
    print("arcs: inv_2, nand3_1 and mux2_1")
    assert characterise.arcs(kit, "sg13g2_inv_2") == [INV]
    nand = characterise.arcs(kit, "sg13g2_nand3_1")
    assert [(a.pin, a.when) for a in nand] == [("A", "B&C"), ("B", "A&C"), ("C", "A&B")]
    select = [a for a in characterise.arcs(kit, "sg13g2_mux2_1") if a.pin == "S"]
    assert sorted(a.sense for a in select) == ["negative_unate", "positive_unate"]
    with pytest.raises(CharError, match="sense"):
        Arc("sg13g2_inv_2", "A", "Y", "non_unate")


@pytest.mark.parametrize("cell, scale", [("sg13g2_inv_2", 1.0), ("sg13g2_nand3_1", 6.0), ("sg13g2_nor2_2", 2.0)])
def test_settle_window_scales_with_the_weakest_output_path(kit, cell, scale):
    print(f"settle: {cell} against inv_2")
    arc = characterise.arcs(kit, cell)[0]
    assert characterise.drive_scale(kit, arc) == pytest.approx(scale)
    assert characterise.settle_window(0.6e-12, scale) == pytest.approx(0.5e-9 + 4.8e-9 * scale)


def session_rows(level_after=0.0, delay=1.5e-11, count=1):
    rows = []
    for k in range(count):
        rows.append([f"rise{k}", delay, 7e-12, 1.2, level_after])
        rows.append([f"fall{k}", delay + 1e-12, 8e-12, level_after, 1.2])
    return rows


def test_parse_converts_to_table_units(kit):
    print("parse: one point, both edges")
    measured = characterise.parse("deck.sp", session_rows(), [(0.0186, 0.001)], INV, 1.2)[(0.0186, 0.001)]
    assert measured == {"rise": [1.5e-11, 7e-12], "fall": [1.6e-11, 8e-12]}
    entry = characterise.table_values(INV, kit.header("tt"), measured)
    assert entry["cell_fall"] == pytest.approx(0.015) and entry["cell_rise"] == pytest.approx(0.016)
    assert entry["fall_transition"] == pytest.approx(0.007) and entry["rise_transition"] == pytest.approx(0.008)


@pytest.mark.parametrize("level, fails", [(0.0239, False), (0.0241, True)])
def test_output_must_settle_within_two_percent(kit, level, fails):
    print(f"parse: output at {level} V before the falling input")
    args = ("build/run/chunk-0/arc.sp", session_rows(level), [(0.0186, 0.001)], INV, 1.2)
    if fails:
        with pytest.raises(CharError, match="build/run/chunk-0/arc.sp.*not settled"):
            characterise.parse(*args)
    else:
        characterise.parse(*args)


@pytest.mark.parametrize("rows", [
    [["rise0", 1.5e-11, 7e-12, 1.2, 0.0]],
    [["rise0", 1.5e-11, 7e-12, 1.2], ["fall0", 1.6e-11, 8e-12, 0.0, 1.2]],
    [["rise0", float("nan"), 7e-12, 1.2, 0.0], ["fall0", 1.6e-11, 8e-12, 0.0, 1.2]],
])
def test_missing_or_garbled_result_fails_with_the_deck(kit, rows):
    print(f"parse: rows {rows}")
    with pytest.raises(CharError, match="chunk-3/arc.sp"):
        characterise.parse("chunk-3/arc.sp", rows, [(0.0186, 0.001)], INV, 1.2)


def test_positive_unate_arc_swaps_the_output_edges(kit):
    print("table values: buffer, rising input gives the rising output")
    buffer = Arc("sg13g2_buf_8", "A", "X", "positive_unate")
    entry = characterise.table_values(buffer, kit.header("tt"), {"rise": [2e-11, 1e-11], "fall": [3e-11, 4e-11]})
    assert entry == pytest.approx({"cell_rise": 0.02, "rise_transition": 0.01,
                                   "cell_fall": 0.03, "fall_transition": 0.04})


@pytest.mark.parametrize("text", ['{"measured": {"rise": [1e-11, 2e-12]}}', "{", '{"measured": {"rise": [1, "x"], "fall": [1, 2]}}'])
def test_garbled_cache_entry_fails_with_its_path(build, text):
    print(f"cache: entry {text}")
    path = characterise._cache_path("ab" + "0" * 62)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CharError, match=str(path)):
        characterise.cached("ab" + "0" * 62)


def test_chunks_deal_points_round_robin():
    print("chunks: five points over two and over eight sessions")
    assert characterise.chunks([1, 2, 3, 4, 5], 2) == [[1, 3, 5], [2, 4]]
    assert characterise.chunks([1, 2], 8) == [[1], [2]]


def test_failing_deck_names_the_deck_and_caches_nothing(kit, build, monkeypatch):
    print("simulate: a deck that measures a missing node")
    real = characterise.deck_text
    monkeypatch.setattr(characterise, "deck_text",
                        lambda *args: real(*args).replace("targ v(out) val=0.6 fall=1", "targ v(nonode) val=0.6 fall=1"))
    with pytest.raises(spice.SpiceError, match="chunk-0/arc.sp"):
        characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468)], workers=1)
    assert not list((build / "cache").rglob("*.json"))


def test_garbled_deck_names_the_deck(kit, build):
    print("session: a deck with an unknown command")
    text = characterise.deck_text(kit, "tt", kit.header("tt"), INV, [(0.0966, 0.0468)])
    with pytest.raises(spice.SpiceError, match="garbled/arc.sp"):
        characterise._session(kit, text.replace("tran $&step", "trann $&step"), build / "garbled", 1)


def test_real_points_then_cache(kit, build):
    print("simulate: inv_2 at tt, two points in one session")
    lines = []
    first = characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468), (0.174, 0.0468)], workers=1, log=lines.append)
    print(lines[-1])
    assert "2 points run, 0 cached" in lines[-1]
    assert (build / "run" / "char" / "tt" / "sg13g2_inv_2" / "A" / "chunk-0" / "arc.sp").exists()

    # Check the values against each other and a rough hand estimate
    point = first[(0.0966, 0.0468)]
    for value in point.values():
        assert 0.02 < value < 0.5
    assert point["cell_fall"] < point["cell_rise"]
    assert first[(0.174, 0.0468)]["cell_fall"] > point["cell_fall"]

    # Run only the point not yet cached
    print("simulate: the same two points and one more")
    again = characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468), (0.174, 0.0468), (0.0966, 0.078)],
                                  workers=1, log=lines.append)
    print(lines[-1])
    assert "1 points run, 2 cached" in lines[-1]
    assert again[(0.0966, 0.0468)] == point


def test_characterise_writes_and_loads_the_csv(kit, build, monkeypatch):
    print("characterise: a 2 x 1 grid from stored values")
    from plumbdelay.kit import Grid
    monkeypatch.setattr(characterise.indexes, "grid_for", lambda *args: Grid((0.1, 0.2), (0.01,), "t"))
    monkeypatch.setattr(characterise, "simulate", lambda kit, corner, arc, points, *rest: {
        point: {"cell_fall": 0.01, "fall_transition": 0.02, "cell_rise": 0.03, "rise_transition": 0.04}
        for point in points})
    path = characterise.characterise(kit, "tt", "sg13g2_inv_2", log=print)
    assert path == build / "char" / "tt" / "sg13g2_inv_2.csv"
    rows = characterise.load("tt", "sg13g2_inv_2")
    assert len(rows) == 4
    assert [(r["input_edge"], r["output_edge"], r["delay_ns"]) for r in rows[:2]] == [
        ("rise", "fall", 0.01), ("fall", "rise", 0.03)]
    assert rows[0]["slew_ns"] == 0.1 and rows[0]["load_pf"] == 0.01


def test_missing_csv_fails_with_its_path(build):
    print("load: no CSV")
    with pytest.raises(CharError, match=str(build / "char" / "tt" / "sg13g2_inv_2.csv")):
        characterise.load("tt", "sg13g2_inv_2")


def test_garbled_csv_fails_with_its_path(build):
    print("load: a row with a word for a delay")
    path = build / "char" / "tt" / "sg13g2_inv_2.csv"
    path.parent.mkdir(parents=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(characterise.COLUMNS)
        writer.writerow(["sg13g2_inv_2", "A", "Y", "", "rise", "fall", "0.1", "0.01", "fast", "0.02"])
    with pytest.raises(CharError, match=f"{path}:2"):
        characterise.load("tt", "sg13g2_inv_2")
