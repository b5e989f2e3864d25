# Leakage per input state
import csv

import numpy as np
import pytest

from plumbdelay import devices, leakage, spice
from plumbdelay.leakage import LeakageError

INV = "sg13g2_inv_2"
GOOD = "RESULT state0 6.7e-11 -3.6e-11\nRESULT state1 9.0e-11 4.3e-11\n"


def fake_run(stdout):
    def run(kit, text, run_dir, name="deck.sp"):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / name).write_text(text)
        return stdout
    return run


def written(build):
    return sorted(path.name for path in build.rglob("*") if path.is_file() and path.suffix in (".csv", ".json"))


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(leakage.COLUMNS)
        writer.writerows(rows)


# states and the mean
def test_input_states_in_binary_order():
    print("states: A, B and C in binary order, the last input fastest")
    found = [leakage.when(state) for state in leakage.input_states("cell", ["A", "B", "C"])]
    assert found == ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]


def test_cell_without_inputs_fails():
    print("states: a cell with no inputs has no state")
    with pytest.raises(LeakageError, match="no inputs"):
        leakage.input_states("tie", [])


def test_empty_state_list_fails(kit):
    print("states: inv_2 with an empty state list, at the deck and at the results")
    with pytest.raises(LeakageError, match="state list is empty"):
        leakage.deck_text(kit, "tt", INV, [])
    with pytest.raises(LeakageError, match="state list is empty"):
        leakage.currents("deck.sp", INV, [], [["state0", 1e-11, 0.0]])


@pytest.mark.parametrize("values", [(10.0, 30.0), (30.0, 10.0)])
def test_cell_leakage_is_the_mean_of_unequal_states(values):
    print(f"mean: states {values}")
    assert leakage.cell_leakage([{"leakage": v} for v in values]) == pytest.approx(20.0)


def test_cell_leakage_of_no_states_fails():
    print("mean: no states")
    with pytest.raises(LeakageError, match="no leakage states"):
        leakage.cell_leakage([])


# results
@pytest.mark.parametrize("stdout, match", [
    ("RESULT state0 6.7e-11 -3.6e-11\n", "state1 missing"),
    ("RESULT state0 6.7e-11 -3.6e-11\nRESULT state1 9.0e-11\n", "state1 missing"),
    ("RESULT state0 6.7e-11 -3.6e-11\nRESULT state1 nan 4.3e-11\n", "state1 missing or not a number"),
    ("RESULT state0 6.7e-11 -3.6e-11\nRESULT state1 9.0e-11 oops\n", "unparsed result line"),
    ("RESULT state0 6.7e-11 -3.6e-11\nRESULT state1 -1e-30 4.3e-11\n", "not a positive"),
    ("RESULT state0 0 -3.6e-11\nRESULT state1 9.0e-11 4.3e-11\n", "not a positive"),
    (GOOD + "RESULT state1 9.0e-11 4.3e-11\n", "printed twice"),
], ids=["missing", "short", "nan", "garbled", "negative", "zero", "twice"])
def test_bad_result_fails_and_writes_nothing(kit, tmp_path, monkeypatch, stdout, match):
    print(f"results: {stdout.splitlines()[-1]!r}")
    monkeypatch.setattr(leakage.spice, "run", fake_run(stdout))
    with pytest.raises(LeakageError, match=match):
        leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)
    assert written(tmp_path) == []


def test_least_positive_current_passes_and_is_written_in_the_unit(kit, tmp_path, monkeypatch):
    print("results: 1e-30 A passes, 90 pA at 1.2 V is 108 pW")
    monkeypatch.setattr(leakage.spice, "run", fake_run("RESULT state0 1e-30 0\nRESULT state1 9.0e-11 0\n"))
    path, _ = leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)
    rows = leakage.load("tt", INV, tmp_path / "char")
    assert path.name == f"{INV}.leakage.csv"
    assert [(row["when"], row["unit"]) for row in rows] == [("!A", "1pW"), ("A", "1pW")]
    assert rows[0]["leakage"] == pytest.approx(1.2e-18)
    assert rows[1]["leakage"] == pytest.approx(108.0)


def test_garbled_cache_entry_fails(kit, tmp_path, monkeypatch):
    print("cache: an entry cut short is refused, not run again")
    monkeypatch.setattr(leakage.spice, "run", fake_run(GOOD))
    leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)
    [entry] = list((tmp_path / "cache").rglob("*.json"))
    entry.write_text(entry.read_text()[:40])
    with pytest.raises(LeakageError, match="garbled"):
        leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)


def test_cached_entry_is_checked_again(kit, tmp_path, monkeypatch):
    print("cache: an entry with a negative supply current is refused")
    monkeypatch.setattr(leakage.spice, "run", fake_run(GOOD))
    leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)
    [entry] = list((tmp_path / "cache").rglob("*.json"))
    entry.write_text(entry.read_text().replace("9e-11", "-9e-11"))
    with pytest.raises(LeakageError, match="not a positive"):
        leakage.characterise_leakage(kit, "tt", INV, tmp_path, log=print)


