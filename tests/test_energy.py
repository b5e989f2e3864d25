# Method energy against the spice internal energy
import csv
import math
import shutil

import pytest

from plumbdelay import caps, characterise, devices, energy, formula, indexes, states
from plumbdelay.energy import EnergyError

CELL = "sg13g2_inv_2"
POINT = (0.0186, 0.001)
VDD = 1.2

# planted trajectory constants, unequal between the edges, and P_S of each input edge
CONSTANTS = {"rise": (2.0e-15, 0.4e-15), "fall": (2.2e-15, 0.3e-15)}
SHORT = {"rise": 1e-15, "fall": 3e-15}


def planted_rows(kit):
    """Characterisation rows over inv_2's committed tt grid; at POINT the rising input gives -2 fJ and
    the falling input 9 fJ."""
    grid = indexes.grid_for(kit, CELL, "tt", "A")
    rows = []
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            for input_edge, output_edge, internal in (("rise", "fall", -0.002 - 1e-4 * i),
                                                      ("fall", "rise", 0.009 + 1e-4 * j)):
                rows.append({"cell": CELL, "pin": "A", "output": "Y", "when": "", "input_edge": input_edge,
                             "output_edge": output_edge, "slew_ns": repr(slew), "load_pf": repr(load),
                             "delay_ns": "0.02", "transition_ns": "0.01", "input_cap_pf": "0.005",
                             "internal_pj": f"{internal:.6g}"})
    return rows


def write_char(build, rows, columns=characterise.COLUMNS):
    path = build / "char" / "tt" / f"{CELL}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


@pytest.fixture
def planted(kit, tmp_path, monkeypatch):
    """A build folder with planted rows, and the method's stages and P_S planted per input edge. The
    planted evaluate refuses shares that are not those of its stage's edge."""
    stages = {edge: formula.Stage(VDD, None, None, *CONSTANTS[edge]) for edge in ("rise", "fall")}
    edge_of = {id(stage): edge for edge, stage in stages.items()}
    shares = formula.shares

    def evaluate(stage, load, slew, given):
        edge = edge_of[id(stage)]
        assert given == shares(kit.header("tt"), edge), f"{edge} stage given another edge's shares"
        return formula.Result(0.0, 0.0, (), None, SHORT[edge])

    monkeypatch.setattr(formula, "inverter_stages", lambda *args, **kwargs: stages)
    monkeypatch.setattr(formula, "evaluate", evaluate)
    build = tmp_path / "build"
    write_char(build, planted_rows(kit))
    return build


# Cycle by hand
def test_cycle_at_one_point_by_hand(kit, planted):
    print("energy: planted inv_2 at tt, 18.6 ps and 1 fF, against the cycle written out")
    lines = {(line["slew_ns"], line["load_pf"]): line for line in energy.compare(kit, "tt", planted)}
    line = lines[POINT]

    # C_O and C_GD are each the mean over the edges
    c_gd, c_o = 2.1e-15, 0.35e-15
    capacitive = (c_o + 2 * c_gd) * VDD ** 2
    method = SHORT["rise"] + SHORT["fall"] + capacitive
    spice = -2e-15 + 9e-15
    print(f"energy: cycle {line['method_cycle_fj']:.6f} fJ, by hand {method * 1e15:.6f} fJ; spice "
          f"{line['spice_cycle_fj']:.6f} fJ, by hand {spice * 1e15:.6f} fJ")
    assert line["capacitive_fj"] == pytest.approx(6.552, rel=1e-12)
    assert line["method_cycle_fj"] == pytest.approx(method * 1e15, rel=1e-12)
    assert line["spice_cycle_fj"] == pytest.approx(7.0, rel=1e-12)
    assert line["cycle_difference_pct"] == pytest.approx(100 * 3.552 / 7.0, rel=1e-9)

    # the rising input's output falls, so its P_S stands beside fall_power
    assert line["rise_input_short_fj"] == pytest.approx(1.0)
    assert line["spice_fall_power_fj"] == pytest.approx(-2.0)
    assert line["rise_input_difference_pct"] == pytest.approx(150.0)
    assert line["fall_input_short_fj"] == pytest.approx(3.0)
    assert line["spice_rise_power_fj"] == pytest.approx(9.0)
    assert line["fall_input_difference_pct"] == pytest.approx(-200 / 3)


