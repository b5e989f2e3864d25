# Kit table listing
import csv
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plumbdelay import report
from plumbdelay.report import ReportError

FIXTURES = Path(__file__).resolve().parent / "fixtures"
HEADER = ",".join(report.REFERENCE_HEADER)
LIMIT = 25.0


def arc_lines(errors, cell="sg13g2_nand3_1", arc="A-Y", table="cell_rise", kit_ps=100.0):
    return [f"{cell},{arc},combinational,{table},0 {number},{kit_ps * (1 + error / 100):.6f},{kit_ps:g}"
            for number, error in enumerate(errors)]


def write_reference(folder, lines, corner="tt", header=HEADER):
    path = Path(folder) / "models" / f"reference.{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def listing(tmp_path, folder, *extra):
    build = tmp_path / "build"
    status = report.main(["--reference", str(folder), "--build", str(build), *extra])
    return status, build


# limit, both sides
@pytest.mark.parametrize("error, listed", [(25.01, True), (-25.01, True), (25.0, False), (24.99, False),
                                           (-24.99, False)])
def test_arc_is_listed_only_strictly_above_the_limit(tmp_path, capsys, error, listed):
    print(f"reference: an arc at {error:+} % is {'listed' if listed else 'not listed'}")
    folder = tmp_path / "plumbdelay-spice"
    write_reference(folder, arc_lines([error] * 3) + arc_lines([1.0] * 3, table="cell_fall"))
    status, build = listing(tmp_path, folder, "--corner", "tt")
    assert status == 0
    out = capsys.readouterr().out
    assert ("sg13g2_nand3_1 A-Y cell_rise: median" in out) is listed
    assert ("no arc above 25 %" in out) is not listed
    assert "sg13g2_nand3_1 A-Y cell_fall: median" not in out
    with (build / "report" / "reference_spice_tt.csv").open() as handle:
        rows = {row["table"]: row for row in csv.DictReader(handle)}
    assert rows["cell_rise"]["above_limit"] == str(listed)
    assert float(rows["cell_rise"]["median_abs_pct"]) == pytest.approx(abs(error), abs=1e-6)
    assert rows["cell_fall"]["above_limit"] == "False"


def test_limit_comes_from_the_specification(tmp_path):
    print("reference: the bar is the specification's reference_plain_pct; a spec without it fails")
    assert report.reference_limit() == 25.0
    spec = tmp_path / "limits.toml"
    spec.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(ReportError, match="reference_plain_pct"):
        report.reference_limit(spec)
    spec.write_text("[limits]\nreference_plain_pct = 0\n")
    with pytest.raises(ReportError, match="not a positive number"):
        report.reference_limit(spec)


# medians and worst in both orders
@pytest.mark.parametrize("errors, median_abs, median", [([10.0, -30.0, 40.0], 30.0, 10.0),
                                                        ([10.0, -20.0, 40.0, -50.0], 30.0, -5.0)])
@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_arc_median_is_the_same_in_either_order(tmp_path, errors, median_abs, median, order):
    print(f"reference: errors {errors[::order]} give median {median_abs} %, signed {median:+} %")
    path = write_reference(tmp_path, arc_lines(errors)[::order])
    (arc,) = report.arc_medians(report.read_reference(path), LIMIT)
    assert arc["points"] == len(errors)
    assert arc["median_abs_pct"] == pytest.approx(median_abs)
    assert arc["median_pct"] == pytest.approx(median)
    assert arc["above_limit"] is True


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_worst_keeps_its_sign_and_index_in_either_order(tmp_path, order):
    print("reference: the worst of +10, -50, +40 is -50 at 0 1 whichever comes first")
    path = write_reference(tmp_path, arc_lines([10.0, -50.0, 40.0])[::order])
    (arc,) = report.arc_medians(report.read_reference(path), LIMIT)
    assert arc["worst_pct"] == pytest.approx(-50.0)
    assert arc["worst_index"] == "0 1"