# files
@pytest.mark.parametrize("rows, match", [
    ([], "holds no states"),
    ([[INV, "!A", "80.7", "1pW"]], "1 states, but 1 inputs have 2"),
    ([[INV, "!A", "80.7", "1pW"], [INV, "A", "n/a", "1pW"]], "not a number"),
    ([[INV, "!A", "80.7", "1pW"], [INV, "A", "-1", "1pW"]], "not a positive"),
    ([[INV, "!A", "80.7", "1pW"], [INV, "A", "inf", "1pW"]], "not a positive"),
    ([[INV, "!A", "80.7", "1pW"], [INV, "!A", "108", "1pW"]], "listed twice"),
    ([[INV, "!A", "80.7", "1pW"], [INV, "A", "108", "1nW"]], "more than one unit"),
    ([[INV, "!A", "80.7", "1pW"], ["sg13g2_buf_8", "A", "108", "1pW"]], "is not sg13g2_inv_2"),
    ([[INV, "!A&!B", "80.7", "1pW"], [INV, "A", "108", "1pW"]], "do not all name"),
], ids=["empty", "missing-state", "garbled", "negative", "infinite", "twice", "units", "cell", "inputs"])
def test_bad_leakage_file_fails(tmp_path, rows, match):
    print(f"file: {rows}")
    write_csv(tmp_path / "tt" / f"{INV}.leakage.csv", rows)
    with pytest.raises(LeakageError, match=match):
        leakage.load("tt", INV, tmp_path)


def test_missing_leakage_file_fails(tmp_path):
    print("file: none written")
    with pytest.raises(LeakageError, match="not found"):
        leakage.load("tt", INV, tmp_path)


def test_wrong_columns_fail(tmp_path):
    print("file: columns without the unit")
    path = tmp_path / "tt" / f"{INV}.leakage.csv"
    path.parent.mkdir(parents=True)
    path.write_text("cell,when,leakage\nsg13g2_inv_2,!A,80.7\n")
    with pytest.raises(LeakageError, match="columns"):
        leakage.load("tt", INV, tmp_path)


# ngspice
@pytest.fixture(scope="module")
def inv_leakage(kit, tmp_path_factory):
    """inv_2's leakage at tt written by the stage, its currents from the cache, and the off currents of
    its two devices from the fit's own DC sweep deck."""
    build = tmp_path_factory.mktemp("leakage")
    print("ngspice: inv_2 leakage at tt, then the DC sweep of its two devices", flush=True)
    leakage.characterise_leakage(kit, "tt", INV, build, log=print)
    rows = {row["when"]: row["leakage"] for row in leakage.load("tt", INV, build / "char")}
    counts = {}
    _, found = leakage.measure(kit, "tt", INV, cache=build / "cache", runs=build / "run", counts=counts)
    assert counts["run"] is False
    corner = kit.corner("tt")
    sizes = devices.device_sizes(kit, (INV,))
    sweeps, _ = devices.run_sweeps(kit, corner, sizes, (), build / "sweep")
    off = {}
    for size in sizes:
        vgs, vds, current = sweeps[size.label]
        off[size.kind] = float(current[np.argmin(abs(vgs)), np.argmin(abs(vds - corner.vdd))])
    return rows, found, off, corner.vdd


def test_inv_leakage_with_input_low_is_the_off_nmos_and_the_pmos_gate(inv_leakage):
    # The on pMOS leaks through its gate into the input source, 36 pA at tt, more than the off
    # nMOS's 32 pA, so that current is measured at the input source and added.
    rows, found, off, vdd = inv_leakage
    gate = -found[0]["inputs"]["A"]
    expected = (off["nmos"] + gate) * vdd / 1e-12
    print(f"inv_2 !A: {rows['!A']:.2f} pW; off nMOS {off['nmos'] * 1e12:.2f} pA and pMOS gate "
          f"{gate * 1e12:.2f} pA at {vdd} V give {expected:.2f} pW")
    assert gate > 0
    assert rows["!A"] == pytest.approx(expected, rel=0.05)


def test_inv_leakage_with_input_high_is_the_off_pmos_and_the_nmos_gate(inv_leakage):
    # The on nMOS's gate current comes from the high input's source, which the leakage counts, so it
    # is added to the off pMOS's current. Swapped states miss by about 30 %.
    rows, found, off, vdd = inv_leakage
    gate = found[1]["inputs"]["A"]
    expected = (off["pmos"] + gate) * vdd / 1e-12
    print(f"inv_2 A: {rows['A']:.2f} pW; off pMOS {off['pmos'] * 1e12:.2f} pA and nMOS gate "
          f"{gate * 1e12:.2f} pA at {vdd} V give {expected:.2f} pW")
    assert gate > 0
    assert rows["A"] == pytest.approx(expected, rel=0.05)
    assert leakage.cell_leakage(list({"leakage": v} for v in rows.values())) == pytest.approx(
        (rows["A"] + rows["!A"]) / 2)
