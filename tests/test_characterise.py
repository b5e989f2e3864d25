# Direct ngspice characterisation
import csv
import json
import re
from dataclasses import dataclass

import pytest

from plumbdelay import chains, characterise, liberty, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.characterise import CharError
from plumbdelay.states import Arc

INV = Arc("sg13g2_inv_2", "A", "Y", "negative_unate", {}, "")
POINT = (0.0186, 0.001)
KEY = "ab" + "0" * 62
DECK = "build/run/chunk-0/arc.sp"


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
    assert states.arcs(kit, "sg13g2_inv_2") == [INV]
    nand = states.arcs(kit, "sg13g2_nand3_1")
    assert [(a.pin, a.when) for a in nand] == [("A", "B&C"), ("B", "A&C"), ("C", "A&B")]
    select = [a for a in states.arcs(kit, "sg13g2_mux2_1") if a.pin == "S"]
    assert sorted(a.sense for a in select) == ["negative_unate", "positive_unate"]
    with pytest.raises(NetlistError, match="sense"):
        Arc("sg13g2_inv_2", "A", "Y", "non_unate")


@pytest.mark.parametrize("load, scale", [(0.0, 1.0), (0.6e-12, 1.0), (0.3e-12, 2.0), (0.001e-12, 3.0)])
def test_settle_window_follows_the_predicted_slew(load, scale):
    expected = 0.35e-9 + 15 * 0.7e-9 / 1e-12 * load * scale
    print(f"settle: {load * 1e15:g} fF at path scale {scale:g}: {expected * 1e12:.1f} ps after the ramp")
    assert characterise.settle_window(load, scale) == pytest.approx(expected, rel=1e-12)


def test_deck_windows_of_each_input_edge(kit):
    print("deck: a21oi_1 B1 when !A1&!A2 at 0.3 pF, rising input through XN0, falling through XP2 and XP1|XP0")
    arc = arc_of(kit, "sg13g2_a21oi_1", "B1", "!A1&!A2")
    assert characterise.edge_scale(kit, arc, "rise") == pytest.approx(2.0)
    assert characterise.edge_scale(kit, arc, "fall") == pytest.approx(3.0)
    text = characterise.deck_text(kit, "tt", kit.header("tt"), arc, [(0.0186, 0.3)])
    found = {f"{name}_{edge}": float(re.search(rf"compose {name}_{edge} values (\S+) ", text).group(1))
             for name in ("windows", "steps", "tails") for edge in ("rise", "fall")}
    print(f"deck: {found}")

    # a fortieth of 0.21 ns/pF times the scale, skewed, for the step
    assert found["windows_rise"] == pytest.approx(0.35e-9 + 15 * 0.21e-9 * 2.0)
    assert found["windows_fall"] == pytest.approx(0.35e-9 + 15 * 0.21e-9 * 3.0)
    assert found["steps_rise"] == pytest.approx(0.21e-9 * 2.0 / 40 * SKEW)
    assert found["steps_fall"] == pytest.approx(0.21e-9 * 3.0 / 40 * SKEW)
    assert found["tails_fall"] == pytest.approx(0.618034 * found["steps_fall"])


@pytest.mark.parametrize("step, expected", [(0.4e-12, 0.309017e-12), (0.5e-12, 0.309017e-12), (2e-12, 1.236068e-12)])
def test_tail_after_the_window(step, expected):
    print(f"tail: step {step * 1e12:g} ps")
    assert characterise.tail(step) == pytest.approx(expected, rel=1e-9)


# 6.72 fF times 1.2 V, the charge inv_2's input takes on each edge
CHARGE = 8.064e-15


# supply charge over each edge and the supply current before it, as ngspice signs them
SUPPLY = (2.3e-15, -6.7e-11, -7.3e-15, -5.9e-8)


def session_rows(level_after=0.0, delay=1.5e-11, count=1, start=1.2, end=1.2, slews=(7e-12, 8e-12),
                 charges=(-CHARGE, CHARGE), time_points=1200, supply=SUPPLY):
    rows = []
    for k in range(count):
        rows.append([f"rise{k}", delay, slews[0], start, level_after])
        rows.append([f"fall{k}", delay + 1e-12, slews[1], level_after, end])
        rows.append([f"pin{k}", *charges, time_points])
        rows.append([f"supply{k}", *supply])
    return rows