@pytest.mark.parametrize("order", [1, -1], ids=["rise_first", "fall_first"])
def test_cell_median_spans_its_arcs_and_edges_stay_apart(tmp_path, order):
    print("reference: cell_rise at 30 % and cell_fall at 2 % of one pin pair, and the cell's median over both")
    lines = [arc_lines([30.0, 32.0, 34.0]), arc_lines([2.0, -4.0, 6.0], table="cell_fall")][::order]
    path = write_reference(tmp_path, lines[0] + lines[1])
    rows = report.read_reference(path)
    arcs = {arc["table"]: arc for arc in report.arc_medians(rows, LIMIT)}
    assert arcs["cell_rise"]["median_abs_pct"] == pytest.approx(32.0)
    assert arcs["cell_fall"]["median_abs_pct"] == pytest.approx(4.0)
    assert [arcs["cell_rise"]["above_limit"], arcs["cell_fall"]["above_limit"]] == [True, False]
    (cell,) = report.cell_medians(rows, list(arcs.values()))
    assert (cell["points"], cell["arcs"], cell["arcs_above"]) == (6, 2, 1)
    assert cell["median_abs_pct"] == pytest.approx((6.0 + 30.0) / 2)
    assert cell["median_pct"] == pytest.approx((6.0 + 30.0) / 2)


def test_conditions_of_one_pin_pair_are_arcs_of_their_own(tmp_path):
    print("reference: B1-Y and B1-Y@!A1&A2 are listed apart")
    path = write_reference(tmp_path, arc_lines([40.0], cell="sg13g2_a21oi_1", arc="B1-Y@!A1&A2")
                           + arc_lines([1.0], cell="sg13g2_a21oi_1", arc="B1-Y"))
    arcs = report.arc_medians(report.read_reference(path), LIMIT)
    assert [(arc["arc"], arc["above_limit"]) for arc in arcs] == [("B1-Y@!A1&A2", True), ("B1-Y", False)]


# bad input
def test_missing_file_fails(tmp_path):
    print("reference: a missing file fails naming it")
    with pytest.raises(ReportError, match="reference.tt.csv not found"):
        report.read_reference(tmp_path / "models" / "reference.tt.csv")


def test_empty_file_fails(tmp_path):
    print("reference: an empty file and a header alone each fail")
    path = tmp_path / "reference.tt.csv"
    path.write_text("")
    with pytest.raises(ReportError, match="reference.tt.csv: empty"):
        report.read_reference(path)
    path.write_text(HEADER + "\n")
    with pytest.raises(ReportError, match="reference.tt.csv: a header and no rows"):
        report.read_reference(path)


@pytest.mark.parametrize("header", ["cell,arc,timing_type,table,index,kit_ps,own_ps",
                                    "cell,arc,table,index,own_ps,kit_ps",
                                    HEADER + ",note"])
def test_wrong_header_fails(tmp_path, header):
    print(f"reference: header {header} fails")
    path = write_reference(tmp_path, arc_lines([1.0]), header=header)
    with pytest.raises(ReportError, match=r"reference.tt.csv line 1: header"):
        report.read_reference(path)


@pytest.mark.parametrize("line, says", [
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,fast,100", "own_ps 'fast' is not a number"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101,", "kit_ps '' is not a number"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101,nan", "kit_ps is nan"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,inf,100", "own_ps is inf"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101,0", "kit_ps 0 is not positive"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101,-100", "kit_ps -100 is not positive"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,1,101,100", "index '1' is not two positions"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 -1,101,100", "index '0 -1' is not two positions"),
    ("sg13g2_nand3_1,A-Y,combinational,rise_power,0 1,101,100", "table 'rise_power' is not one of"),
    ("sg13g2_nand3_1,,combinational,cell_rise,0 1,101,100", "arc is empty"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101", "6 fields, not 7"),
    ("", "0 fields, not 7"),
    ("sg13g2_nand3_1,A-Y,combinational,cell_rise,0 0,99,100", "the same entry as line 2"),
])
def test_garbled_row_fails_naming_file_and_line(tmp_path, line, says):
    print(f"reference: row {line!r} fails with {says!r}")
    path = write_reference(tmp_path, arc_lines([1.0]) + [line] + arc_lines([2.0], table="cell_fall"))
    with pytest.raises(ReportError, match="reference.tt.csv line 3: " + says.replace("(", r"\(")):
        report.read_reference(path)


def test_bytes_that_are_not_text_fail(tmp_path):
    print("reference: a file that is not UTF-8 fails naming it")
    path = write_reference(tmp_path, arc_lines([1.0]))
    path.write_bytes(path.read_bytes() + b"\xff\xfe\x00\n")
    with pytest.raises(ReportError, match="reference.tt.csv: not text"):
        report.read_reference(path)


