# Deck difference check
import csv
import json
from pathlib import Path

import pytest

from plumbdelay import bounds, deckdiff

FIXTURES = Path(__file__).resolve().parent / "fixtures"
REAL = FIXTURES / "signoff_spice_report.json"
BOUND = bounds.deck_bound()


def item(name, table, runs):
    return {"name": name, "status": "pass", "text": "", "gate": True, "table_ps": table, "ngspice_ps": runs}


def report(items, name="plumbdelay-spice"):
    return {"version": "1.6c", "name": name, "verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": items}}}


def write(tmp_path, content, file="report.json"):
    path = tmp_path / file
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def run(tmp_path, *paths, pending=""):
    table = tmp_path / "deck_difference.csv"
    listed = tmp_path / "pending"
    listed.write_text(pending)
    code = deckdiff.main([str(path) for path in paths] + ["--csv", str(table), "--pending", str(listed)])
    print(f"deckdiff exit {code}", flush=True)
    return code, table


def test_bound_is_the_deck_share_of_the_arc_bound():
    print(f"deck bound {BOUND}")
    assert (BOUND.pct, BOUND.ps) == (0.75, 0.3)


# Just inside and just past the bound, both signs, in the % regime (400 ps allows 3 ps) and in the
# ps regime (20 ps allows 0.3 ps, where 0.75 % would be 0.15 ps)
LIMITS = [(400.0, offset, code) for offset, code in ((2.999, 0), (-2.999, 0), (3.001, 1), (-3.001, 1))] + \
         [(20.0, offset, code) for offset, code in ((0.299, 0), (-0.299, 0), (0.301, 1), (-0.301, 1))]


@pytest.mark.parametrize("reference, offset, expected", LIMITS,
                         ids=[f"{r:g}ps{o:+g}" for r, o, _ in LIMITS])
def test_difference_at_the_bound(tmp_path, capsys, reference, offset, expected):
    print(f"limit: signoff {reference} ps, ours {offset:+} ps off")
    path = write(tmp_path, report([item("sg13g2_inv_2/tt/delay/A-Y/fall", reference + offset,
                                        [reference, reference])]))
    code, _ = run(tmp_path, path)
    out = capsys.readouterr().out
    print(out)
    assert code == expected
    assert ("beyond 0.75 % or 0.3 ps: plumbdelay-spice sg13g2_inv_2" in out) == bool(expected)


def test_real_report_reads_its_on_grid_items(tmp_path, capsys):
    code, table = run(tmp_path, REAL)
    out = capsys.readouterr().out
    print(out)
    rows = list(csv.DictReader(table.open()))
    print(f"{len(rows)} rows in {table.name}")

    # capacitance and between items are left out
    assert len(rows) == 7
    assert not any("between" in row["arc"] or row["kind"] == "capacitance" for row in rows)
    assert "plumbdelay-spice tt slew: 3 items" in out and "plumbdelay-spice tt delay: 4 items" in out

    # mux2_1 S-X rise is 0.636 ps under signoff's slower state, past the 0.3 ps floor
    assert code == 1
    assert "beyond 0.75 % or 0.3 ps: plumbdelay-spice sg13g2_mux2_1/tt/slew/S-X/rise" in out
    assert "worst -0.78 % (-0.636 ps, 1.03 of the bound) at sg13g2_mux2_1/tt/slew/S-X/rise" in out
    mux = next(row for row in rows if row["cell"] == "sg13g2_mux2_1")
    assert float(mux["signoff_ps"]) == pytest.approx(81.9904, abs=1e-4)