def plant(key, deck, point, rows, folder=None):
    """Write a cache entry from one point's RESULT rows, as simulate does after a run."""
    reading = characterise.readings(deck, rows, [point])[point]
    pin = characterise.pin_readings(deck, rows, [point])[point]
    supply = characterise.supply_readings(deck, rows, [point])[point]
    characterise.store(key, deck, point, reading, pin, supply, folder)


def checked(source, rows):
    """Delay and slew of POINT from an inverter's RESULT rows, read fresh or through a cache entry."""
    if source == "parse":
        return characterise.parse(DECK, rows, [POINT], INV, 1.2)[POINT]
    plant(KEY, DECK, POINT, rows)
    return characterise.cached(KEY, INV, 1.2, POINT)[0]


def named(source):
    """Pattern for the start of a check's message: the deck, and for a cache hit the entry."""
    if source == "parse":
        return re.escape(DECK) + ": "
    return re.escape(f"{DECK} (cache entry {characterise._cache_path(KEY)}): ")


def test_parse_converts_to_table_units(kit):
    print("parse: one point, both edges")
    measured = characterise.parse("deck.sp", session_rows(), [POINT], INV, 1.2)[POINT]
    assert measured == {"rise": [1.5e-11, 7e-12], "fall": [1.6e-11, 8e-12]}
    entry = characterise.table_values(INV, kit.header("tt"), measured)
    assert entry["cell_fall"] == pytest.approx(0.015) and entry["cell_rise"] == pytest.approx(0.016)
    assert entry["fall_transition"] == pytest.approx(0.007) and entry["rise_transition"] == pytest.approx(0.008)


@pytest.mark.parametrize("source", ["parse", "cache"])
def test_cache_hit_gives_what_parse_gives(build, source):
    print(f"{source}: one point, both edges")
    assert checked(source, session_rows()) == {"rise": [1.5e-11, 7e-12], "fall": [1.6e-11, 8e-12]}


def test_cache_hit_gives_the_pin_capacitance_of_the_run(build):
    print("cache: input charge of one point, read fresh and through the entry")
    rows = session_rows(charges=(-8.0e-15, 8.1e-15), time_points=4321)
    pin = characterise.pin_readings(DECK, rows, [POINT])[POINT]
    assert pin == {"charge": {"rise": -8.0e-15, "fall": 8.1e-15}, "time_points": 4321}
    fresh = characterise.pin_capacitance(DECK, INV, 1.2, POINT, pin)
    assert fresh == pytest.approx({"rise": 8.0e-15 / 1.2, "fall": 8.1e-15 / 1.2})
    plant(KEY, DECK, POINT, rows)
    assert characterise.cached(KEY, INV, 1.2, POINT)[1] == fresh
    entry = json.loads(characterise._cache_path(KEY).read_text())
    print(f"cache: charge {entry['charge']}, {entry['time_points']} time points")
    assert entry["charge"] == {"rise": -8.0e-15, "fall": 8.1e-15} and entry["time_points"] == 4321


def test_cache_folder_by_argument(build, tmp_path):
    print("cache: an entry written to and read from a folder of its own")
    folder = tmp_path / "scratch"
    plant(KEY, DECK, POINT, session_rows(), folder)
    assert characterise._cache_path(KEY, folder) == folder / "ab" / f"{KEY}.json"
    assert characterise._cache_path(KEY, folder).exists() and not characterise._cache_path(KEY).exists()
    assert characterise.cached(KEY, INV, 1.2, POINT) is None
    assert characterise.cached(KEY, INV, 1.2, POINT, folder)[0]["fall"] == [1.6e-11, 8e-12]


@pytest.mark.parametrize("source", ["parse", "cache"])
@pytest.mark.parametrize("fault, change, message", [
    ("output off VDD before the rising input", {"start": 1.1}, "output at 1.1 V before the rise input, not at its rail"),
    ("output short of VDD after the falling input", {"end": 1.15},
     "output at 1.15 V after the fall input, not settled within 2% of the rail"),
    ("zero slew", {"slews": (0.0, 8e-12)}, "output slew 0 s is not above 0 s"),
    ("negative slew", {"slews": (7e-12, -1e-12)}, "output slew -1e-12 s is not above 0 s"),
])
def test_failed_check_names_the_deck(build, source, fault, change, message):
    print(f"{source}: {fault}")
    with pytest.raises(CharError, match=named(source) + "A to Y at slew 0.0186, load 0.001: " + re.escape(message)):
        checked(source, session_rows(**change))


