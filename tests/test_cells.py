# Cell topology from the kit netlist
import re

import pytest

from plumbdelay.cells import NetlistError, number, read_subckt

TOPOLOGY = {
    "sg13g2_inv_2": (["Y", "A", "VDD", "VSS"], 2, ["A"], ["Y"]),
    "sg13g2_nand3_1": (["Y", "A", "B", "C", "VDD", "VSS"], 6, ["A", "B", "C"], ["Y"]),
    "sg13g2_nor2_2": (["Y", "A", "B", "VDD", "VSS"], 4, ["A", "B"], ["Y"]),
    "sg13g2_a21oi_1": (["Y", "A1", "A2", "B1", "VDD", "VSS"], 6, ["A1", "A2", "B1"], ["Y"]),
    "sg13g2_mux2_1": (["X", "A0", "A1", "S", "VDD", "VSS"], 12, ["A0", "A1", "S"], ["X"]),
    "sg13g2_buf_8": (["X", "A", "VDD", "VSS"], 4, ["A"], ["X"]),
}


def by_name(subckt):
    return {d.name: d for d in subckt.devices}


# kit cells
@pytest.mark.parametrize("cell", list(TOPOLOGY))
def test_topology_of_the_six_cells(kit, cell):
    ports, count, inputs, outputs = TOPOLOGY[cell]
    subckt = kit.subckt(cell)
    print(f"{cell}: ports {subckt.ports}, {len(subckt.devices)} devices")
    assert subckt.ports == ports
    assert len(subckt.devices) == count
    assert subckt.inputs() == inputs
    assert subckt.outputs() == outputs
    assert subckt.supplies == ["VDD", "VSS"]
    assert {d.kind for d in subckt.devices} == {"nmos", "pmos"}
    assert all(d.l == pytest.approx(130e-9, rel=1e-9) for d in subckt.devices)


def test_inverter_devices(kit):
    devices = by_name(kit.subckt("sg13g2_inv_2"))
    nmos, pmos = devices["XN0"], devices["XP0"]
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("Y", "A", "VSS", "VSS")
    assert (pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("Y", "A", "VDD", "VDD")
    assert nmos.w == pytest.approx(1.48e-6, rel=1e-9) and pmos.w == pytest.approx(2.24e-6, rel=1e-9)
    assert nmos.size == ("nmos", 1480, 130, 2)
    assert pmos.size == ("pmos", 2240, 130, 2)


def test_stack_order_from_the_output(kit):
    nand = by_name(kit.subckt("sg13g2_nand3_1"))
    assert (nand["XN0"].drain, nand["XN0"].gate) == ("Y", "A")
    assert (nand["XN1"].drain, nand["XN1"].gate, nand["XN1"].source) == ("net2", "B", "net3")
    assert (nand["XN2"].gate, nand["XN2"].source) == ("C", "VSS")

    nor = by_name(kit.subckt("sg13g2_nor2_2"))
    assert (nor["XP1"].drain, nor["XP1"].gate, nor["XP1"].source) == ("Y", "B", "net1")
    assert (nor["XP0"].gate, nor["XP0"].source) == ("A", "VDD")


def test_internal_stage_nodes(kit):
    buf = kit.subckt("sg13g2_buf_8")
    assert sorted(d.name for d in buf.driving("net1")) == ["XN0", "XP0"]
    assert sorted(d.name for d in buf.devices if d.gate == "net1") == ["XN1", "XP1"]

    mux = kit.subckt("sg13g2_mux2_1")
    assert sorted(d.name for d in mux.driving("Sb")) == ["XN0", "XP0"]
    assert sorted(d.name for d in mux.devices if d.gate == "net6") == ["XN5", "XP5"]


# own netlists
def test_continued_line_and_unequal_sizes(cases):
    subckt = read_subckt(cases / "netlist" / "good.spice", "case_nand2")
    devices = by_name(subckt)
    assert devices["XP1"].l == pytest.approx(150e-9, rel=1e-9) and devices["XP1"].ng == 2
    assert devices["XP0"].l == pytest.approx(130e-9, rel=1e-9) and devices["XP0"].ng == 1
    assert devices["XN0"].w == pytest.approx(740e-9, rel=1e-9)
    assert devices["XN1"].w == pytest.approx(550e-9, rel=1e-9)
    assert (subckt.inputs(), subckt.outputs()) == (["A", "B"], ["Y"])
    assert sorted(d.name for d in subckt.driving("net1")) == ["XN0", "XN1"]


@pytest.mark.parametrize("text, value", [("1.48u", 1.48e-6), ("130.00n", 130e-9), ("2.812e-13", 2.812e-13),
                                         ("3", 3.0), ("5f", 5e-15)])
def test_number(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.48um", "w", "1,5u", ""])
def test_garbled_number_fails(text):
    with pytest.raises(NetlistError, match="not understood"):
        number(text)


@pytest.mark.parametrize("name, cell, problem", [
    ("no_ends.spice", "case_inv", "case_inv has no .ends"),
    ("unclosed_before_next.spice", "case_inv", "line not understood: .subckt case_buf"),
    ("no_width.spice", "case_inv", "XN0 lacks 'w'"),
    ("good.spice", "case_inv", "unknown cell 'case_inv'"),
])
def test_bad_netlist_fails_naming_it(cases, name, cell, problem):
    path = cases / "netlist" / name
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, cell)
    assert str(path) in str(caught.value) and problem in str(caught.value)


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match=re.escape(str(path))):
        read_subckt(path, "sg13g2_inv_2")