def test_stage_writes_every_grid_point(kit, planted, tmp_path, capsys):
    print("energy: the stage on a planted build writes one row per grid point")
    out = tmp_path / "report"
    assert energy.main(["--corner", "tt", "--build", str(planted), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    with (out / "energy_inv_2_tt.csv").open() as handle:
        lines = list(csv.DictReader(handle))
    grid = indexes.grid_for(kit, CELL, "tt", "A")
    assert len(lines) == len(grid.slews) * len(grid.loads)
    first = next(line for line in lines if (float(line["slew_ns"]), float(line["load_pf"])) == POINT)
    assert float(first["method_cycle_fj"]) == pytest.approx(10.552, rel=1e-6)
    assert "slowest slew, smallest load (2.5074 ns, 0.001 pF)" in printed
    assert "fastest slew, largest load (0.0186 ns, 0.6 pF)" in printed


# Missing or garbled inputs
def run_failing(build, tmp_path, capsys):
    code = energy.main(["--corner", "tt", "--build", str(build), "--out", str(tmp_path / "report")])
    error = capsys.readouterr().err.strip()
    print(f"exit {code}: {error}")
    assert code == 1
    assert not (tmp_path / "report").exists()
    return error


def test_missing_characterisation_fails(tmp_path, capsys):
    print("energy: no characterisation CSV")
    error = run_failing(tmp_path / "build", tmp_path, capsys)
    assert f"char/tt/{CELL}.csv not found" in error


def test_rows_without_internal_energy_fail(kit, planted, tmp_path, capsys):
    print("energy: a characterisation CSV written before the internal_pj column")
    write_char(planted, planted_rows(kit), characterise.COLUMNS[:-1])
    assert "are not" in run_failing(planted, tmp_path, capsys)


@pytest.mark.parametrize("value", ["", "nan", "inf", "fJ"])
def test_garbled_internal_energy_fails(kit, planted, tmp_path, capsys, value):
    print(f"energy: internal_pj {value!r} on one row")
    rows = planted_rows(kit)
    rows[7]["internal_pj"] = value
    write_char(planted, rows)
    assert f"{CELL}.csv:9: row not understood" in run_failing(planted, tmp_path, capsys)


def without(rows, point, edges=("rise", "fall")):
    return [row for row in rows
            if (float(row["slew_ns"]), float(row["load_pf"])) != point or row["input_edge"] not in edges]


@pytest.mark.parametrize("edges, message", [
    (("rise", "fall"), "no characterisation row for the rise output at 0.0186 ns, 0.001 pF"),
    (("rise",), "no characterisation row for the fall output at 0.0186 ns, 0.001 pF"),
    (("fall",), "no characterisation row for the rise output at 0.0186 ns, 0.001 pF"),
])
def test_missing_grid_point_fails(kit, planted, tmp_path, capsys, edges, message):
    print(f"energy: the {' and '.join(edges)} input rows of one grid point left out")
    write_char(planted, without(planted_rows(kit), POINT, edges))
    assert message in run_failing(planted, tmp_path, capsys)


def test_missing_slew_fails(kit, planted, tmp_path, capsys):
    print("energy: every row of the fastest slew left out")
    write_char(planted, [row for row in planted_rows(kit) if float(row["slew_ns"]) != POINT[0]])
    assert "do not span the grid's slew index (missing 0.0186" in run_failing(planted, tmp_path, capsys)


def test_point_given_twice_fails(kit, planted, tmp_path, capsys):
    print("energy: one row given twice with another energy")
    rows = planted_rows(kit)
    copy = dict(rows[0], internal_pj="0.004")
    write_char(planted, rows + [copy])
    assert "the rise input at 0.0186 ns, 0.001 pF is given twice" in run_failing(planted, tmp_path, capsys)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_non_finite_short_circuit_energy_fails(kit, planted, monkeypatch, edge):
    print(f"energy: P_S of the {edge} input not a number")
    planted_evaluate = formula.evaluate

    def evaluate(stage, load, slew, given):
        result = planted_evaluate(stage, load, slew, given)
        wrong = result.p_sfall == SHORT[edge]
        return formula.Result(0.0, 0.0, (), None, math.nan if wrong else result.p_sfall)

    monkeypatch.setattr(formula, "evaluate", evaluate)
    with pytest.raises(EnergyError, match=f"P_S of the {edge} input at tt, 0.0186 ns, 0.001 pF is nan"):
        energy.compare(kit, "tt", planted)


def test_non_finite_capacitance_fails(kit, planted, monkeypatch):
    print("energy: C_GD of one edge not a number")
    stages = {"rise": formula.Stage(VDD, None, None, math.nan, 0.4e-15),
              "fall": formula.Stage(VDD, None, None, *CONSTANTS["fall"])}
    monkeypatch.setattr(formula, "inverter_stages", lambda *args, **kwargs: stages)
    with pytest.raises(EnergyError, match=f"C_GD of {CELL} at tt is nan"):
        energy.compare(kit, "tt", planted)


@pytest.mark.parametrize("method, spice", [(1.0, 0.0), (0.0, 0.0)])
def test_zero_spice_energy_has_no_difference(method, spice):
    print(f"energy: difference of {method} against a spice energy of {spice}")
    with pytest.raises(EnergyError, match="exactly zero"):
        energy.difference(method, spice, "point")


@pytest.mark.parametrize("method, spice, expected", [(3.0, 2.0, 50.0), (2.0, 3.0, -100 / 3), (1.0, -2.0, 150.0),
                                                     (-3.0, -2.0, -50.0)])
def test_difference_is_of_the_spice_magnitude(method, spice, expected):
    print(f"energy: {method} against {spice}")
    assert energy.difference(method, spice, "point") == pytest.approx(expected)


def test_missing_fit_fails(kit, planted, tmp_path, capsys, monkeypatch):
    print("energy: rows present, no fit")
    monkeypatch.undo()
    write_char(planted, planted_rows(kit))
    assert "fit/tt/devices.csv not found" in run_failing(planted, tmp_path, capsys)


@pytest.fixture
def fitted_build(kit, fitted, tmp_path):
    """Planted rows beside the real fit and planes of inv_2 at tt."""
    build = tmp_path / "build"
    shutil.copytree(fitted(CELL) / "fit", build / "fit")
    shutil.copytree(fitted(CELL) / "cap", build / "cap")
    write_char(build, planted_rows(kit))
    return build


def test_missing_plane_fails(fitted_build, tmp_path, capsys):
    print("energy: rows and fit present, no plane")
    caps.plane_path(fitted_build, "tt", CELL).unlink()
    assert f"cap/tt/{CELL}.plane.csv not found" in run_failing(fitted_build, tmp_path, capsys)


def test_garbled_plane_fails(fitted_build, tmp_path, capsys):
    print("energy: one plane entry not a number")
    path = caps.plane_path(fitted_build, "tt", CELL)
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    cells[-1] = "x"
    lines[5] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    assert f"{CELL}.plane.csv:6: garbled row" in run_failing(fitted_build, tmp_path, capsys)


def test_garbled_fit_fails(fitted_build, tmp_path, capsys):
    print("energy: one fit parameter not a number")
    path = fitted_build / "fit" / "tt" / "devices.csv"
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    first = next(number for number, row in enumerate(rows) if row["form"] == "hard")
    rows[first]["B"] = "x"
    devices.write_rows(path, rows)
    assert f"devices.csv:{first + 2}: garbled fit row" in run_failing(fitted_build, tmp_path, capsys)


# Summary picks
@pytest.mark.parametrize("values", [[3.0, -1.0, 7.0], [7.0, -1.0, 3.0]])
def test_spread_in_both_orders(values):
    print(f"energy: spread of {values}")
    assert energy.spread(values) == (3.0, -1.0, 7.0)
    with pytest.raises(EnergyError, match="no values"):
        energy.spread([])


@pytest.mark.parametrize("reverse", [False, True])
def test_places_in_both_orders(reverse):
    points = sorted((s, c) for s in (0.02, 0.5, 2.5) for c in (0.001, 0.1, 0.6))
    if reverse:
        points.reverse()
    print(f"energy: places among {len(points)} points, reversed {reverse}")
    assert energy.places(points) == {"slowest slew, smallest load": (2.5, 0.001),
                                     "fastest slew, largest load": (0.02, 0.6)}
    with pytest.raises(EnergyError, match="no slowest slew, smallest load"):
        energy.places([p for p in points if p != (2.5, 0.001)])
    with pytest.raises(EnergyError, match="no points"):
        energy.places([])


# Real point
def test_inverter_at_one_point_of_tt(kit, fitted, tmp_path):
    print("energy: inv_2 at tt, 18.6 ps and 1 fF, the method as published and one ngspice run", flush=True)
    arc = states.arcs(kit, CELL)[0]
    header = kit.header("tt")
    method = energy.Method(kit, "tt", CELL, fitted(CELL))
    values = characterise.simulate(kit, "tt", arc, [POINT], workers=1, cache=tmp_path / "cache",
                                   runs=tmp_path / "run")[POINT]
    spice = {"rise": values["fall_power"] * header.energy_unit, "fall": values["rise_power"] * header.energy_unit}
    short = method.short(*POINT)
    line = energy.row("tt", POINT, short, spice, method.c_o, method.c_gd, method.vdd)
    print(f"energy: C_O {line['c_o_ff']:.4f} fF, C_GD {line['c_gd_ff']:.4f} fF, P_S rise input "
          f"{line['rise_input_short_fj']:.4f} fJ, fall input {line['fall_input_short_fj']:.4f} fJ")
    print(f"energy: spice fall_power {line['spice_fall_power_fj']:.4f} fJ, rise_power "
          f"{line['spice_rise_power_fj']:.4f} fJ")
    print(f"energy: cycle, method {line['method_cycle_fj']:.4f} fJ, spice {line['spice_cycle_fj']:.4f} fJ, "
          f"{line['cycle_difference_pct']:+.1f} %")
    by_hand = sum(short.values()) + (method.c_o + 2 * method.c_gd) * VDD ** 2
    assert line["method_cycle_fj"] == pytest.approx(by_hand * 1e15, rel=1e-12)
    assert line["spice_cycle_fj"] == pytest.approx((values["rise_power"] + values["fall_power"]) * 1e3, rel=1e-12)
    assert line["method_cycle_fj"] > 0 and line["spice_cycle_fj"] > 0