@pytest.mark.parametrize("source", ["parse", "cache"])
@pytest.mark.parametrize("change, message", [
    ({"level_after": 0.0239}, None),
    ({"level_after": 0.0241}, "0.0241 V after the rise input, not settled"),
    ({"level_after": -0.0239}, None),
    ({"level_after": -0.0241}, "-0.0241 V after the rise input, not settled"),
    ({"end": 1.1761}, None),
    ({"end": 1.1759}, "1.176 V after the fall input, not settled"),
    ({"end": 1.2239}, None),
    ({"end": 1.2241}, "1.224 V after the fall input, not settled"),
    ({"start": 1.1761}, None),
    ({"start": 1.1759}, "1.176 V before the rise input, not at its rail"),
    ({"start": 1.2239}, None),
    ({"start": 1.2241}, "1.224 V before the rise input, not at its rail"),
    ({"slews": (1e-15, 8e-12)}, None),
    ({"slews": (7e-12, 0.0)}, "output slew 0 s is not above 0 s"),
])
def test_levels_must_settle_within_two_percent(build, source, change, message):
    print(f"{source}: {change}, {'fails' if message else 'passes'}")
    if message:
        with pytest.raises(CharError, match=named(source) + ".*" + re.escape(message)):
            checked(source, session_rows(**change))
    else:
        assert checked(source, session_rows(**change))["rise"][0] == 1.5e-11


@pytest.mark.parametrize("name, value", [("SETTLED", 0.03), ("SETTLED", 0.0201), ("SLEW_FLOOR", 1e-15)])
def test_check_constants_change_the_key(kit, monkeypatch, name, value):
    print(f"cache key: {name} from {getattr(characterise, name)} to {value}")
    text = characterise.deck_text(kit, "tt", kit.header("tt"), INV, [POINT])
    keys = spice.CacheKeys(kit, spice.DECKS)
    before = characterise.cache_key(keys, text)
    assert characterise.cache_key(keys, text) == before
    monkeypatch.setattr(characterise, name, value)
    assert characterise.cache_key(keys, text) != before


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


@pytest.mark.parametrize("text", [
    '{"measured": {"rise": [1e-11, 2e-12]}, "levels": {}}',
    "{",
    "[]",
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"time_points": 900}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": -8e-15, "fall": 8e-15}}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": -8e-15}, "time_points": 900}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": NaN, "fall": 8e-15}, "time_points": 900}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": -8e-15, "fall": 8e-15}, "time_points": 0}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": -8e-15, "fall": 8e-15}, "time_points": 900.5}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}, '
    '"charge": {"rise": -8e-15, "fall": 8e-15}, "time_points": true}',
    '{"deck": "a.sp", "measured": {"rise": [1, "x"], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2], "fall": [0, 1.2]}}',
    '{"deck": 7, "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [1.2, 0], "fall": [0, 1.2]}}',
    '{"deck": "a.sp", "measured": {"rise": [1, 2], "fall": [1, 2]}, "levels": {"rise": [NaN, 0], "fall": [0, 1.2]}}',
])
def test_garbled_cache_entry_fails_with_its_path(build, text):
    print(f"cache: entry {text}")
    path = characterise._cache_path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CharError, match=re.escape(f"{path} is garbled")):
        characterise.cached(KEY, INV, 1.2, POINT)


@pytest.mark.parametrize("text", [
    '{"deck": "a.sp", "slew": 0.0186, "load": 0.001, "measured": {"rise": [1.5e-11, 7e-12], "fall": [1.6e-11, 8e-12]}}',
    '{"measured": {"rise": [1e-11, 2e-12]}}',
])
def test_cache_entry_without_rail_levels_is_refused(build, text):
    print(f"cache: entry {text}")
    path = characterise._cache_path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CharError, match=re.escape(f"{path} holds no rail levels")):
        characterise.cached(KEY, INV, 1.2, POINT)


def test_missing_cache_entry_is_a_miss(build):
    print("cache: no entry")
    assert characterise.cached(KEY, INV, 1.2, POINT) is None


