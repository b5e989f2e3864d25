# Series stacks
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from plumbdelay import devices, stacks
from plumbdelay.devices import FitError, Law, SmoothLaw
from plumbdelay.kit import ROOT
from plumbdelay.stacks import Body, Chain, Part

VDD = 1.2
VGS = np.linspace(0.0, VDD, int(round(VDD / devices.STEP)) + 1)
VDS = np.linspace(-devices.OVERSHOOT, VDD + devices.OVERSHOOT,
                  int(round((VDD + 2 * devices.OVERSHOOT) / devices.STEP)) + 1)

# Two nMOS-like laws that differ in every parameter, and a body term of the kit's size
NARROW = Law(B=3.5355e-4, n=1.7936, vth=0.4654, K=0.4979, m=0.5172, lam=0.4037)
WIDE = Law(B=2.4e-4, n=1.55, vth=0.40, K=0.62, m=0.75, lam=0.30)
SMOOTH = SmoothLaw(B=4.9e-4, n=2.05, vth=0.464, K=0.626, m=0.753, lam=0.0, slope=0.072, dibl=0.048, knee=1.82)
BODY = Body(0.259, 0.818)


def two(top, bottom, position):
    return Chain(((Part("top", top, 1.0, BODY),), (Part("bottom", bottom, 1.0, BODY),)), position, VDD)


def run_stage(arguments, cwd=ROOT):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", "plumbdelay", "stacks"] + [str(word) for word in arguments],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    return done, lines


# reduction
@pytest.mark.parametrize("law", [NARROW, SMOOTH])
def test_one_device_reduces_to_itself(law):
    print(f"reduction: a stack of one {type(law).__name__} is that law")
    assert stacks.reduce(Chain(((Part("XN0", law, 1.0, BODY),),), 1, VDD), VGS, VDS) == law


def test_two_in_series_have_twice_the_resistance():
    # One device at VGS = VDD and VDS -> 0 is a resistor of V_D0 / (2 I_D0).
    overdrive = VDD - NARROW.vth
    resistance = NARROW.K * overdrive ** NARROW.m / (2 * NARROW.B * overdrive ** NARROW.n)
    drain = 0.01
    expected = drain / (2 * resistance)
    pair = two(NARROW, NARROW, 1)
    series = float(pair.current(VDD, drain))
    equivalent = float(stacks.reduce(pair, VGS, VDS).current(VDD, drain))
    print(f"two in series at {drain * 1e3:g} mV: hand {expected * 1e6:.3f} uA, series solution "
          f"{series * 1e6:.3f} uA, equivalent law {equivalent * 1e6:.3f} uA")

    # 10 mV bends the parabola and the overdrive of the upper device by about 1 %, and the
    # equivalent's fit leaves about 2 % more; a factor of 2 is far outside both.
    assert series == pytest.approx(expected, rel=0.02)
    assert equivalent == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("top, bottom", [(NARROW, WIDE), (WIDE, NARROW)], ids=["narrow on top", "wide on top"])
def test_position_changes_the_current(top, bottom):
    at_output = float(two(top, bottom, 1).current(VDD / 2, VDD / 2))
    at_rail = float(two(top, bottom, 2).current(VDD / 2, VDD / 2))
    print(f"position: at VGS = VDS = VDD/2 the output device switching gives {at_output * 1e6:.3f} uA, "
          f"the rail device {at_rail * 1e6:.3f} uA")
    assert abs(at_output / at_rail - 1) > 0.1

    # with every gate at VDD the two are the same circuit
    assert float(two(top, bottom, 1).current(VDD, VDD)) == pytest.approx(float(two(top, bottom, 2).current(VDD, VDD)))


# the check
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_bound_just_inside_and_just_past(side):
    reference = 100e-6
    inside = reference * (1 + side * (stacks.BOUND - 1e-6))
    past = reference * (1 + side * (stacks.BOUND + 1e-6))
    print(f"bound {stacks.BOUND * 100:g} %: {inside * 1e6:.4f} uA passes and {past * 1e6:.4f} uA fails against 100 uA")
    assert stacks.within(inside, reference)
    assert not stacks.within(past, reference)


def test_a_miss_names_the_cell_and_arc():
    row = {"corner": "tt", "cell": "sg13g2_nor2_2", "arc": "A to Y", "output_edge": "rise", "ok": False,
           "error_pct": -50.0, "reduction_ua": 110.0, "direct_ua": 220.0, "form": "hard", "stack": "pmos XP1/XP0",
           "state": "!B"}
    missed = stacks.misses([row, dict(row, ok=True, arc="B to Y")])
    print(f"miss: {missed}")
    assert len(missed) == 1 and missed[0].startswith("sg13g2_nor2_2 A to Y rise: ")


