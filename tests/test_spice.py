# ngspice runner, deck filling, result parsing and cache key
import os
import re

import pytest

from plumbdelay import caps, devices, spice
from plumbdelay.kit import Kit
from plumbdelay.spice import SpiceError

MOS_TT = ".lib cornerMOSlv.lib mos_tt\n"
CELLS = ".include sg13g2_stdcell.spice\n"


# deck templates
def test_fill_leaves_no_placeholder(kit):
    corner = kit.corner("tt")
    sizes = devices.device_sizes(kit, ("sg13g2_inv_2",))
    sweep = devices.sweep_deck(kit, corner, sizes, "sweep.dat")
    charge, _ = caps.deck(kit, corner, "sg13g2_inv_2")
    for text in (sweep, charge):
        assert spice.PLACEHOLDER.search(text) is None
    assert ".lib cornerMOSlv.lib mos_tt" in sweep and "wrdata sweep.dat i(vm0) i(vm1)" in sweep
    assert "xfree outf inf vdd vss sg13g2_inv_2" in charge


def test_fill_fails_on_missing_value():
    with pytest.raises(SpiceError, match=r"\{section\}"):
        spice.fill(spice.template("dc_sweep.sp"), temp=25, devices="", vdd=1.2, step=0.01,
                   table="sweep.dat", vectors="i(vm0)")


def test_missing_template_fails():
    with pytest.raises(SpiceError, match=r"absent\.sp"):
        spice.template("absent.sp")


# result lines
def test_results_parse():
    stdout = "Circuit: test\nRESULT delay 1.25e-11\nnoise RESULT x 1\nRESULT pair -3 4.5E-3\n"
    rows = spice.results(stdout, "deck.sp", ["delay", "pair"])
    assert rows == [["delay", 1.25e-11], ["pair", -3.0, 4.5e-3]]


@pytest.mark.parametrize("line", ["RESULT delay 1.2.3", "RESULT delay $&delay", "RESULT delay 1e-9 n/a"])
def test_results_garbled_number_fails(line):
    with pytest.raises(SpiceError, match=r"arc\.sp: unparsed result line"):
        spice.results(line + "\n", "arc.sp")


def test_results_missing_key_fails():
    with pytest.raises(SpiceError, match=r"arc\.sp: no result for slew"):
        spice.results("RESULT delay 1e-11\n", "arc.sp", ["delay", "slew"])


def test_results_line_without_value_fails():
    with pytest.raises(SpiceError, match=r"arc\.sp"):
        spice.results("RESULT delay \n", "arc.sp", ["delay"])


# wrdata tables
def test_read_wrdata(cases):
    data = spice.read_wrdata(cases / "sweeps" / "grid6.dat", 1)
    assert data.shape == (36, 2)
    assert data[7, 0] == pytest.approx(0.01) and data[7, 1] == pytest.approx(-11e-6, rel=1e-9)


@pytest.mark.parametrize("name, columns, where", [
    ("empty.dat", 1, " is empty"),
    ("short_row.dat", 2, ":3: 3 columns, expected 4"),
    ("non_numeric.dat", 2, ":4: non-numeric line 'Error: no such vector"),
    ("grid6.dat", 2, ":1: 2 columns, expected 4"),
])
def test_read_wrdata_bad_file_fails(cases, name, columns, where):
    path = cases / "sweeps" / name
    with pytest.raises(SpiceError, match=re.escape(str(path)) + re.escape(where)):
        spice.read_wrdata(path, columns)


def test_read_wrdata_missing_file_fails(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(SpiceError, match=re.escape(str(path))):
        spice.read_wrdata(path, 1)


# cache key
def test_cache_key_follows_cell_netlist(fake_kit, tmp_path):
    copy = Kit(pdk_root=fake_kit().parent)
    key = spice.cache_key(copy, CELLS, tmp_path)
    print("key of the kit copy:", key)
    assert spice.cache_key(copy, CELLS, tmp_path) == key

    # append a comment to the copied netlist
    with copy.netlist.open("a") as handle:
        handle.write("* edited\n")
    assert spice.cache_key(copy, CELLS, tmp_path) != key


def test_cache_key_follows_nested_model_include(fake_kit, tmp_path):
    copy = Kit(pdk_root=fake_kit().parent)
    key = spice.cache_key(copy, MOS_TT, tmp_path)
    names = {path.name for path in spice.dependencies(copy, MOS_TT, tmp_path)}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "psp103.osdi"} <= names

    # change the nMOS oxide thickness in the file included from inside a .subckt
    parm = copy.models / "sg13g2_moslv_parm.lib"
    text = parm.read_text()
    assert "2.2404e-09" in text
    parm.write_text(text.replace("2.2404e-09", "2.25e-09", 1))
    assert spice.cache_key(copy, MOS_TT, tmp_path) != key


def test_cache_key_follows_same_size_edit_at_old_time(fake_kit, tmp_path):
    copy = Kit(pdk_root=fake_kit().parent)
    key = spice.cache_key(copy, MOS_TT, tmp_path)

    # change one digit of the nMOS oxide thickness and put the old time back
    parm = copy.models / "sg13g2_moslv_parm.lib"
    before = parm.stat()
    text = parm.read_text()
    assert "2.2404e-09" in text
    parm.write_text(text.replace("2.2404e-09", "2.2405e-09", 1))
    os.utime(parm, ns=(before.st_atime_ns, before.st_mtime_ns))
    after = parm.stat()
    print(f"{parm.name}: size {after.st_size}, mtime {after.st_mtime_ns} ns, as before the edit")
    assert (after.st_size, after.st_mtime_ns) == (before.st_size, before.st_mtime_ns)
    assert spice.cache_key(copy, MOS_TT, tmp_path) != key