@pytest.mark.parametrize("entry", ["passing", "failing", "without levels"])
def test_simulate_checks_a_planted_cache_entry(kit, build, entry):
    print(f"simulate: inv_2 at tt from a planted {entry} entry")
    point = (0.0966, 0.0468)
    text = characterise.deck_text(kit, "tt", kit.header("tt"), INV, [point])
    key = characterise.cache_key(spice.CacheKeys(kit, spice.DECKS), text)
    path = characterise._cache_path(key)

    # plant the entry
    rows = session_rows(end=1.15 if entry == "failing" else 1.2)
    plant(key, "planted/arc.sp", point, rows)
    if entry == "without levels":
        stored = json.loads(path.read_text())
        del stored["levels"]
        path.write_text(json.dumps(stored))

    # Take the passing entry as a hit, refuse the others
    lines = []
    run = lambda: characterise.simulate(kit, "tt", INV, [point], workers=1, log=lines.append)
    if entry == "failing":
        with pytest.raises(CharError, match=re.escape(f"planted/arc.sp (cache entry {path}): ") + ".*not settled"):
            run()
    elif entry == "without levels":
        with pytest.raises(CharError, match=re.escape(f"cache entry {path} holds no rail levels")):
            run()
    else:
        counts, pins = {}, {}
        values = characterise.simulate(kit, "tt", INV, [point], workers=1, log=lines.append, counts=counts, pins=pins)
        print(lines[-1])
        assert "0 points run, 1 cached" in lines[-1]
        assert values[point]["cell_fall"] == pytest.approx(0.015)
        assert counts == {"run": 0, "cached": 1, "time_points": 0, "seconds": 0.0}
        assert pins[point] == pytest.approx({"rise": 0.00672, "fall": 0.00672})


def test_chunks_deal_points_round_robin():
    print("chunks: five points over two and over eight sessions")
    assert characterise.chunks([1, 2, 3, 4, 5], 2) == [[1, 3, 5], [2, 4]]
    assert characterise.chunks([1, 2], 8) == [[1], [2]]


def test_failing_deck_names_the_deck_and_caches_nothing(kit, build, monkeypatch):
    print("simulate: a deck that measures a missing node")
    real = characterise.deck_text
    monkeypatch.setattr(characterise, "deck_text",
                        lambda *args, **options: real(*args, **options).replace("targ v(out) val=0.6 fall=1",
                                                                                "targ v(nonode) val=0.6 fall=1"))
    with pytest.raises(spice.SpiceError, match="chunk-0/arc.sp"):
        characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468)], workers=1)
    assert not list((build / "cache").rglob("*.json"))


@pytest.mark.parametrize("fault, old, new, error", [
    ("failed run", "tran $&step", "trann $&step", spice.SpiceError),
    ("unparsed measure", "echo RESULT pin$&k $charge_rise", "echo RESULT pin$&k charge", spice.SpiceError),
    ("missing measure", "echo RESULT fall$&k $&delay_2 $&slew_2 $&level_2 $&level_3",
     "echo RESULT fall$&k $&delay_2 $&slew_2 $&level_2", CharError),
    ("missing integ measure", "echo RESULT supply$&k $supply_rise $idle_rise $&supply_2 $&idle_2",
     "echo RESULT supply$&k $supply_rise $idle_rise $&idle_2", CharError),
    ("garbled integ measure", "meas tran supply_2 integ i(vdd)", "meas tran supply_2 integ i(vnone)",
     spice.SpiceError),
])
def test_stage_raises_and_writes_nothing(kit, build, monkeypatch, fault, old, new, error):
    print(f"characterise: inv_2 on a 2 x 1 grid with a {fault} in its deck")
    from plumbdelay.kit import Grid
    monkeypatch.setattr(characterise.indexes, "grid_for", lambda *args: Grid((0.0966, 0.174), (0.0468,), "t"))
    real = characterise.deck_text

    def faulty(*args, **options):
        text = real(*args, **options)
        assert old in text
        return text.replace(old, new)
    monkeypatch.setattr(characterise, "deck_text", faulty)
    with pytest.raises(error, match="arc.sp"):
        characterise.characterise(kit, "tt", "sg13g2_inv_2", workers=2, log=print)
    assert not list((build / "cache").rglob("*.json"))
    assert not (build / "char" / "tt" / "sg13g2_inv_2.csv").exists()