MISS = {"corner": "tt", "cell": "sg13g2_nor2_2", "arc": "A to Y", "output_edge": "rise", "ok": False,
        "error_pct": -20.0, "reduction_ua": 176.0, "direct_ua": 220.0, "form": "hard", "stack": "pmos XP1/XP0",
        "state": "!B"}


@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
def test_the_worst_row_of_an_arc_is_reported_in_either_order(order):
    worse = dict(MISS, form="smooth", error_pct=-21.0, reduction_ua=173.8)
    missed = stacks.misses([MISS, worse][::order])
    print(f"miss of two rows of one arc: {missed}")
    assert len(missed) == 1 and "-21.0 %" in missed[0] and "smooth form" in missed[0]


@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
def test_the_worst_arc_is_reported_first_in_either_order(order):
    worse = dict(MISS, arc="B to Y", error_pct=+21.0, reduction_ua=266.2)
    missed = stacks.misses([MISS, worse][::order])
    print(f"misses of two arcs: {missed}")
    assert [phrase.split(":")[0] for phrase in missed] == ["sg13g2_nor2_2 B to Y rise", "sg13g2_nor2_2 A to Y rise"]


@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
def test_the_command_names_each_missed_arc_at_the_start_of_a_line(order, monkeypatch, capsys):
    worse = dict(MISS, arc="B to Y", error_pct=+21.0, reduction_ua=266.2)

    def check_corner(*args):
        raise stacks.StackError("\n".join(stacks.misses([MISS, worse][::order])))
    monkeypatch.setattr(stacks, "check_corner", check_corner)
    monkeypatch.setattr(stacks, "Kit", lambda: None)
    assert stacks.main(["--corner", "tt", "--cell", "sg13g2_nor2_2"]) == 1
    lines = capsys.readouterr().err.splitlines()
    print("\n".join(lines))
    assert [line.split(":")[1].strip() for line in lines] == ["sg13g2_nor2_2 B to Y rise", "sg13g2_nor2_2 A to Y rise"]
    assert all(line.startswith("stacks: sg13g2_nor2_2 ") for line in lines)


@pytest.mark.parametrize("order", [1, -1], ids=["positive last", "positive first"])
def test_an_equal_miss_of_either_sign_is_picked_alike_in_either_order(order):
    above = dict(MISS, form="smooth", error_pct=+20.0, reduction_ua=264.0)
    missed = stacks.misses([MISS, above][::order])
    print(f"misses of equal size and opposite sign: {missed}")
    assert len(missed) == 1 and "+20.0 %" in missed[0]


# body effect and swept points
LEVELS = np.linspace(0.0, VDD / 2, stacks.BODY_LEVELS)


@pytest.mark.parametrize("step, rises", [(1e-6, True), (0.0, False), (-1e-6, False)])
def test_body_fit_needs_a_rising_threshold(step, rises):
    shifts = BODY.shift(LEVELS)
    shifts[4] = shifts[3] + step
    shifts[5:] += shifts[4] - BODY.shift(LEVELS[4])
    print(f"body effect: step of {step * 1e3:+g} mV from the fourth to the fifth level, shifts "
          f"{np.round(shifts * 1e3, 3)} mV")
    if rises:
        stacks.fit_body(LEVELS, shifts, "pmos_w2240_l130_ng2")
    else:
        with pytest.raises(FitError, match="^pmos_w2240_l130_ng2: the threshold does not rise with the source level"):
            stacks.fit_body(LEVELS, shifts, "pmos_w2240_l130_ng2")


def test_body_fit_of_a_known_term():
    print(f"body effect: shifts of gamma {BODY.gamma} and 2 phi {BODY.phi2} V recovered")
    body = stacks.fit_body(LEVELS, BODY.shift(LEVELS), "nmos_w1480_l130_ng2")
    print(f"recovered gamma {body.gamma:.7f}, 2 phi {body.phi2:.7f} V")

    # The shifts are exact, so only the optimiser's stopping tolerance limits the recovery (2e-6 of
    # 2 phi here). 1e-4 leaves a wide margin over it.
    assert body.gamma == pytest.approx(BODY.gamma, rel=1e-4) and body.phi2 == pytest.approx(BODY.phi2, rel=1e-4)