def test_several_runs_are_held_to_the_slowest(tmp_path, capsys):
    # the table at the slowest state passes, the one at the fastest fails
    runs = [51.75, 71.39]
    slowest = write(tmp_path, report([item("sg13g2_a21oi_1/tt/delay/B1-Y/rise", 71.44, runs)]), "slowest.json")
    fastest = write(tmp_path, report([item("sg13g2_a21oi_1/tt/delay/B1-Y/rise", 51.75, runs)]), "fastest.json")
    assert run(tmp_path, slowest)[0] == 0
    assert run(tmp_path, fastest)[0] == 1
    print(capsys.readouterr().out)

    # the list's order does not matter
    found = deckdiff.on_grid("fixture", "plumbdelay-spice", [item("a/tt/slew/A-Y/rise", 10.0, [12.0, 9.0, 11.0])])
    assert found[0].reference_ps == 12.0


def test_worst_is_picked_in_either_order():
    small = deckdiff.Item("plumbdelay-spice", "sg13g2_inv_2/tt/slew/A-Y/rise", 100.2, (100.0,))
    large = deckdiff.Item("plumbdelay-spice", "sg13g2_inv_2/tt/slew/A-Y/fall", 99.5, (100.0,))
    for order in ([small, large], [large, small]):
        picked = deckdiff.worst(order, BOUND)
        print(f"order {[i.name for i in order]}: worst {picked.name} at {picked.share(BOUND):.3f} of the bound")
        assert picked is large

    # a ps-regime item beyond the bound outranks a larger % difference within it
    fast = deckdiff.Item("plumbdelay-spice", "sg13g2_inv_2/tt/delay/A-Y/rise", 10.25, (10.0,))
    slow = deckdiff.Item("plumbdelay-spice", "sg13g2_inv_2/tt/delay/A-Y/fall", 502.0, (500.0,))
    for order in ([fast, slow], [slow, fast]):
        assert deckdiff.worst(order, BOUND) is fast


def test_summary_gives_count_median_and_worst(tmp_path, capsys):
    items = [item("sg13g2_inv_2/ss/slew/A-Y/rise", 99.0, [100.0]),
             item("sg13g2_inv_2/ss/slew/A-Y/fall", 199.0, [200.0]),
             item("sg13g2_inv_2/ff/slew/A-Y/fall", 400.4, [400.0]),
             item("sg13g2_nand3_1/ss/slew/A-Y/rise", 300.6, [300.0])]
    code, table = run(tmp_path, write(tmp_path, report(items)))
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert ("plumbdelay-spice ss slew: 3 items, median -0.50 % (-1.000 ps), worst -1.00 % (-1.000 ps, "
            "1.33 of the bound) at sg13g2_inv_2/ss/slew/A-Y/rise") in out
    assert "plumbdelay-spice ff slew: 1 items, median +0.10 % (+0.400 ps)" in out
    assert out.count("deckdiff: beyond") == 1
    assert len(list(csv.DictReader(table.open()))) == 4


BROKEN = {
    "no on-grid item": report([item("sg13g2_inv_2/tt/slew/A-Y/rise/between", 10.0, [10.0]),
                               {"name": "sg13g2_inv_2/tt/capacitance/A", "status": "pass", "text": ""}]),
    "no items": report([]),
    "no arcs check": {"name": "plumbdelay-spice", "checks": {"logic": {}}},
    "a list": [item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0])],
    "items not a list": {"name": "plumbdelay-spice", "checks": {"arcs": {"items": {}}}},
    "missing table_ps": report([{"name": "sg13g2_inv_2/tt/slew/A-Y/rise", "ngspice_ps": [10.0, 10.0]}]),
    "table_ps a string": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", "10.0", [10.0])]),
    "table_ps true": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", True, [10.0])]),
    "missing ngspice_ps": report([{"name": "sg13g2_inv_2/tt/slew/A-Y/rise", "table_ps": 10.0}]),
    "empty ngspice_ps": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [])]),
    "ngspice_ps a number": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, 10.0)]),
    "ngspice_ps with null": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0, None])]),
    "ngspice_ps zero": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [0.0])]),
    "item without name": report([{"table_ps": 10.0, "ngspice_ps": [10.0]}]),
    "formula report": report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0])], name="plumbdelay-formula"),
    "unnamed report": {"checks": {"arcs": {"items": [item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0])]}}},
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_report_fails(tmp_path, capsys, case):
    code, table = run(tmp_path, write(tmp_path, BROKEN[case]))
    captured = capsys.readouterr()
    print(f"{case}: {captured.err.strip()}")
    assert code == 1
    assert captured.err.startswith("deckdiff: ") and not table.exists()