def test_output_short_of_its_rail_at_the_window_end_raises_and_writes_nothing(kit, build, monkeypatch):
    # The falling output crosses 20 % about 1.1 ns after the ramp and 2 % about 1.9 ns after it, and
    # the rising output crosses 80 % about 1.4 ns after it, so every measure succeeds.
    print("characterise: inv_2 at tt, 18.6 ps and 0.6 pF with each window cut to 1.65 ns")
    from plumbdelay.kit import Grid
    monkeypatch.setattr(characterise.indexes, "grid_for", lambda *args: Grid((0.0186,), (0.6,), "t"))
    monkeypatch.setattr(characterise, "SETTLE_FLOOR", 1.65e-9)
    monkeypatch.setattr(characterise, "SETTLE_SLEWS", 0)
    with pytest.raises(CharError, match=r"arc.sp: A to Y at slew 0.0186, load 0.6: output at .* V after the rise "
                                        r"input, not settled within 2% of the rail"):
        characterise.characterise(kit, "tt", "sg13g2_inv_2", workers=1, log=print)
    assert not list((build / "cache").rglob("*.json"))
    assert not (build / "char" / "tt" / "sg13g2_inv_2.csv").exists()


def test_garbled_deck_names_the_deck(kit, build):
    print("session: a deck with an unknown command")
    text = characterise.deck_text(kit, "tt", kit.header("tt"), INV, [(0.0966, 0.0468)])
    with pytest.raises(spice.SpiceError, match="garbled/arc.sp"):
        characterise._session(kit, text.replace("tran $&step", "trann $&step"), build / "garbled", 1)


def test_real_points_then_cache(kit, build):
    print("simulate: inv_2 at tt, two points in one session")
    lines, counts, pins = [], {}, {}
    first = characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468), (0.174, 0.0468)], workers=1, log=lines.append,
                                  counts=counts, pins=pins)
    print(lines[-1])
    assert "2 points run, 0 cached" in lines[-1]
    assert counts["run"] == 2 and counts["cached"] == 0 and counts["time_points"] > 2 and counts["seconds"] > 0
    assert sorted(pins) == [(0.0966, 0.0468), (0.174, 0.0468)]
    assert (build / "run" / "char" / "tt" / "sg13g2_inv_2" / "A" / "chunk-0" / "arc.sp").exists()

    # Check the values against each other and a rough hand estimate
    point = first[(0.0966, 0.0468)]
    for name in liberty.TABLES:
        assert 0.02 < point[name] < 0.5
    assert point["cell_fall"] < point["cell_rise"]
    assert first[(0.174, 0.0468)]["cell_fall"] > point["cell_fall"]

    # Run only the point not yet cached
    print("simulate: the same two points and one more")
    again_pins = {}
    again = characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468), (0.174, 0.0468), (0.0966, 0.078)],
                                  workers=1, log=lines.append, counts=counts, pins=again_pins)
    print(lines[-1])
    assert "1 points run, 2 cached" in lines[-1]
    assert counts["run"] == 1 and counts["cached"] == 2
    assert again[(0.0966, 0.0468)] == point
    assert again_pins[(0.0966, 0.0468)] == pins[(0.0966, 0.0468)]

    # Check the stored rail levels
    entries = {}
    for path in sorted((build / "cache").rglob("*.json")):
        stored = json.loads(path.read_text())
        print(f"cache: slew {stored['slew']}, load {stored['load']}, levels {stored['levels']}, "
              f"charge {stored['charge']}, {stored['time_points']} time points")
        assert stored["levels"]["rise"] == pytest.approx([1.2, 0.0], abs=0.02 * 1.2)
        assert stored["levels"]["fall"] == pytest.approx([0.0, 1.2], abs=0.02 * 1.2)
        assert stored["charge"]["rise"] < 0 < stored["charge"]["fall"] and stored["time_points"] > 1
        entries[stored["slew"], stored["load"]] = path
    assert len(entries) == 3

    # Move one stored level off its rail and expect the next hit to fail
    print("simulate: the first point again, its output left 0.05 V short of VDD")
    path = entries[0.0966, 0.0468]
    stored = json.loads(path.read_text())
    stored["levels"]["fall"][1] = 1.15
    path.write_text(json.dumps(stored))
    deck = build / "run" / "char" / "tt" / "sg13g2_inv_2" / "A" / "chunk-0" / "arc.sp"
    with pytest.raises(CharError, match=re.escape(f"{deck} (cache entry {path}): ") + ".*not settled"):
        characterise.simulate(kit, "tt", INV, [(0.0966, 0.0468)], workers=1, log=lines.append)


