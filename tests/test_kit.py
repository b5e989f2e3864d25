# Kit access and the kit stage
import csv
import json
import re

import pytest

from plumbdelay import kit_stage
from plumbdelay.cells import NetlistError
from plumbdelay.kit import Kit, KitError, read_header, read_liberty

INV_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
INV_LOADS = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


def header_of(path):
    return read_header(read_liberty(path), path)


def variant(cases, tmp_path, name, old, new):
    """Copy of the accepted case header with one attribute line changed."""
    text = (cases / "kit" / "good.lib").read_text()
    assert old in text
    path = tmp_path / f"{name}.lib"
    path.write_text(text.replace(old, new))
    return path


# kit root and corners
def test_unknown_kit_names_its_path(kit):
    print("kit nokit under", kit.root.parent)
    with pytest.raises(KitError, match=re.escape(str(kit.root.parent / "nokit"))):
        Kit(pdk_root=kit.root.parent, name="nokit")


def test_unknown_corner_names_the_specification(kit):
    with pytest.raises(KitError, match=r"unknown corner 'zz'.*plumbdelay\.limits\.toml"):
        kit.corner("zz")


def test_corners_from_model_library_and_specification(kit):
    sections = kit.sections()
    print("sections:", ", ".join(sections))
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"} <= set(sections)
    assert not [s for s in sections if s.endswith(("_mismatch", "_stat"))]

    corners = kit.corners()
    assert list(corners) == ["tt", "ss", "ff"]
    expected = {"tt": ("mos_tt", 1.2, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
                "ss": ("mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
                "ff": ("mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib")}
    for name, (section, vdd, temp, liberty) in expected.items():
        corner = corners[name]
        assert (corner.section, corner.vdd, corner.temp, corner.liberty.name) == (section, vdd, temp, liberty)


def test_specification_process_without_section_fails(kit, cases):
    spec = cases / "kit" / "spec_unknown_process.toml"
    with pytest.raises(KitError, match=r"corner xx: section mos_xx not in .*cornerMOSlv\.lib"):
        Kit(pdk_root=kit.root.parent, spec=spec).corners()


def test_skewed_corner_has_no_kit_liberty(kit, cases):
    corners = Kit(pdk_root=kit.root.parent, spec=cases / "kit" / "spec_extra.toml").corners()
    assert corners["sf"].section == "mos_sf"
    assert corners["sf"].liberty is None


def test_corner_without_kit_liberty(kit, cases):
    spec_kit = Kit(pdk_root=kit.root.parent, spec=cases / "kit" / "spec_extra.toml")
    corner = spec_kit.corner("tt27")
    assert (corner.section, corner.temp, corner.liberty) == ("mos_tt", 27.0, None)
    with pytest.raises(KitError, match="corner tt27: the kit ships no Liberty"):
        spec_kit.header("tt27")


def test_missing_specification_fails(kit, tmp_path):
    spec = tmp_path / "absent.toml"
    with pytest.raises(KitError, match=re.escape(str(spec))):
        Kit(pdk_root=kit.root.parent, spec=spec).corners()


def test_missing_corner_library_fails_naming_it(fake_kit):
    root = fake_kit()
    assert Kit(pdk_root=root.parent).corner("tt").section == "mos_tt"

    # remove the corner file from the copy
    corner_lib = root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    corner_lib.unlink()
    with pytest.raises(KitError, match=re.escape(str(corner_lib))):
        Kit(pdk_root=root.parent)


# unknown cell in each kit view
@pytest.mark.parametrize("view, error, source", [
    ("area", KitError, r"sg13g2_stdcell\.lef"),
    ("grid", KitError, r"sg13g2_stdcell_typ_1p20V_25C\.lib"),
    ("subckt", NetlistError, r"sg13g2_stdcell\.spice"),
])
def test_unknown_cell_fails_in_each_view(kit, view, error, source):
    call = {"area": lambda: kit.area("sg13g2_nope"),
            "grid": lambda: kit.grid("sg13g2_nope", "tt"),
            "subckt": lambda: kit.subckt("sg13g2_nope")}[view]
    with pytest.raises(error, match=r"unknown cell 'sg13g2_nope'.*" + source):
        call()


# Liberty headers
@pytest.mark.parametrize("name, problem", [
    ("no_derate", "lacks slew_derate_from_library"),
    ("slew_order", "slew thresholds of rise are not ordered"),
    ("time_unit", "unit \"1hr\" not understood"),
])
def test_garbled_header_fails_naming_the_file(cases, name, problem):
    path = cases / "kit" / f"{name}.lib"
    with pytest.raises(KitError, match=re.escape(str(path)) + ".*" + re.escape(problem)):
        header_of(path)


def test_header_keeps_rise_and_fall_apart(cases):
    header = header_of(cases / "kit" / "good.lib")
    assert header.delay_threshold == {"rise": 0.45, "fall": 0.55, "in_rise": 0.4, "in_fall": 0.6}
    assert header.slew_levels("rise") == (0.1, 0.9)
    assert header.slew_levels("fall") == (0.3, 0.7)
    assert header.slew_span("rise") == pytest.approx(0.8)
    assert header.slew_span("fall") == pytest.approx(0.4)
    assert header.derate == 0.5
    assert header.time_unit == pytest.approx(1e-11, rel=1e-9)


def test_femtofarad_cap_unit(cases):
    assert header_of(cases / "kit" / "good.lib").cap_unit == pytest.approx(1e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, accepted", [
    ("output_threshold_pct_rise : 45", "output_threshold_pct_rise : 100", True),
    ("output_threshold_pct_rise : 45", "output_threshold_pct_rise : 100.5", False),
    ("output_threshold_pct_fall : 55", "output_threshold_pct_fall : -0.5", False),
    ("slew_upper_threshold_pct_fall : 70", "slew_upper_threshold_pct_fall : 30.5", True),
    ("slew_upper_threshold_pct_fall : 70", "slew_upper_threshold_pct_fall : 30", False),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0.01", True),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0", False),
    ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,xf)", False),
    ("time_unit : \"10ps\"", "time_unit : \"ten ps\"", False),
])
def test_header_limits(cases, tmp_path, old, new, accepted):
    path = variant(cases, tmp_path, "limit", old, new)
    if accepted:
        header_of(path)
    else:
        with pytest.raises(KitError, match=re.escape(str(path))):
            header_of(path)


