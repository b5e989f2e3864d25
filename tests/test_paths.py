# Timed paths: mapping, STA reports, SDF, decks and the gate
import dataclasses
import re
import shutil

import pytest

from plumbdelay import bounds, liberty, paths, states
from plumbdelay.liberty import Table
from plumbdelay.paths import PathError
from plumbdelay.tables import bilinear

SIX = ("sg13g2_inv_2", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_buf_8")

# Test tables, made up for these tests and never written into a product library
SLEWS = (0.01, 0.2, 2.0)
LOADS = (0.001, 0.02, 0.2)
RISE_CAP, FALL_CAP = 0.004, 0.003
SCALE = {"sg13g2_inv_2": 1.0, "sg13g2_nand3_1": 1.6, "sg13g2_nor2_2": 1.5, "sg13g2_a21oi_1": 1.7,
         "sg13g2_mux2_1": 2.0, "sg13g2_buf_8": 0.6}


def made_up(scale, base, per_slew, per_load, cross):
    """A table whose four corners all differ: base + per_slew s + per_load c + cross s c, scaled."""
    return Table(SLEWS, LOADS, [[scale * (base + per_slew * s + per_load * c + cross * s * c) for c in LOADS]
                                for s in SLEWS])


def made_up_tables(cell, delay_scale=1, slew_scale=1):
    scale = SCALE[cell]
    return {"cell_rise": made_up(scale * delay_scale, 0.03, 0.35, 5.0, 1.0),
            "cell_fall": made_up(scale * delay_scale, 0.02, 0.25, 3.5, 0.6),
            "rise_transition": made_up(scale * slew_scale, 0.02, 0.3, 7.0, 0.5),
            "fall_transition": made_up(scale * slew_scale, 0.015, 0.2, 5.0, 0.4)}


def made_up_library(kit, build, cells, corner_name="tt", variant="spice", state_scale=None, slew_scale=None):
    """A merged library of the given cells with the made-up tables, where the paths stage looks for it.

    state_scale and slew_scale, where given, scale the delay and the transition tables of each arc by
    their value for the arc.
    """
    corner = kit.corner(corner_name)
    folder = liberty.library_dir(build, variant, corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for cell in cells:
        subckt = kit.subckt(cell)
        pins = [{"name": pin, "direction": "input", "capacitance": (RISE_CAP + FALL_CAP) / 2,
                 "rise_capacitance": RISE_CAP, "fall_capacitance": FALL_CAP} for pin in subckt.inputs()]
        for output in subckt.outputs():
            timing = [{"related_pin": arc.pin, "timing_sense": arc.sense, "timing_type": "combinational",
                       "when": arc.when, "tables": made_up_tables(cell, state_scale(arc) if state_scale else 1,
                                                                  slew_scale(arc) if slew_scale else 1)}
                      for arc in states.arcs(kit, cell) if arc.output == output]
            pins.append({"name": output, "direction": "output", "function": liberty.function_of(kit, cell, output),
                         "timing": timing})
        files.append(liberty.write_cell(folder / f"{cell}.lib", {"name": cell, "area": kit.area(cell), "pins": pins},
                                        variant, corner, kit.header(corner)))
    header = liberty.write_header(folder / "header.lib.part", kit.header(corner), corner, variant,
                                  liberty.templates_in(files))
    return liberty.merge(header, files, folder / f"plumbdelay_{variant}_{corner.name}.lib")


@pytest.fixture(scope="module")
def designs():
    return paths.load_paths()


# Path definitions
def test_committed_paths_cover_four_cells(designs):
    print("paths: the slice's paths are meant to pass four different cells, a21oi_1 B1 and mux2_1 S among them")
    _, timed = designs
    through = {t.through.split("/")[0] for t in timed if t.design == "slice"}
    assert len(through) >= 4
    assert {t.through for t in timed} >= {"sg13g2_a21oi_1/B1", "sg13g2_mux2_1/S"}


def test_garbled_or_missing_definitions_fail(tmp_path):
    print("paths: a missing file, a path without levels, a held start input and a repeated path fail")
    with pytest.raises(PathError, match="not found"):
        paths.load_paths(tmp_path / "none.toml")
    text = paths.PATHS.read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace('levels = { b = 0 }', 'level = { b = 0 }', 1))
    with pytest.raises(PathError, match="garbled"):
        paths.load_paths(broken)
    broken.write_text(text.replace('from = "c"', 'from = "a0"', 1))
    with pytest.raises(PathError, match="never its start"):
        paths.load_paths(broken)
    broken.write_text(text + text[text.rindex("[[path]]"):])
    with pytest.raises(PathError, match="repeats fanout a_to_y"):
        paths.load_paths(broken)


def test_gate_loaded_designs_and_their_loads(designs):
    print("paths: loaded and fanout are the gate-loaded class, with 3 fF on every net and their port loads")
    found, timed = designs
    assert [name for name, d in found.items() if d.gate_loaded] == ["loaded", "fanout"]
    for name in ("loaded", "fanout"):
        assert found[name].wire == 0.003 and found[name].bound_pct == bounds.GATE_LOADED_PATH_ERROR_PCT
    assert found["loaded"].output_load("y5") == 0.01 and found["loaded"].output_load("y6") == 0.3
    assert found["loaded"].output_load("y1") == 0.0
    assert found["slice"].bound_pct == found["chain"].bound_pct == bounds.PATH_ERROR_PCT == 10
    assert found["slice"].wire == 0.0
    assert len([t for t in timed if t.design == "loaded"]) == 7


def test_garbled_design_keys_fail(tmp_path):
    print("paths: negative wire, an unknown design key and gate_loaded that is not a truth value fail")
    text = paths.PATHS.read_text()
    broken = tmp_path / "broken.toml"
    for old, new, match in (("wire_pf = 0.003", "wire_pf = -0.003", "zero or more"),
                            ("wire_pf = 0.003", "wires_pf = 0.003", "unknown keys"),
                            ("gate_loaded = true", 'gate_loaded = "yes"', "not true or false"),
                            ("port_load_pf = { y5 = 0.01", "port_load_pf = { y5 = -0.01", "zero or more")):
        broken.write_text(text.replace(old, new, 1))
        with pytest.raises(PathError, match=match):
            paths.load_paths(broken)


# The gate
@pytest.mark.parametrize("bound, error, missed", [(10, 9.99, False), (10, 10.01, True), (10, -9.99, False),
                                                   (10, -10.01, True), (15, 14.99, False), (15, 15.01, True),
                                                   (15, -14.99, False), (15, -15.01, True)])
def test_gate_at_its_bound(bound, error, missed):
    print(f"paths: an error of {error:+} % against the {bound} % bound")
    assert bounds.PATH_ERROR_PCT == 10 and bounds.GATE_LOADED_PATH_ERROR_PCT == 15
    rows = [{"error_pct": error, "bound_pct": bound}, {"error_pct": 1.0, "bound_pct": bound}]
    assert (paths.misses(rows) == [rows[0]]) is missed


def test_gate_takes_each_rows_bound():
    print("paths: 12 % misses on a plain path and passes on a gate-loaded one, in both orders")
    plain = {"error_pct": 12.0, "bound_pct": 10}
    loaded = {"error_pct": -12.0, "bound_pct": 15}
    assert paths.misses([plain, loaded]) == [plain]
    assert paths.misses([loaded, plain]) == [plain]
    for garbled in ({"error_pct": 1.0}, {"error_pct": 1.0, "bound_pct": 20}):
        with pytest.raises(PathError, match="not a path bound"):
            paths.misses([garbled])


def test_gate_from_delays_just_past():
    print("paths: STA 110.01 ps against 100 ps misses, 109.99 ps passes, and the same below")
    for sta_ns, missed in ((0.11001, True), (0.10999, False), (0.08999, True), (0.09001, False)):
        row = {"error_pct": paths.error_pct(sta_ns, 0.1), "bound_pct": bounds.PATH_ERROR_PCT}
        assert bool(paths.misses([row])) is missed


def test_worst_path_in_both_orders():
    print("paths: the worst path is the largest error whatever the order or sign")
    small, large = {"error_pct": 3.0, "bound_pct": 10}, {"error_pct": -7.5, "bound_pct": 10}
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large
    assert paths.misses([small, {"error_pct": 12.0, "bound_pct": 10},
                         {"error_pct": -15.0, "bound_pct": 10}])[0]["error_pct"] == -15.0
    with pytest.raises(PathError, match="no timed path"):
        paths.worst([])


# STA reports
def read_case(cases, name="chain_a_to_w.sta.out"):
    return (cases / "paths" / name).read_text()


def test_report_parsed(cases):
    print("paths: a report of the chain gives its arrival, edges and the cell pins it passes")
    timings = paths.parse_sta(read_case(cases), ["a_to_w_0p1ns"])
    rise = timings[("liberty", "a_to_w_0p1ns", "rise")]
    assert rise.arrival == pytest.approx(0.180862)
    assert rise.output_edge == "fall"
    assert [(instance, pin) for instance, pin, _ in rise.pins] == [("u1", "A"), ("u2", "A"), ("u4", "A")]
    assert timings[("sdf", "a_to_w_0p1ns", "fall")].output_edge == "rise"


@pytest.mark.parametrize("damage, match", [
    (lambda text: text.replace("0.049515 v u1/Y", "0.049515 v u1/Y garbage", 1), "not understood"),
    (lambda text: text.replace("0.049515 v u1/Y", "0.0495x5 v u1/Y", 1), "not understood"),
    (lambda text: "Warning: liberty.lib line 3, unknown attribute.\n" + text, "Warning"),
    (lambda text: text.replace("PATHS DONE\n", ""), "stopped"),
    (lambda text: text.replace("data arrival time", "data arrival"), "not understood"),
    (lambda text: re.sub(r"(?s)PATH sdf:a_to_w_0p1ns fall.*?(?=PATHS DONE)", "", text), "no sdf report"),
])
def test_damaged_report_fails(cases, damage, match):
    print(f"paths: a damaged STA output fails ({match})")
    with pytest.raises(PathError, match=match):
        paths.parse_sta(damage(read_case(cases)), ["a_to_w_0p1ns"])


def test_blocked_path_fails(cases):
    print("paths: a report with no path, as for a path that the held inputs block, fails")
    text = re.sub(r"(?s)(PATH liberty:a_to_w_0p1ns rise\n).*?(?=PATH liberty:a_to_w_0p1ns fall)",
                  r"\1No paths found.\n", read_case(cases))
    with pytest.raises(PathError, match="found no path"):
        paths.parse_sta(text, ["a_to_w_0p1ns"])


def test_sdf_read_back_must_agree(cases):
    print("paths: delays read back from the SDF equal those of the tables, and a difference fails")
    # a rounding step of the SDF for each of the three cells and one for the report, 4e-6 ns in all
    timings = paths.parse_sta(read_case(cases), ["a_to_w_0p1ns"])
    paths.check_sdf(timings, ["a_to_w_0p1ns"])
    table = timings[("liberty", "a_to_w_0p1ns", "rise")].arrival
    for offset, fails in ((3.9e-6, False), (4.1e-6, True), (-4.1e-6, True), (0.001, True)):
        timings[("sdf", "a_to_w_0p1ns", "rise")].arrival = table + offset
        if fails:
            with pytest.raises(PathError, match="read back from the SDF"):
                paths.check_sdf(timings, ["a_to_w_0p1ns"])
        else:
            paths.check_sdf(timings, ["a_to_w_0p1ns"])


# Mapping
# Without nor2_2 the slice does not map: ABC builds no two-input AND or OR from nand3_1, a21oi_1 and
# mux2_1, whose spare inputs it never ties. loaded and fanout are written in the kit's cells, so
# loaded needs all six and fanout needs inv_2.
def expected_maps(left):
    found = {"chain"} | ({"slice"} if left != "sg13g2_nor2_2" else set())
    return found | ({"fanout"} if left != "sg13g2_inv_2" else set())


MAPS = [
    (("sg13g2_inv_2",), {"chain", "fanout"}),
    (("sg13g2_buf_8",), set()),
    (("sg13g2_inv_2", "sg13g2_buf_8"), {"chain", "fanout"}),
    (SIX, {"slice", "chain", "loaded", "fanout"}),
] + [(tuple(c for c in SIX if c != left), expected_maps(left)) for left in SIX]


@pytest.mark.parametrize("cells, expected", MAPS, ids=lambda value: "+".join(c[7:] for c in value)
                         if isinstance(value, tuple) else None)
def test_mapping(kit, tmp_path, designs, cells, expected):
    print(f"paths: mapping onto {', '.join(cells)} gives {sorted(expected) or 'neither design'}")
    lib = made_up_library(kit, tmp_path, cells)
    found = set()
    for design in designs[0].values():
        mapping = paths.map_design(design, lib, tmp_path / design.name, "spice", "tt")
        if mapping.mapped:
            found.add(design.name)
            assert set(mapping.cells) <= set(cells), "a stand-in cell was left in the netlist"
        else:
            assert mapping.reason
    assert found == expected


def test_stand_ins_replace_missing_inverter(kit, tmp_path, designs):
    print("paths: without inv_2 and buf_8 the chain's inverters are nor2_2 with B tied low")
    lib = made_up_library(kit, tmp_path, ("sg13g2_nor2_2",))
    mapping = paths.map_design(designs[0]["chain"], lib, tmp_path / "chain", "spice", "tt")
    assert mapping.mapped and mapping.cells == ("sg13g2_nor2_2",)
    text = mapping.netlist.read_text()
    assert text.count("sg13g2_nor2_2") == 12 and ".B(1'b0)" in text


# Decks
def module(ports, cells):
    return {"ports": ports, "cells": cells}


def test_netlist_in_port_order(kit):
    print("paths: instances follow the kit's port order, with constants on the rails")
    found = paths.spice_netlist(kit, module(
        {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        {"u1": {"type": "sg13g2_nor2_2", "connections": {"A": [2], "B": ["0"], "Y": [7]}},
         "u2": {"type": "sg13g2_inv_2", "connections": {"A": [7], "Y": [3]}}}), "test")
    assert found.splitlines() == ["X1 n7 a 0 vdd 0 sg13g2_nor2_2", "X2 y n7 vdd 0 sg13g2_inv_2"]


def test_netlist_refuses_bad_names(kit):
    print("paths: a port named as a rail or as an inner net, or a pin left open, fails")
    for name in ("VDD", "n7"):
        with pytest.raises(PathError, match="net name"):
            paths.spice_netlist(kit, module({name: {"direction": "input", "bits": [2]}}, {}), "test")
    with pytest.raises(PathError, match="not connected"):
        paths.spice_netlist(kit, module({"a": {"direction": "input", "bits": [2]}},
                                        {"u1": {"type": "sg13g2_inv_2", "connections": {"A": [2]}}}), "test")


def test_cone_keeps_switching_cells_and_their_side_drivers(kit):
    print("paths: the deck keeps the start's fan-out cone and the drivers of its side inputs, nothing else")
    ports = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
             "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [5]}}
    cells = {"u1": {"type": "sg13g2_inv_2", "connections": {"A": [2], "Y": [6]}},
             "u2": {"type": "sg13g2_inv_2", "connections": {"A": [3], "Y": [7]}},
             "u3": {"type": "sg13g2_nor2_2", "connections": {"A": [6], "B": [7], "Y": [4]}},
             "u4": {"type": "sg13g2_inv_2", "connections": {"A": [3], "Y": [5]}},
             "u5": {"type": "sg13g2_inv_2", "connections": {"A": [4], "Y": [8]}}}
    kept = paths.cone(kit, module(ports, cells), "a")["cells"]
    # u1, u3 and u5 switch; u2 sets u3's side input B; u4 reads only b and drives nothing kept
    assert sorted(kept) == ["u1", "u2", "u3", "u5"]
    assert sorted(paths.cone(kit, module(ports, cells), "b")["cells"]) == ["u1", "u2", "u3", "u4", "u5"]


def test_deck_loads_every_net_of_the_cone(kit, designs):
    print("paths: every net of the cone gets the wire, each output in the cone its port load, once")
    corner = kit.corner("tt")
    header = kit.header(corner)
    design = paths.Design("test", designs[0]["chain"].source, designs[0]["chain"].script, (0.1,), 0.0, 0.002,
                          {"y": 0.05, "z": 0.02}, True)
    ports = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
             "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [5]}}
    cells = {"u1": {"type": "sg13g2_inv_2", "connections": {"A": [2], "Y": [6]}},
             "u2": {"type": "sg13g2_inv_2", "connections": {"A": [6], "Y": [4]}},
             "u3": {"type": "sg13g2_inv_2", "connections": {"A": [3], "Y": [5]}}}
    timed = paths.TimedPath("test", "a", "y", {"b": 0})
    text = paths.deck_text(kit, corner, header, module(ports, cells), design, timed, 0.1, ("rise", "fall"), 1e-9)
    caps = sorted(line for line in text.splitlines() if line.startswith("C"))
    assert caps == ["Cwire_a a 0 2e-15", "Cwire_n6 n6 0 2e-15", "Cwire_y y 0 2e-15", "Cy y 0 5e-14"]
    assert "X3" not in text and "sg13g2_inv_2" in text
    with pytest.raises(PathError, match="not in the fan-out cone"):
        paths.deck_text(kit, corner, header, module(ports, cells), design, paths.TimedPath("test", "a", "z", {"b": 0}),
                        0.1, ("rise", "fall"), 1e-9)


def test_deck_needs_every_input_held(kit, designs):
    print("paths: a path that leaves an input unheld or holds a port that is not an input fails")
    corner = kit.corner("tt")
    design = designs[0]["chain"]
    ports = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
             "y": {"direction": "output", "bits": [4]}}
    cells = {"u1": {"type": "sg13g2_inv_2", "connections": {"A": [2], "Y": [4]}}}
    for levels in ({}, {"b": 0, "q": 1}):
        timed = paths.TimedPath("chain", "a", "y", levels)
        with pytest.raises(PathError, match="unheld"):
            paths.deck_text(kit, corner, kit.header(corner), module(ports, cells), design, timed, 0.1,
                            ("fall", "rise"), 1e-9)
    text = paths.deck_text(kit, corner, kit.header(corner), module(ports, cells), design,
                           paths.TimedPath("chain", "a", "y", {"b": 1}), 0.1, ("fall", "rise"), 1e-9)
    assert "Vb b 0 1.2" in text and "Cy y 0 5e-14" in text and "targ v(y) val=0.6 fall=1" in text

    # each edge in a transient of its own, from the input's level before it
    print("paths: the rising input starts low and the falling input high, each with its own transient")
    assert "Vin a 0 PWL(0 0 5e-11 0 2.16666667e-10 1.2)" in text
    assert "alter @vin[pwl] = [ 0 1.2 5e-11 1.2 2.16666667e-10 0 ]" in text
    assert text.count("\ntran ") == 2

    # the spice library's paths start with its driver waveform: 0.1 ns from 20 to 80 %, the input at
    # 50 % 0.1 ns after the waveform's start and at its end 0.3 ns after it, settled at 98 %
    print("paths: the driver waveform at the start input")
    text = paths.deck_text(kit, corner, kit.header(corner), module(ports, cells), design,
                           paths.TimedPath("chain", "a", "y", {"b": 1}), 0.1, ("fall", "rise"), 1e-9,
                           paths.characterise.DRIVER)
    assert "Vin a 0 PWL(0 0 5e-11 0 7e-11 0.024 " in text and " 1.5e-10 0.6 " in text and " 3.5e-10 1.2)" in text
    assert "alter @vin[pwl] = [ 0 1.2 5e-11 1.2 7e-11 1.176 " in text
    assert "level_1 find v(y) at=1.295e-09" in text


@pytest.mark.parametrize("levels, match", [
    ((1.2, 0.024), None), ((1.2, 0.0241), "after the rise input"), ((1.1759, 0.0), "before the rise input"),
])
def test_rails_checked(levels, match):
    print(f"paths: output at {levels} V around the rising input, 2 % of the rail allowed")
    rows = [["rise", 1e-10, levels[0], levels[1]], ["fall", 1.1e-10, levels[1], 1.2]]
    if match is None:
        assert paths.spice_delays(rows, "deck", 1.2, ("fall", "rise")) == {"rise": 1e-10, "fall": 1.1e-10}
    else:
        with pytest.raises(PathError, match=match):
            paths.spice_delays(rows, "deck", 1.2, ("fall", "rise"))


def test_missing_result_fails():
    print("paths: a deck without its fall result fails")
    with pytest.raises(PathError, match="fall missing"):
        paths.spice_delays([["rise", 1e-10, 1.2, 0.0]], "deck", 1.2, ("fall", "rise"))


# OpenSTA runs on a made-up library
def chain_cases(designs):
    timed = [t for t in designs[1] if t.design == "chain" and t.end == "w"][0]
    return timed, [(paths.case_label(timed, 0.3), 0.3, timed)]


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("  write_sdf", "  # write_sdf"), "OpenSTA exit"),
    (lambda text: text.replace('puts "PATHS DONE"', 'foreach case $cases { file delete [lindex $case 0].sdf }\n'
                                                      'puts "PATHS DONE"'), "wrote no SDF"),
], ids=["never written", "gone after the run"])
def test_missing_sdf_fails(kit, tmp_path, designs, monkeypatch, edit, match):
    print(f"paths: an STA run without its SDF fails the stage ({match})")
    lib = made_up_library(kit, tmp_path, ("sg13g2_inv_2",))
    mapping = paths.map_design(designs[0]["chain"], lib, tmp_path / "chain", "spice", "tt")
    script = tmp_path / "paths.tcl"
    script.write_text(edit(paths.STA_SCRIPT.read_text()))
    monkeypatch.setattr(paths, "STA_SCRIPT", script)
    with pytest.raises(PathError, match=match):
        paths.run_sta(lib, mapping.netlist, designs[0]["chain"], chain_cases(designs)[1], tmp_path / "sta")