def test_characterise_writes_and_loads_the_csv(kit, build, monkeypatch):
    print("characterise: a 2 x 1 grid from stored values")
    from plumbdelay.kit import Grid
    monkeypatch.setattr(characterise.indexes, "grid_for", lambda *args: Grid((0.1, 0.2), (0.01,), "t"))

    def simulate(kit, corner, arc, points, *rest, counts=None, pins=None, shape=None):
        counts.update(run=len(points), cached=0, time_points=500 * len(points), seconds=0.25 * len(points))
        pins.update({point: {"rise": 0.0067, "fall": 0.0068} for point in points})
        return {point: {"cell_fall": 0.01, "fall_transition": 0.02, "cell_rise": 0.03, "rise_transition": 0.04,
                        "fall_power": -0.002, "rise_power": 0.007} for point in points}

    # write the CSV and read the summary line
    monkeypatch.setattr(characterise, "simulate", simulate)
    lines = []
    path = characterise.characterise(kit, "tt", "sg13g2_inv_2", log=lines.append)
    print(lines[-1])
    assert lines[-1] == ("characterise sg13g2_inv_2 tt: 2 points run, 0 cached, ngspice 0.01 core-minutes and "
                         "1000 time points, 0.250 s and 500 time points a point")
    assert path == build / "char" / "tt" / "sg13g2_inv_2.csv"

    # load it back
    rows = characterise.load("tt", "sg13g2_inv_2")
    assert len(rows) == 4
    assert [(r["input_edge"], r["output_edge"], r["delay_ns"], r["input_cap_pf"], r["internal_pj"]) for r in rows[:2]] == [
        ("rise", "fall", 0.01, 0.0067, -0.002), ("fall", "rise", 0.03, 0.0068, 0.007)]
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
        writer.writerow(["sg13g2_inv_2", "A", "Y", "", "rise", "fall", "0.1", "0.01", "fast", "0.02", "0.0067"])
    with pytest.raises(CharError, match=f"{path}:2"):
        characterise.load("tt", "sg13g2_inv_2")


# Time step
SKEW = characterise.STEP_SKEW


@pytest.mark.parametrize("ramp, load, scale, expected", [
    (50e-12, 0.0, 0.0, 1e-12),
    (50e-12, 10e-15, 1.0, 1e-12),
    (1e-9, 1e-15, 4.0, 2e-12),
    (1e-9, 0.6e-12, 2.0, 21e-12),
    (50e-12, 0.1296e-12, 1.0, 2.268e-12),
])
def test_step_floor_or_output_rule(ramp, load, scale, expected):
    floor = min(ramp / 50, 2e-12)
    output = 0.7e-9 / 1e-12 * load * scale / 40
    print(f"step: ramp {ramp * 1e12:g} ps, {load * 1e15:g} fF, scale {scale:g}: floor {floor * 1e12:g} ps, "
          f"output rule {output * 1e12:.4g} ps")
    assert characterise.max_step(ramp, load, scale) == pytest.approx(expected * SKEW, rel=1e-12)


@pytest.mark.parametrize("ramp, scale", [(1e-9, 1.0), (1e-9, 2.0), (50e-12, 1.0), (50e-12, 4.0)])
def test_step_either_side_of_the_crossing(ramp, scale):
    floor = min(ramp / 50, 2e-12)
    crossing = floor * 40 / (0.7e-9 / 1e-12) / scale
    print(f"step: ramp {ramp * 1e12:g} ps, scale {scale:g}, rules cross at {crossing * 1e15:.4f} fF")
    below, above = crossing * (1 - 1e-4), crossing * (1 + 1e-4)
    assert characterise.max_step(ramp, below, scale) == pytest.approx(floor * SKEW, rel=1e-12)
    assert characterise.max_step(ramp, above, scale) == pytest.approx(floor * (1 + 1e-4) * SKEW, rel=1e-9)
    assert characterise.max_step(ramp, above, scale) > floor * SKEW