def test_missing_liberty_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError, match=re.escape(str(path))):
        read_liberty(path)


def test_typical_kit_header(kit):
    header = kit.header("tt")
    print("tt header:", header.delay_threshold, header.slew_levels("rise"), header.time_unit, header.cap_unit)
    assert header.delay_threshold == {"rise": 0.5, "fall": 0.5, "in_rise": 0.5, "in_fall": 0.5}
    assert header.slew_levels("rise") == header.slew_levels("fall") == (0.2, 0.8)
    assert header.derate == 1
    assert header.time_unit == pytest.approx(1e-9, rel=1e-9)
    assert header.cap_unit == pytest.approx(1e-12, rel=1e-9)


# grid and area
def test_inverter_grid_at_typical(kit):
    grid = kit.grid("sg13g2_inv_2", "tt")
    assert grid.template == "TIMING_DELAY_7x7ds1"
    assert grid.slews == INV_SLEWS
    assert grid.loads == INV_LOADS
    assert kit.grid("sg13g2_inv_2", "tt", related_pin="A") == grid
    with pytest.raises(KitError, match="no timing table for B"):
        kit.grid("sg13g2_inv_2", "tt", related_pin="B")


def test_inverter_area_from_lef(kit):
    assert kit.area("sg13g2_inv_2") == pytest.approx(1.92 * 3.78)
    assert kit.area("sg13g2_inv_2") == 7.2576


