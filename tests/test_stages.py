# Stage commands on missing inputs
import os
import subprocess
import sys

import pytest

from plumbdelay.kit import ROOT

STAGES = [
    ("kit", ["kit"], "kit"),
    ("fit", ["fit", "--corner", "tt"], "kit"),
    ("caps", ["caps", "--corner", "tt"], "kit"),
    ("characterise", ["characterise", "--corner", "tt"], "kit"),
    ("leakage", ["leakage", "--corner", "tt"], "kit"),
    ("pins", ["pins", "--corner", "tt"], "kit"),
    ("pins build", ["pins", "--corner", "tt", "--cell", "sg13g2_nand3_1", "--build", "{build}"], "build"),
    ("grids", ["grids", "--corner", "tt"], "kit"),
    ("calibrate", ["calibrate", "--corner", "tt", "--build", "{build}"], "build"),
    ("liberty write", ["liberty", "write", "--variant", "formula", "--corner", "tt", "--build", "{build}"], "build"),
    ("liberty merge", ["liberty", "merge", "--variant", "spice", "--corner", "tt", "--build", "{build}"], "build"),
    ("paths", ["paths", "--corner", "tt", "--build", "{build}"], "build"),
    ("config", ["config", "--check", "{build}/formula.toml", "--build", "{build}"], "build"),
    ("report", ["report", "--corner", "tt", "--build", "{build}"], "build"),
    ("formula", ["formula", "--slew", "0.1", "--load", "0.01", "--build", "{build}"], "build"),
    ("solve", ["solve", "--corner", "tt", "--build", "{build}"], "build"),
    ("playback", ["playback", "--corner", "tt", "--build", "{build}"], "build"),
    ("stacks", ["stacks", "--corner", "tt", "--build", "{build}"], "build"),
    ("energy", ["energy", "--corner", "tt", "--build", "{build}"], "build"),
    ("classes", ["classes", "--corner", "tt", "--cell", "sg13g2_inv_2", "--build", "{build}"], "build"),
    ("bench-char", ["bench-char", "--corner", "tt", "--no-full"], "kit"),
    ("deckdiff", ["deckdiff", "{build}/signoff/plumbdelay-spice/report.json", "--csv", "{build}/deck.csv"], "build"),
]


@pytest.mark.parametrize("name, arguments, missing", STAGES, ids=[stage[0] for stage in STAGES])
def test_stage_stops_with_one_line_on_a_missing_input(tmp_path, name, arguments, missing):
    print(f"stage {name}: the {'kit' if missing == 'kit' else 'build folder'} is empty")
    environment = dict(os.environ)
    if missing == "kit":
        environment["PDK_ROOT"] = str(tmp_path)
    build = tmp_path / "build"
    build.mkdir()
    command = [sys.executable, "-m", "plumbdelay"] + [word.format(build=build) for word in arguments]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert len(lines) == 1 and "Traceback" not in done.stderr
    assert ("not found" in lines[0]) or ("nokit" in lines[0])
