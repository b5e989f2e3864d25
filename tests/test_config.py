# Sign-off configuration of the formula variant
import pytest

from plumbdelay import config, paths
from plumbdelay.config import ConfigError


def cell_file(build, corner, cell):
    path = build / "lib" / "formula" / corner / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("/* cell */\n")


def test_only_corners_with_a_cell_get_a_lib(tmp_path):
    print("config: tt and ff hold a cell, ss none")
    cell_file(tmp_path, "tt", "sg13g2_inv_2")
    cell_file(tmp_path, "ff", "sg13g2_inv_2")
    (tmp_path / "lib" / "formula" / "ff" / "plumbdelay_formula_ff.lib").write_text("/* merged */\n")
    (tmp_path / "lib" / "formula" / "ss").mkdir(parents=True)
    cells = {corner: config.written_cells(tmp_path, corner) for corner in ("tt", "ss", "ff")}
    assert cells == {"tt": ["sg13g2_inv_2"], "ss": [], "ff": ["sg13g2_inv_2"]}
    text = config.config_text(cells)
    print(text)
    assert text.splitlines()[0] == config.FIRST_LINE
    assert 'lib = ["build/lib/formula/tt/plumbdelay_formula_tt.lib"]' in text
    assert 'lib = ["build/lib/formula/ff/plumbdelay_formula_ff.lib"]' in text
    assert 'name = "ss"' not in text and "plumbdelay_formula_ss" not in text
    assert text.count("[[fault]]") == len(config.FAULTS)
    for fault in config.FAULTS:
        assert f'patch = "{fault["patch"]}"' in text


def test_stale_configuration_fails(tmp_path):
    print("config: a committed file that differs from the build fails, an equal one passes")
    text = config.config_text({"tt": ["sg13g2_inv_2"], "ss": [], "ff": []})
    stale = config.config_text({"tt": ["sg13g2_inv_2"], "ss": ["sg13g2_inv_2"], "ff": []})
    path = tmp_path / "formula.toml"
    path.write_text(stale)
    with pytest.raises(ConfigError, match="differs"):
        config.check(path, text)
    path.write_text(text)
    config.check(path, text)


def test_missing_configuration_fails(tmp_path):
    print("config: a missing committed file fails")
    with pytest.raises(ConfigError, match="not found"):
        config.check(tmp_path / "formula.toml", "text\n")


def mapping_record(build, corner, slice_mapped, chain_mapped):
    path = build / "report" / f"mapping_formula_{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["variant,corner,design,mapped,cells,reason"]
    for design, mapped in (("slice", slice_mapped), ("chain", chain_mapped)):
        rows.append(f"formula,{corner},{design},{'yes' if mapped else 'no'},,"
                    f"{'' if mapped else 'ABC: Error: Current library is not available.'}")
    path.write_text("\n".join(rows) + "\n")


def test_corner_that_maps_neither_design_gets_no_lib(tmp_path, kit):
    print("config: tt maps the chain, ss maps neither design, ff has no cell")
    for corner in ("tt", "ss"):
        cell_file(tmp_path, corner, "sg13g2_inv_2")
    (tmp_path / "lib" / "formula" / "ff").mkdir(parents=True)
    mapping_record(tmp_path, "tt", False, True)
    mapping_record(tmp_path, "ss", False, False)
    text = config.current_text(kit, tmp_path)
    print(text)
    assert 'lib = ["build/lib/formula/tt/plumbdelay_formula_tt.lib"]' in text
    assert "plumbdelay_formula_ss" not in text and "# ss: the library of sg13g2_inv_2 maps neither design" in text
    assert "Current library is not available" in text


def test_missing_or_garbled_mapping_record_fails(tmp_path, kit):
    print("config: a corner with a cell and no mapping record, or a garbled one, fails")
    cell_file(tmp_path, "tt", "sg13g2_inv_2")
    with pytest.raises(paths.PathError, match="not found"):
        config.current_text(kit, tmp_path)
    mapping_record(tmp_path, "tt", True, True)
    path = tmp_path / "report" / "mapping_formula_tt.csv"
    path.write_text(path.read_text().replace(",yes,", ",maybe,", 1))
    with pytest.raises(paths.PathError, match="garbled"):
        config.current_text(kit, tmp_path)