def test_command_fails_on_a_garbled_row_and_writes_nothing(tmp_path, capsys):
    print("reference: the command exits 1 on a garbled row, naming file and line")
    folder = tmp_path / "plumbdelay-spice"
    write_reference(folder, arc_lines([1.0]) + ["sg13g2_nand3_1,A-Y,combinational,cell_rise,0 1,101,0"])
    status, build = listing(tmp_path, folder, "--corner", "tt")
    assert status == 1
    assert "reference.tt.csv line 3: kit_ps 0 is not positive" in capsys.readouterr().err
    assert not (build / "report").exists()


def test_command_fails_on_a_requested_corner_without_its_file(tmp_path, capsys):
    print("reference: tt alone present, the default corners fail on ss, and --corner tt passes")
    folder = tmp_path / "plumbdelay-formula"
    write_reference(folder, arc_lines([1.0]))
    status, build = listing(tmp_path, folder)
    assert status == 1
    assert "plumbdelay-formula/models/reference.ss.csv not found" in capsys.readouterr().err
    assert not (build / "report").exists()
    status, build = listing(tmp_path, folder, "--corner", "tt")
    assert status == 0
    assert (build / "report" / "reference_formula_tt.csv").exists()
    assert (build / "report" / "reference_cells_formula_tt.csv").exists()


def test_command_refuses_other_modes_beside_it(tmp_path):
    print("reference: --reference with --split is a usage error")
    with pytest.raises(SystemExit) as stop:
        report.main(["--reference", str(tmp_path), "--split", str(tmp_path / "split.md")])
    assert stop.value.code != 0


# hand check on sg13g2_nand3_1 at tt
def own_tables(path, related_pin):
    group = parse_liberty(path.read_text())
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == related_pin:
                return {table.group_name: ([float(v) for v in str(table["index_1"][0]).strip('"').split(",")],
                                           [float(v) for v in str(table["index_2"][0]).strip('"').split(",")],
                                           [[float(v) for v in str(row).strip('"').split(",")]
                                            for row in table["values"]])
                        for table in timing.groups}
    raise AssertionError(f"{path} has no timing group for {related_pin}")


@pytest.mark.parametrize("table, opposite", [("cell_fall", "cell_rise"), ("cell_rise", "cell_fall")])
def test_hand_check_of_one_nand3_1_entry_at_tt(kit, cases, table, opposite):
    """index is "i j" of our own table, i along index_1 (slew): our entry 7 4 (1.263 ns, 0.0234 pF)
    lies on the kit's 7x7 grid at 5 1, so the kit's value there is read without interpolation."""
    print(f"reference: sg13g2_nand3_1 A-Y {table} at index 7 4 against our Liberty and the kit's")
    rows = report.read_reference(FIXTURES / "reference" / "reference.tt.csv")
    picked = {(row["table"], row["index"]): row for row in rows
              if row["cell"] == "sg13g2_nand3_1" and row["arc"] == "A-Y"}
    ours = own_tables(cases / "liberty" / "sg13g2_nand3_1_spice_tt.lib", "A")
    kits = kit.kit_tables("sg13g2_nand3_1", kit.corner("tt"))[("Y", "A", "")]

    # our grid point on the kit's grid
    slews, loads, values = ours[table]
    assert len(picked) == 4 * len(slews) * len(loads)
    kit_slews, kit_loads, kit_values = kits[table]
    slew, load = slews[7], loads[4]
    assert (slew, load) == (1.263, 0.0234)
    kit_i, kit_j = kit_slews.index(slew), kit_loads.index(load)

    # the report's row against both libraries
    row = picked[(table, (7, 4))]
    own_ps, kit_ps = values[7][4] * 1000, kit_values[kit_i][kit_j] * 1000
    print(f"reference: ours {own_ps:.3f} ps, kit {kit_ps:.3f} ps, report {row['own_ps']} ps, {row['kit_ps']} ps, "
          f"{row['error_pct']:+.3f} %")
    assert row["own_ps"] == pytest.approx(own_ps, rel=1e-6)
    assert row["kit_ps"] == pytest.approx(kit_ps, rel=1e-6)
    assert row["error_pct"] == pytest.approx((own_ps - kit_ps) / kit_ps * 100, rel=1e-6)

    # a swapped edge or a swapped index would not pass
    swapped_own = ours[opposite][2][7][4] * 1000
    swapped_kit = kits[opposite][2][kit_i][kit_j] * 1000
    assert abs(swapped_own - own_ps) / own_ps > 0.1
    assert abs(swapped_kit - kit_ps) / kit_ps > 0.1
    assert abs(values[4][7] * 1000 - own_ps) / own_ps > 1e-3
    assert picked[(table, (4, 7))]["own_ps"] == pytest.approx(values[4][7] * 1000, rel=1e-6)