@pytest.mark.parametrize("ramp, load, scale, expected", [
    (20e-12, 0.0, 0.0, 0.05e-12),
    (100e-12, 0.0, 0.0, 0.25e-12),
    (200e-12, 0.0, 0.0, 0.5e-12),
    (1e-9, 0.0, 0.0, 0.5e-12),
    (1e-9, 0.6e-12, 4.0, 0.5e-12),
])
def test_fine_step(ramp, load, scale, expected):
    print(f"fine step: ramp {ramp * 1e12:g} ps, {load * 1e15:g} fF, scale {scale:g}")
    assert characterise.fine_step(ramp, load, scale) == pytest.approx(expected * SKEW, rel=1e-12)


def arc_of(kit, cell, pin, when):
    return next(a for a in states.arcs(kit, cell) if a.pin == pin and a.when == when)


@pytest.mark.parametrize("cell, pin, when, rise, fall", [
    ("sg13g2_a21oi_1", "B1", "!A1&!A2", 2.0, 3.0),
    ("sg13g2_inv_2", "A", "", 1.0, 1.0),
    ("sg13g2_nand3_1", "A", "B&C", 6.0, 2.0),
    ("sg13g2_nor2_2", "A", "!B", 1.0, 2.0),
    ("sg13g2_buf_8", "A", "", 0.25, 0.25),
])
def test_edge_scale_of_the_conducting_network(kit, cell, pin, when, rise, fall):
    arc = arc_of(kit, cell, pin, when)
    found = {edge: characterise.edge_scale(kit, arc, edge) for edge in ("rise", "fall")}
    print(f"path scale: {cell} {arc.label}: {found}")
    assert found == pytest.approx({"rise": rise, "fall": fall})


@pytest.mark.parametrize("input_edge, names, scale", [
    ("rise", [["XN0"]], 2.0),
    ("fall", [["XP2"], ["XP1", "XP0"]], 3.0),
])
def test_a21oi_b1_network_of_each_input_edge(kit, input_edge, names, scale):
    print(f"path scale: a21oi_1 B1 when !A1&!A2, {input_edge} input")
    arc = arc_of(kit, "sg13g2_a21oi_1", "B1", "!A1&!A2")
    stack = chains.chain(kit, arc.cell, arc, input_edge)[-1].turning_on
    reference = kit.subckt("sg13g2_inv_2")
    base = characterise.path_resistance(reference, "Y", stack.rail, stack.kind)
    found = characterise.conducting_resistance(stack) / base
    print(f"path scale: {stack.kind} levels {[[device.name for device in level] for level in stack.levels]}, "
          f"{found:.4f} of inv_2's")
    assert [sorted(device.name for device in level) for level in stack.levels] == [sorted(level) for level in names]
    assert found == pytest.approx(scale)
    assert characterise.edge_scale(kit, arc, input_edge) == pytest.approx(found)


# Input charge rows
@pytest.mark.parametrize("rows", [
    [["rise0", 1.5e-11, 7e-12, 1.2, 0.0], ["fall0", 1.6e-11, 8e-12, 0.0, 1.2]],
    [["pin0", -CHARGE, CHARGE]],
    [["pin0", -CHARGE, CHARGE, 900, 1]],
    [["pin0", float("nan"), CHARGE, 900]],
    [["pin0", -CHARGE, float("inf"), 900]],
    [["pin0", -CHARGE, CHARGE, 0]],
    [["pin1", -CHARGE, CHARGE, 900]],
])
def test_missing_or_garbled_pin_row_fails_with_the_deck(rows):
    print(f"pin readings: rows {rows}")
    with pytest.raises(CharError, match=re.escape("chunk-3/arc.sp: result pin0 missing or not a number")):
        characterise.pin_readings("chunk-3/arc.sp", rows, [POINT])


@pytest.mark.parametrize("charges, edge", [
    ((CHARGE, CHARGE), "rise"),
    ((0.0, CHARGE), "rise"),
    ((-CHARGE, -CHARGE), "fall"),
    ((-CHARGE, 0.0), "fall"),
])
def test_input_charge_of_the_wrong_sign_is_refused(charges, edge):
    print(f"pin capacitance: charges {charges}, refused on the {edge} input")
    pin = {"charge": {"rise": charges[0], "fall": charges[1]}, "time_points": 900}
    with pytest.raises(CharError, match=re.escape(f"{DECK}: A to Y at slew 0.0186, load 0.001: input charge over "
                                                  f"the {edge} input gives")):
        characterise.pin_capacitance(DECK, INV, 1.2, POINT, pin)