@pytest.mark.parametrize("gate, drain, found", [
    (0.6, 0.6, True),
    (0.6 + 0.9e-9, 0.6 - 0.9e-9, True),
    (0.6 + 1.1e-9, 0.6, False),
    (0.6, 0.6 - 1.1e-9, False),
    (0.605, 0.6, False),
    (0.6, VDD + devices.OVERSHOOT + 0.01, False),
])
def test_swept_current_at_a_missing_point_fails(gate, drain, found):
    grid_vgs, grid_vds = np.meshgrid(VGS, VDS, indexing="ij")
    sweep = (VGS, VDS, NARROW.current(grid_vgs, grid_vds))
    name = "sg13g2_nor2_2 pmos XP1/XP0"
    print(f"swept point: VGS = {gate!r} V, VDS = {drain!r} V of {name}")
    if found:
        assert stacks.swept_current(sweep, gate, drain, name) == pytest.approx(float(NARROW.current(0.6, 0.6)))
    else:
        with pytest.raises(stacks.StackError, match=f"^{re.escape(name)}: the sweep has no point at VGS"):
            stacks.swept_current(sweep, gate, drain, name)


# ngspice sweep of nor2_2's stacks and their pMOS size
@pytest.fixture(scope="module")
def swept(kit, tmp_path_factory):
    corner = kit.corner("tt")
    found = stacks.circuits(stacks.uses(kit, "sg13g2_nor2_2"))
    run_dir = tmp_path_factory.mktemp("stacks")
    print(f"sweeping {len(found)} stacks of sg13g2_nor2_2 at tt in {run_dir}", flush=True)
    swept, raised, seconds = stacks.run_sweeps(kit, corner, found, run_dir)
    print(f"ngspice {seconds:.1f} s")
    return corner, found, swept, raised, run_dir


def test_body_effect_raises_the_threshold_by_the_sweeps_value(swept):
    corner, _, _, raised, _ = swept
    sweeps = raised["pmos_w2240_l130_ng2"]
    levels = stacks.body_levels(corner.vdd)

    # the law of the size with its source at the rail, fitted here from the first raised sweep
    law = devices.fit_hard(*sweeps[0], corner.vdd)
    shifts = stacks.threshold_shifts(law, sweeps, corner.vdd)
    body = stacks.fit_body(levels, shifts, "pmos_w2240_l130_ng2")
    print(f"body effect: shifts {np.round(shifts * 1e3, 2)} mV at {np.round(levels, 2)} V, "
          f"gamma {body.gamma:.4f}, 2 phi {body.phi2:.4f}")

    # raised source, less current at full drive, and a higher threshold
    assert sweeps[-1][2][-1, -1] < sweeps[0][2][-1, -1]
    assert np.all(np.diff(body.shift(levels)) > 0)

    # The threshold rises by tens of millivolts over half the supply. The fit must land within
    # 1 mV of the sweep's own shift, far less than the 30 mV by which a body term of the wrong
    # sign or of half the size would miss.
    assert shifts[-1] > 0.03
    assert np.max(np.abs(body.shift(levels) - shifts)) < 1e-3


def test_a_stack_missing_from_the_sweep_table_fails(swept, tmp_path):
    corner, found, _, _, run_dir = swept
    sizes = stacks.stack_sizes(found)
    for name in (stacks.STACK_TABLE, stacks.BODY_TABLE):
        shutil.copyfile(run_dir / name, tmp_path / name)

    # drop the last stack's columns, as if the deck had lost it
    table = tmp_path / stacks.STACK_TABLE
    table.write_text("".join(" ".join(line.split()[:-2]) + "\n" for line in table.read_text().splitlines(True)))
    print(f"sweep table without its last stack: {table}")
    with pytest.raises(FitError, match=f"{table}.*columns, expected"):
        stacks.read_tables(tmp_path, found, sizes, corner.vdd)


# stage command on missing and garbled inputs
def test_missing_fit_file_fails_with_one_line(tmp_path):
    print("stacks: the build folder has no fit file")
    done, lines = run_stage(["--corner", "tt", "--build", tmp_path])
    assert done.returncode == 1 and len(lines) == 1 and "Traceback" not in done.stderr
    assert "not found" in lines[0] and str(tmp_path / "fit" / "tt" / "devices.csv") in lines[0]


def test_garbled_fit_file_fails_with_one_line(cases, tmp_path):
    path = tmp_path / "fit" / "tt" / "devices.csv"
    path.parent.mkdir(parents=True)
    shutil.copyfile(cases / "fit" / "devices_garbled.csv", path)
    print(f"stacks: garbled fit file {path}")
    done, lines = run_stage(["--corner", "tt", "--build", tmp_path])
    assert done.returncode == 1 and len(lines) == 1 and "Traceback" not in done.stderr
    assert f"{path}:3: garbled" in lines[0]


def test_cell_without_a_stack_fails_with_one_line(tmp_path):
    print("stacks: sg13g2_inv_2 has no series stack")
    done, lines = run_stage(["--corner", "tt", "--cell", "sg13g2_inv_2", "--build", tmp_path])
    assert done.returncode == 1 and len(lines) == 1 and "Traceback" not in done.stderr
    assert "no series stack in sg13g2_inv_2" in lines[0]