def test_cache_keys_of_a_batch_match_single_keys(kit, tmp_path):
    print("cache keys: three decks of one template, hashed once")
    decks = [MOS_TT + CELLS + f"* point {n}\n" for n in range(3)]
    batch = spice.CacheKeys(kit, tmp_path)
    keys = [batch.key(text) for text in decks]
    assert keys == [spice.cache_key(kit, text, tmp_path) for text in decks]
    assert len(set(keys)) == 3


def test_cache_keys_refuse_a_deck_with_other_includes(kit, tmp_path):
    print("cache keys: a second deck that reads another section")
    batch = spice.CacheKeys(kit, tmp_path)
    batch.key("* first\n" + MOS_TT + CELLS)
    with pytest.raises(SpiceError, match=r"'\* second' includes .*mos_ss"):
        batch.key("* second\n" + MOS_TT.replace("mos_tt", "mos_ss") + CELLS)


def test_missing_include_fails_naming_it(kit, tmp_path):
    with pytest.raises(SpiceError, match=r"included file absent_models\.lib not found"):
        spice.cache_key(kit, CELLS + ".include absent_models.lib\n", tmp_path)


# ngspice runs
def test_run_returns_results(kit, tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"RESULT vb $&v(b)\"\n.endc\n.end\n"
    stdout = spice.run(kit, deck, tmp_path, "divider.sp")
    assert (tmp_path / ".spiceinit").read_text() == kit.spiceinit.read_text()
    assert spice.results(stdout, tmp_path / "divider.sp", ["vb"])[0][1] == pytest.approx(0.9)


def test_syntax_error_fails_naming_the_deck(kit, tmp_path):
    deck = "* syntax error\nv1 a 0 1\nr1 a 0 1k\n.nosuchcard 3\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "broken.sp"))):
        spice.run(kit, deck, tmp_path, "broken.sp")


def test_failed_measure_fails_naming_the_deck(kit, tmp_path):
    deck = ("* measure that never triggers\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\n"
            "meas tran late when v(a)=5\necho \"RESULT late $&late\"\n.endc\n.end\n")
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "late.sp"))):
        spice.run(kit, deck, tmp_path, "late.sp")
    assert "meas tran late when v(a)=5 failed" in (tmp_path / "late.out").read_text()


# warnings in the output
def _indexing(*indexes):
    """A deck that reads a three-value vector at the given indexes."""
    lines = [f"let x{n} = values[{index}]\n" for n, index in enumerate(indexes)]
    return ("* index past the end\nv1 a 0 1.2\nr1 a 0 1k\n.control\ncompose values values 1 2 3\n"
            + "".join(lines) + "op\necho \"RESULT x $&x0\"\n.endc\n.end\n")


INDEX_WARNINGS = (r"Warning: upper limit \d+ should be 2", r"Warning: lower limit \d+ should be 2")


def test_index_warning_fails_naming_the_deck_and_line(kit, tmp_path):
    print("run: a vector read past its end")
    with pytest.raises(SpiceError) as error:
        spice.run(kit, _indexing(5), tmp_path, "index.sp")
    print(error.value)
    assert str(tmp_path / "index.sp") in str(error.value)
    assert '"Warning: upper limit 5 should be 2"' in str(error.value)


def test_known_line_passes(kit, tmp_path, monkeypatch):
    print("run: the same warnings on a patched known list")
    monkeypatch.setattr(spice, "KNOWN", INDEX_WARNINGS)
    stdout = spice.run(kit, _indexing(5), tmp_path, "index.sp")
    assert "Warning: upper limit 5" in (tmp_path / "index.out").read_text()
    assert spice.results(stdout, tmp_path / "index.sp", ["x"])[0][1] == 3


@pytest.mark.parametrize("indexes", [(5, 7), (7, 5)])
def test_first_of_two_warnings_is_quoted(kit, tmp_path, indexes):
    print(f"run: vector read at {indexes[0]}, then at {indexes[1]}")
    with pytest.raises(SpiceError, match=f'"Warning: upper limit {indexes[0]} should be 2", 3 more'):
        spice.run(kit, _indexing(*indexes), tmp_path, "index.sp")


OUT_OF_INTERVAL = "Error: measure  t1  when(WHEN) : out of interval"


@pytest.mark.parametrize("lines", [
    ["Warning: upper limit 5 should be 2", OUT_OF_INTERVAL],
    [OUT_OF_INTERVAL, "Warning: upper limit 5 should be 2"],
])
def test_problems_keep_output_order(lines):
    output = "Circuit: * error and warning\n" + "\nRESULT x 1\n".join(lines) + "\n"
    assert spice.problems(output) == lines


@pytest.mark.parametrize("lines", [
    ["Warning: upper limit 5 should be 2", OUT_OF_INTERVAL],
    [OUT_OF_INTERVAL, "Warning: upper limit 5 should be 2"],
])
def test_known_line_is_skipped_in_either_order(lines):
    output = "\n".join(lines) + "\n"
    assert spice.problems(output, INDEX_WARNINGS) == [OUT_OF_INTERVAL]


def test_note_and_title_lines_pass():
    assert spice.problems("Note: No compatibility mode selected!\nCircuit: * an error deck\n") == []