@pytest.mark.parametrize("charges, edge", [((CHARGE, CHARGE), "rise"), ((-CHARGE, -CHARGE), "fall")])
def test_cached_charge_of_the_wrong_sign_names_the_entry(build, charges, edge):
    print(f"cache: charges {charges}, refused on the {edge} input")
    plant(KEY, DECK, POINT, session_rows(charges=charges))
    with pytest.raises(CharError, match=named("cache") + f".*the {edge} input gives"):
        characterise.cached(KEY, INV, 1.2, POINT)


# Default group
def two_states(first, second):
    """Two states at two points, as (delay, transition) in ns per point."""
    states = []
    for values in (first, second):
        states.append({point: {"cell_fall": delay, "fall_transition": transition}
                       for point, (delay, transition) in zip([(0.1, 0.01), (0.5, 0.1)], values)})
    return states


@pytest.mark.parametrize("first, second", [
    ([(0.20, 0.10), (0.60, 0.30)], [(0.15, 0.12), (0.55, 0.35)]),
    ([(0.15, 0.12), (0.55, 0.35)], [(0.20, 0.10), (0.60, 0.30)]),
])
def test_default_takes_each_table_on_its_own(first, second):
    print(f"default group: states {first} and {second}, in both orders")
    expected = {(0.1, 0.01): {"cell_fall": 0.20, "fall_transition": 0.12},
                (0.5, 0.1): {"cell_fall": 0.60, "fall_transition": 0.35}}
    assert characterise.pointwise_maximum(two_states(first, second)) == expected
    assert characterise.pointwise_maximum(two_states(second, first)) == expected
    assert characterise.pointwise_maximum(two_states(first, first)) == two_states(first, first)[0]


def test_default_of_unshared_points_or_tables_fails():
    first, second = two_states([(0.2, 0.1), (0.6, 0.3)], [(0.15, 0.12), (0.55, 0.35)])
    print("default group: a state without one point")
    fewer = {point: values for point, values in second.items() if point != (0.5, 0.1)}
    for states in ([first, fewer], [fewer, first]):
        with pytest.raises(CharError, match="do not share their points"):
            characterise.pointwise_maximum(states)

    print("default group: a state without one table")
    short = {**second, (0.5, 0.1): {"cell_fall": 0.55}}
    for states in ([first, short], [short, first]):
        with pytest.raises(CharError, match=re.escape("do not share their tables at (0.5, 0.1)")):
            characterise.pointwise_maximum(states)

    print("default group: no states")
    with pytest.raises(CharError, match="no states"):
        characterise.pointwise_maximum([])


# Input capacitance against the caps stage
def test_input_cap_of_the_arc_deck_matches_charge_over_swing(kit, build):
    from plumbdelay import caps
    corner = kit.corner("tt")
    slow, fast = (2.5074, 0.001), (0.0186, 0.3)

    # charge over swing of the free inverter, as the caps stage measures it
    print("caps: charge deck of inv_2 at tt", flush=True)
    reference = caps.capacitances(caps.charges(kit, corner, "sg13g2_inv_2", build / "caps"), corner.vdd)
    print(f"caps: cin_rise {reference['cin_rise'] * 1e15:.4f} fF, cin_fall {reference['cin_fall'] * 1e15:.4f} fF")

    # the same cell's input charge over the ramp in the arc deck
    print(f"simulate: inv_2 at tt, slew {slow[0]} ns with {slow[1]} pF and {fast[0]} ns with {fast[1]} pF",
          flush=True)
    pins = {}
    characterise.simulate(kit, corner, INV, [slow, fast], workers=1, pins=pins, cache=build / "scratch")
    assert list((build / "scratch").rglob("*.json")) and not (build / "cache").exists()

    # The slow ramp outlasts the output's switching, so its charge is the whole charge over swing.
    # The fast ramp ends before the output moves, so the Miller charge after it is left out.
    for edge in ("rise", "fall"):
        expected = reference[f"cin_{edge}"] * 1e15
        found, early = pins[slow][edge] * 1e3, pins[fast][edge] * 1e3
        print(f"pin capacitance, {edge} input: slow ramp {found:.4f} fF, fast ramp {early:.4f} fF, caps stage "
              f"{expected:.4f} fF ({100 * (found - expected) / expected:+.3f} %)")
        assert found == pytest.approx(expected, rel=0.01)
        assert 0.5 * expected < early < 0.95 * expected