def test_broken_yosys_run_fails(kit, tmp_path, designs):
    print("paths: a mapping script with an error fails, where a library that lacks cells only leaves a design out")
    lib = made_up_library(kit, tmp_path, SIX)
    script = tmp_path / "map_slice.tcl"
    script.write_text(designs[0]["slice"].script.read_text().replace("abc -liberty", "abc -libertyy"))
    broken = paths.Design("slice", designs[0]["slice"].source, script, (0.1,), 0.01)
    with pytest.raises(PathError, match="failed: ERROR: Command syntax error"):
        paths.map_design(broken, lib, tmp_path / "slice", "spice", "tt")


def test_garbled_library_fails(kit, tmp_path, designs):
    print("paths: a library cut short fails with one line")
    lib = made_up_library(kit, tmp_path, ("sg13g2_inv_2",))
    text = lib.read_text()
    lib.write_text(text[:len(text) // 2])
    with pytest.raises(PathError, match="not readable|closing brace"):
        paths.map_design(designs[0]["chain"], lib, tmp_path / "chain", "spice", "tt")


def test_sta_warning_fails(kit, tmp_path, designs):
    print("paths: OpenSTA's warning on a table with an unknown template fails the stage")
    lib = made_up_library(kit, tmp_path, ("sg13g2_inv_2",))
    mapping = paths.map_design(designs[0]["chain"], lib, tmp_path / "chain", "spice", "tt")
    text = lib.read_text().replace("cell_fall (delay_3x3)", "cell_fall (delay_unknown)", 1)
    lib.write_text(text)
    with pytest.raises(PathError, match="(?i)OpenSTA.*warning"):
        paths.run_sta(lib, mapping.netlist, designs[0]["chain"], chain_cases(designs)[1], tmp_path / "sta")


def hand_chain(slew, wire=0.0):
    """Arrival at w and the slews on the way, a to w through three inv_2, read from the tables by hand.

    Loads: n1 carries one inverter input, n2 three, and w the design's 0.05 pF, each net the wire
    besides. A net's load is the capacitance of its receivers for the net's own edge.
    """
    tables = made_up_tables("sg13g2_inv_2")
    caps = {"rise": RISE_CAP, "fall": FALL_CAP}
    found = {}
    for input_edge in ("rise", "fall"):
        edge, arrival, slew_in, stages = input_edge, 0.0, slew, []
        for receivers, port_load in ((1, 0.0), (3, 0.0), (0, 0.05)):
            edge = "fall" if edge == "rise" else "rise"
            load = receivers * caps[edge] + port_load + wire
            delay = bilinear(SLEWS, LOADS, tables[f"cell_{edge}"].values, slew_in, load)
            stages.append((edge, slew_in, load, delay))
            slew_in = bilinear(SLEWS, LOADS, tables[f"{edge}_transition"].values, slew_in, load)
            arrival += delay
        found[input_edge] = (arrival, stages)
    return found


def test_chain_against_hand_sum(kit, tmp_path, designs):
    print("paths: STA's a-to-w arrival equals the sum of table values read by hand, both edges")
    lib = made_up_library(kit, tmp_path, ("sg13g2_inv_2",))
    design = designs[0]["chain"]
    mapping = paths.map_design(design, lib, tmp_path / "chain", "spice", "tt")
    _, cases = chain_cases(designs)
    label = cases[0][0]
    timings = paths.run_sta(lib, mapping.netlist, design, cases, tmp_path / "sta")
    hand = hand_chain(0.3)

    # the first stage reads its 0.3 ns slew in the last slew interval, the last stage its 0.05 pF in
    # the last load interval, and every stage lies off the grid in both axes
    assert SLEWS[-2] < 0.3 < SLEWS[-1] and LOADS[-2] < hand["rise"][1][2][2] < LOADS[-1]
    for _, stages in hand.values():
        for _, slew_in, load, _ in stages:
            assert slew_in not in SLEWS and load not in LOADS
    for input_edge in ("rise", "fall"):
        arrival, stages = hand[input_edge]
        print(f"  {input_edge} input: STA {timings[('liberty', label, input_edge)].arrival:.6f} ns, "
              f"hand {arrival:.6f} ns over {[(e, round(s, 4), round(c, 4)) for e, s, c, _ in stages]}")
        assert timings[("liberty", label, input_edge)].arrival == pytest.approx(arrival, rel=1e-4)
    assert abs(hand["rise"][0] - hand["fall"][0]) > 0.05 * hand["rise"][0], "edges too alike to show a swap"

    # the SDF entry of u4, the last inverter, against its own tables at its input slews
    sdf = (tmp_path / "sta" / f"{label}.sdf").read_text()
    entry = re.search(r'\(INSTANCE u4\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Y \(([\d.]+)::([\d.]+)\) '
                      r'\(([\d.]+)::([\d.]+)\)\)', sdf)
    assert entry, "no IOPATH of u4 in the SDF"
    rise_out, fall_out = float(entry.group(2)), float(entry.group(4))
    last = {stages[-1][0]: stages[-1][3] for _, stages in hand.values()}
    print(f"  u4 IOPATH rise {rise_out} ns, fall {fall_out} ns; by hand rise {last['rise']:.6f}, "
          f"fall {last['fall']:.6f}")
    assert rise_out == pytest.approx(last["rise"], abs=2e-6)
    assert fall_out == pytest.approx(last["fall"], abs=2e-6)


def test_chain_with_wire_against_hand_sum(kit, tmp_path, designs):
    print("paths: with 4 fF of wire on every net, STA's a-to-w arrival is the hand sum with the wire on each net once")
    lib = made_up_library(kit, tmp_path, ("sg13g2_inv_2",))
    design = dataclasses.replace(designs[0]["chain"], wire=0.004)
    mapping = paths.map_design(design, lib, tmp_path / "chain", "spice", "tt")
    _, cases = chain_cases(designs)
    label = cases[0][0]
    timings = paths.run_sta(lib, mapping.netlist, design, cases, tmp_path / "sta")
    hand, bare = hand_chain(0.3, wire=0.004), hand_chain(0.3)
    for input_edge in ("rise", "fall"):
        arrival = timings[("liberty", label, input_edge)].arrival
        print(f"  {input_edge} input: STA {arrival:.6f} ns, hand {hand[input_edge][0]:.6f} ns, "
              f"without the wire {bare[input_edge][0]:.6f} ns")
        assert arrival == pytest.approx(hand[input_edge][0], rel=1e-4)
        assert hand[input_edge][0] - bare[input_edge][0] > 0.01 * bare[input_edge][0]


@pytest.mark.parametrize("scaled, slew", [("delay", 0.3), ("transition", 0.1)])
def test_held_state_chosen(kit, tmp_path, designs, scaled, slew):
    print(f"paths: through a21oi_1 B1 with A1 = A2 = 0 and the inverter after it, the other B1 states with "
          f"three times the {scaled}; STA reads the held state's arc, and OpenSTA 3.1.0 merges the other "
          f"arcs' transitions unless they are disabled")
    design = designs[0]["slice"]
    timed = [t for t in designs[1] if t.through == "sg13g2_a21oi_1/B1"][0]
    assert timed.levels["a0"] == 0 and timed.levels["b0"] == 0
    even = made_up_library(kit, tmp_path / "even", SIX)
    mapping = paths.map_design(design, even, tmp_path / "slice", "spice", "tt")

    # the held state keeps its tables, the other two B1 states get three times the delay or transition
    def scale(arc):
        return 3 if arc.cell == "sg13g2_a21oi_1" and arc.pin == "B1" and arc.when != "!A1&!A2" else 1
    uneven = made_up_library(kit, tmp_path / "uneven", SIX,
                             **{"state_scale" if scaled == "delay" else "slew_scale": scale})
    cases = [(paths.case_label(timed, slew), slew, timed)]
    found = {name: paths.run_sta(lib, mapping.netlist, design, cases, tmp_path / name)
             for name, lib in (("even", even), ("uneven", uneven))}
    for edge in ("rise", "fall"):
        timing = found["uneven"][("liberty", cases[0][0], edge)]
        stages = [(cell, pin) for _, pin, cell in timing.pins]
        assert ("sg13g2_a21oi_1", "B1") in stages and stages.index(("sg13g2_a21oi_1", "B1")) < len(stages) - 1
        print(f"  {edge} input: {timing.arrival:.6f} ns with the other states' {scaled} tripled, "
              f"{found['even'][('liberty', cases[0][0], edge)].arrival:.6f} ns with all states alike "
              f"(stages {', '.join(cell for cell, _ in stages)})")
        assert timing.arrival == pytest.approx(found["even"][("liberty", cases[0][0], edge)].arrival, rel=1e-6)


# The stage on a made-up library of all six cells, with ngspice runs of every path
def test_stage_times_every_path(kit, tmp_path, designs):
    print("paths: every path of both designs mapped, timed by STA and run in ngspice (made-up tables, "
          "so the errors are not judged)")
    made_up_library(kit, tmp_path, SIX)
    mappings, rows = paths.time_library(kit, "tt", "spice", tmp_path, workers=2)
    assert all(m.mapped for m in mappings)
    _, timed = designs
    expected = sum(len(designs[0][t.design].slews) for t in timed) * 2
    assert len(rows) == expected
    for row in rows:
        assert row["spice_ns"] > 0 and row["sdf_ns"] == pytest.approx(row["sta_ns"], abs=1e-4)
    passing = {(row["path"], row["passes"]) for row in rows if row["design"] == "slice"}
    print(f"  slice paths and whether they pass their cell: {sorted(passing)}")
    for needed in ("c_to_carry", "s_to_sel"):
        assert (needed, "yes") in passing