# stages
STAGES = {
    "sg13g2_inv_2": [("Y", ["XN0", "XP0"], ("A",), ())],
    "sg13g2_buf_8": [("net1", ["XN0", "XP0"], ("A",), ()), ("X", ["XN1", "XP1"], ("net1",), ())],
    "sg13g2_nand3_1": [("Y", ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"], ("A", "B", "C"), ("net2", "net3"))],
    "sg13g2_nor2_2": [("Y", ["XN0", "XN1", "XP0", "XP1"], ("A", "B"), ("net1",))],
    "sg13g2_a21oi_1": [("Y", ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"], ("A1", "A2", "B1"), ("net1", "net2"))],
    "sg13g2_mux2_1": [("Sb", ["XN0", "XP0"], ("S",), ()),
                      ("net6", ["XN1", "XN2", "XN3", "XN4", "XP1", "XP2", "XP3", "XP4"], ("A0", "A1", "S", "Sb"),
                       ("net1", "net3", "net4", "net5")),
                      ("X", ["XN5", "XP5"], ("net6",), ())],
}


@pytest.mark.parametrize("cell", list(STAGES))
def test_stages_of_the_six_cells(kit, cell):
    stages = kit.subckt(cell).stages()
    for stage in stages:
        print(f"{cell}: {stage.output} from {', '.join(stage.inputs)} by {', '.join(d.name for d in stage.devices)}, "
              f"internal {list(stage.internal)}")
    found = [(s.output, sorted(d.name for d in s.devices), s.inputs, s.internal) for s in stages]
    assert found == STAGES[cell]

    # every device sits in exactly one stage
    names = [d.name for s in stages for d in s.devices]
    assert sorted(names) == sorted(d.name for d in kit.subckt(cell).devices)


def test_stage_text_of_the_buffer_input_stage(kit):
    stage = kit.subckt("sg13g2_buf_8").stages()[0]
    text = stage.text()
    print(text, end="")

    # the device lines exactly as the kit netlist writes them
    lines = kit.netlist.read_text().splitlines()
    start = lines.index(".subckt sg13g2_buf_8 X A VDD VSS")
    body = lines[start + 1:lines.index(".ends", start)]
    expected = [line for line in body if line.split()[0] in ("XN0", "XP0")]
    assert len(expected) == 2
    assert text.splitlines() == [".subckt sg13g2_buf_8_net1 net1 A VDD VSS", *expected, ".ends"]
    assert stage.ports == ("net1", "A", "VDD", "VSS")


def test_stage_text_keeps_continued_lines(cases):
    stages = read_subckt(cases / "netlist" / "stages.spice", "case_buf").stages()
    print(stages[0].text(), end="")
    assert [s.output for s in stages] == ["net1", "X"]
    assert stages[0].text().splitlines()[2:4] == ["XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u", "+ l=130.00n ng=1 m=1"]


@pytest.mark.parametrize("cell, problem", [
    ("case_pass", "the stage of XN0, XP0 must have exactly one output net (a cell port or another stage's gate), "
                  "found 2 (A, Y)"),
    ("case_tap", "the stage of XP0, XP1, XN0, XN1 must have exactly one output net (a cell port or another stage's "
                 "gate), found 2 (T, Y)"),
    ("case_dangling", "the stage of XN1, XP1 must have exactly one output net (a cell port or another stage's "
                      "gate), found none"),
    ("case_loop", "stages Q, nb drive each other's gates"),
])
def test_badly_connected_stages_fail(cases, cell, problem):
    path = cases / "netlist" / "stages.spice"
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, cell).stages()
    print(caught.value)
    assert str(caught.value) == f"{path}: {cell}: {problem}"
