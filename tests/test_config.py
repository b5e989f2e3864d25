# Sign-off configuration of the formula variant
import pytest

from plumbdelay import config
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