def test_not_a_number_in_ngspice_ps_fails(tmp_path, capsys):
    path = write(tmp_path, json.dumps(report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0])]))
                 .replace("[10.0]", "[NaN]"))
    code, _ = run(tmp_path, path)
    print(capsys.readouterr().err)
    assert code == 1


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    good = write(tmp_path, report([item("sg13g2_inv_2/tt/slew/A-Y/rise", 10.0, [10.0])]), "good.json")
    garbled = write(tmp_path, '{"name": "plumbdelay-spice", "checks": {"arcs": ', "garbled.json")
    for paths, says in (([tmp_path / "absent.json"], "not found"), ([garbled], "is not JSON"),
                        ([good, tmp_path / "absent.json"], "not found"), ([tmp_path], "cannot be read")):
        code, table = run(tmp_path, *paths)
        err = capsys.readouterr().err
        print(err.strip())
        assert code == 1 and says in err and not table.exists()


# Items that the pending list names
BEYOND = "sg13g2_inv_2/tt/slew/A-Y/rise"
ROW = f"project:deck-difference:{BEYOND}  tool: signoff's coarse step reads the slew 0.8 % high\n"


def pending_report(tmp_path):
    return write(tmp_path, report([item(BEYOND, 99.2, [100.0]), item("sg13g2_inv_2/tt/delay/A-Y/rise", 50.0, [50.1])]))


def test_listed_item_beyond_the_bound_stays_open(tmp_path, capsys):
    print("deckdiff: an item beyond the bound that the pending list names")
    code, _ = run(tmp_path, pending_report(tmp_path), pending="other:row  reason\n" + ROW)
    out = capsys.readouterr().out
    assert code == 0 and f"pending 0.75 % or 0.3 ps: plumbdelay-spice {BEYOND}" in out


def test_unlisted_item_beyond_the_bound_fails(tmp_path, capsys):
    print("deckdiff: the same item with no pending row")
    code, _ = run(tmp_path, pending_report(tmp_path))
    assert code == 1 and f"beyond 0.75 % or 0.3 ps: plumbdelay-spice {BEYOND}" in capsys.readouterr().out


@pytest.mark.parametrize("pending, message", [
    (ROW.replace("rise", "fall", 1), "lists sg13g2_inv_2/tt/slew/A-Y/fall, which is not beyond"),
    (ROW + "project:deck-difference:sg13g2_inv_2/tt/delay/A-Y/rise  tool: within\n",
     "lists sg13g2_inv_2/tt/delay/A-Y/rise, which is not beyond"),
])
def test_row_under_which_nothing_fails_fails(tmp_path, capsys, pending, message):
    print(f"deckdiff: a pending row with nothing beyond the bound under it ({message})")
    code, _ = run(tmp_path, pending_report(tmp_path), pending=pending)
    assert code == 1 and message in capsys.readouterr().out


@pytest.mark.parametrize("pending, message", [
    (ROW.replace("tool: ", ""), "does not start with 'tool:'"),
    (ROW + ROW, "listed twice"),
    ("project:deck-difference:\n", "needs an item name and a reason"),
    (f"project:deck-difference:{BEYOND}\n", "needs an item name and a reason"),
])
def test_garbled_pending_row_fails(tmp_path, capsys, pending, message):
    print(f"deckdiff: pending row {pending.strip()!r}")
    code, _ = run(tmp_path, pending_report(tmp_path), pending=pending)
    assert code == 1 and message in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    print("deckdiff: no pending list")
    table = tmp_path / "deck_difference.csv"
    code = deckdiff.main([str(pending_report(tmp_path)), "--csv", str(table), "--pending", str(tmp_path / "none")])
    assert code == 1 and "none not found" in capsys.readouterr().err