# kit stage command
def test_stage_writes_corner_table_and_cell(tmp_path, capsys):
    assert kit_stage.main(["--corner", "tt", "--build", str(tmp_path)]) == 0
    shown = capsys.readouterr().out
    print(shown)
    assert "sg13g2_stdcell_typ_1p20V_25C.lib" in shown and "area 7.2576 um2" in shown

    with (tmp_path / "kit" / "corners.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 1
    row = rows[0]
    assert (row["corner"], row["section"], float(row["vdd_v"]), float(row["temp_c"])) == ("tt", "mos_tt", 1.2, 25)
    assert float(row["slew_lower_rise_pct"]) == 20 and float(row["slew_upper_fall_pct"]) == 80
    assert float(row["time_unit_s"]) == pytest.approx(1e-9, rel=1e-9)
    assert float(row["cap_unit_f"]) == pytest.approx(1e-12, rel=1e-9)

    records = json.loads((tmp_path / "kit" / "cells.json").read_text())
    assert [r["cell"] for r in records] == ["sg13g2_inv_2"]
    record = records[0]
    assert record["area_um2"] == 7.2576
    assert record["ports"] == ["Y", "A", "VDD", "VSS"]
    assert (record["inputs"], record["outputs"]) == (["A"], ["Y"])
    assert sorted((d["name"], d["kind"], d["w_um"], d["ng"]) for d in record["devices"]) == [
        ("XN0", "nmos", 1.48, 2), ("XP0", "pmos", 2.24, 2)]
    assert tuple(record["grids"]["tt"]["slew_index"]) == INV_SLEWS
    assert tuple(record["grids"]["tt"]["load_index"]) == INV_LOADS


def test_stage_defaults_to_every_corner(tmp_path, capsys):
    assert kit_stage.main(["--build", str(tmp_path)]) == 0
    print(capsys.readouterr().out)
    with (tmp_path / "kit" / "corners.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [(r["corner"], float(r["vdd_v"]), float(r["temp_c"])) for r in rows] == [
        ("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)]
    records = json.loads((tmp_path / "kit" / "cells.json").read_text())
    assert list(records[0]["grids"]) == ["tt", "ss", "ff"]


def test_stage_shows_corner_without_kit_liberty(kit, cases, capsys):
    spec_kit = Kit(pdk_root=kit.root.parent, spec=cases / "kit" / "spec_extra.toml")
    corners = kit_stage.corner_rows(spec_kit, ["tt", "tt27"])
    assert corners[0]["kit_liberty"] == "sg13g2_stdcell_typ_1p20V_25C.lib" and corners[0]["slew_derate"] == 1
    assert corners[1]["kit_liberty"] == "" and corners[1]["slew_derate"] == ""
    records = [kit_stage.cell_record(spec_kit, "sg13g2_inv_2", corners)]
    assert list(records[0]["grids"]) == ["tt"]
    kit_stage.show(corners, records)
    shown = capsys.readouterr().out
    print(shown)
    assert re.search(r"^tt27 .* none$", shown, re.M)
    assert "header tt27" not in shown and "grid tt27" not in shown


@pytest.mark.parametrize("argv, source", [
    (["--corner", "zz"], "plumbdelay.limits.toml"),
    (["--corner", "tt", "--cell", "sg13g2_nope"], "sg13g2_stdcell.spice"),
])
def test_stage_reports_bad_input_in_one_line(tmp_path, capsys, argv, source):
    assert kit_stage.main(argv + ["--build", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(lines)
    assert len(lines) == 1 and source in lines[0] and "Traceback" not in captured.err
    assert not (tmp_path / "kit").exists()


def test_stage_reports_missing_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert kit_stage.main(["--build", str(tmp_path)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and str(tmp_path / "pdk" / "ihp-sg13g2") in lines[0]


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()
