# Grid refinement and the committed grid reader
import itertools
import tomllib

import pytest

from plumbdelay import bounds, calibrate, characterise, grids, indexes, states
from plumbdelay.grids import Miss, Refinement
from plumbdelay.indexes import GridError

BOUND = bounds.interpolation_bound()
GRID_BOUND = bounds.grid_bound()
UNIT = 1e-9
SLEWS = (0.1, 0.3)
LOADS = (0.01, 0.03)


def one_cell(corner_value, centre_value, table="cell_fall"):
    """Values of a single grid cell with equal corners and its centre, in ns."""
    points = {point: {table: corner_value} for point in itertools.product(SLEWS, LOADS)}
    points[(0.2, 0.02)] = {table: centre_value}
    return {"A to Y": points}


def split_of(corner_value, centre_value, table="cell_fall"):
    found = grids.misses(BOUND, UNIT, SLEWS, LOADS, one_cell(corner_value, centre_value, table))
    return grids.splits(BOUND, UNIT, SLEWS, LOADS, found, (0, 0))


def test_bound_is_the_interpolation_share():
    print(f"grids: interpolation bound {BOUND}")
    assert (BOUND.pct, BOUND.ps) == (1.5, 0.6)


def test_committed_grids_take_the_spice_share():
    print(f"grids: spice share of the arc bound {GRID_BOUND}")
    assert (GRID_BOUND.pct, GRID_BOUND.ps) == (3.0, 1.2)


@pytest.mark.parametrize("ratio, split", [(1.0151, True), (1.0149, False), (0.9849, True), (0.9851, False)])
def test_split_just_past_the_percent_limit(ratio, split):
    print(f"grids: 100 ps table, interpolation {ratio:g} of the centre")
    centre = 0.1 / ratio
    new = split_of(0.1, centre)
    assert new == (([0.2], [0.02]) if split else ([], []))


@pytest.mark.parametrize("interpolated_ps, split", [(10.61, True), (10.59, False), (9.39, True), (9.41, False)])
def test_split_just_past_the_picosecond_limit(interpolated_ps, split):
    print(f"grids: 10 ps centre, interpolation {interpolated_ps} ps")
    new = split_of(interpolated_ps * 1e-3, 0.010, table="rise_transition")
    assert new == (([0.2], [0.02]) if split else ([], []))


def grid_values(slews, loads, centre_excess):
    """Values on a grid that are flat except at the named centres, in ns."""
    points = {point: {"cell_rise": 0.1} for point in itertools.product(slews, loads)}
    for slew, load, i, j in grids.centres(slews, loads):
        points[(slew, load)] = {"cell_rise": 0.1 * (1 + centre_excess.get((i, j), 0.0))}
    return {"A to Y": points}


WIDE = (0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOADS_WIDE = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32)


@pytest.mark.parametrize("worse", [(0, 0), (4, 4)])
def test_worst_cell_is_split_first(worse):
    print(f"grids: two missing cells, the worse at {worse}")
    other = (4, 4) if worse == (0, 0) else (0, 0)
    values = grid_values(WIDE, LOADS_WIDE, {worse: 0.10, other: 0.05})
    found = grids.misses(BOUND, UNIT, WIDE, LOADS_WIDE, values)
    assert (found[0][1], found[0][2]) == worse
    new = grids.splits(BOUND, UNIT, WIDE, LOADS_WIDE, found, (2, 2))
    i, j = worse
    assert new == ([grids._midpoint(WIDE[i], WIDE[i + 1])], [grids._midpoint(LOADS_WIDE[j], LOADS_WIDE[j + 1])])


CAP = grids.CAP_PER_AXIS


@pytest.mark.parametrize("added, expected", [((CAP - 1, CAP - 1), ([2.4], [0.24])), ((CAP, CAP - 1), ([], [0.24])),
                                             ((CAP - 1, CAP), ([2.4], [])), ((CAP, CAP), ([], []))])
def test_points_per_axis_stop_at_the_cap(added, expected):
    print(f"grids: {added} points added so far, cap {CAP}")
    excess = {(k, k): 0.02 * (k + 1) for k in range(5)}
    found = grids.misses(BOUND, UNIT, WIDE, LOADS_WIDE, grid_values(WIDE, LOADS_WIDE, excess))
    assert grids.splits(BOUND, UNIT, WIDE, LOADS_WIDE, found, added) == expected


def curved(points):
    """Delay that bends in slew only, with no error at a straight line."""
    return {"A to Y": {(s, c): {"cell_fall": 0.02 + 0.3 * s * s + 2 * c} for s, c in points}}


def test_refine_stops_at_the_cap_and_reports_the_worst_centre():
    print("grids: refining a table curved in slew")
    result = grids.refine((0.1, 1.0, 2.0), (0.01, 0.5), curved, BOUND, UNIT, cap=3, log=print)
    assert len(result.added[0]) == 3 and result.added[1] == []
    assert len(result.slews) == 6 and len(result.loads) == 2
    assert result.worst.share == pytest.approx(max(m.share for m, _, _ in grids.misses(
        BOUND, UNIT, result.slews, result.loads, curved(
            list(itertools.product(result.slews, result.loads))
            + [(s, c) for s, c, _, _ in grids.centres(result.slews, result.loads)]))))


def bent(slew_weight, load_weight):
    return lambda points: {"A to Y": {(s, c): {"cell_fall": 0.02 + slew_weight * s * s + load_weight * c * c}
                                      for s, c in points}}


@pytest.mark.parametrize("weights, axis", [((0.3, 0.01), 0), ((0.01, 3.0), 1)])
def test_refine_splits_the_axis_that_bends(weights, axis):
    print(f"grids: table bent along axis {axis}")
    result = grids.refine((0.1, 1.0, 2.0), (0.01, 0.5), bent(*weights), BOUND, UNIT, cap=2, log=print)
    assert len(result.added[axis]) == 2
    assert result.added[1 - axis] == []


def test_axis_shares_rank_both_orders():
    slews, loads = (0.1, 1.0), (0.01, 0.5)
    for weights, larger in (((0.3, 0.01), 0), ((0.01, 3.0), 1)):
        along_slew, along_load = grids.edge_points(slews, loads, 0, 0)
        points = list(itertools.product(slews, loads)) + along_slew + along_load + \
            [(s, c) for s, c, _, _ in grids.centres(slews, loads)]
        values = bent(*weights)(points)
        miss = grids.misses(BOUND, UNIT, slews, loads, values)[0][0]
        shares = grids.axis_shares(BOUND, UNIT, slews, loads, miss, 0, 0, values)
        assert shares[larger] > shares[1 - larger]


def test_refine_adds_nothing_to_a_plane():
    print("grids: refining a plane")
    plane = lambda points: {"A to Y": {(s, c): {"cell_rise": 0.05 + s + 3 * c} for s, c in points}}
    result = grids.refine((0.1, 1.0, 2.0), (0.01, 0.5), plane, BOUND, UNIT, log=print)
    assert result.added == ([], []) and result.rounds == 1 and result.worst.share < 1e-6


# Default group tables
SELECT = [states.Arc("sg13g2_mux2_1", "S", "X", "positive_unate", {"A0": 0, "A1": 1}, "!A0&A1"),
          states.Arc("sg13g2_mux2_1", "S", "X", "negative_unate", {"A0": 1, "A1": 0}, "A0&!A1")]


def state_values(delays):
    return {(0.1, 0.01): {"cell_rise": delays[0], "rise_transition": 0.05},
            (0.2, 0.02): {"cell_rise": delays[1], "rise_transition": 0.07}}


def test_one_state_gets_no_default():
    print("grids: inv_2 A, one state")
    inverter = states.Arc("sg13g2_inv_2", "A", "Y", "negative_unate")
    values = {"A to Y": state_values((0.1, 0.2))}
    assert grids.with_default(values, [inverter]) == values


@pytest.mark.parametrize("first, second", [((0.1, 0.3), (0.2, 0.25)), ((0.2, 0.25), (0.1, 0.3))])
def test_two_states_get_their_pointwise_maximum(first, second):
    print(f"grids: mux2_1 S, states with delays {first} and {second}")
    values = {SELECT[0].label: state_values(first), SELECT[1].label: state_values(second)}
    found = grids.with_default(values, SELECT)
    print(f"grids: tables {sorted(found)}")
    assert sorted(found) == ["S to X default", "S to X when !A0&A1", "S to X when A0&!A1"]
    assert found["S to X default"] == state_values((0.2, 0.3))
    assert {label: found[label] for label in values} == values


def crossing_states(kit):
    """A characterise.simulate stand-in: each state of a pin a plane, the two crossing at 0.444 ns."""
    first = {pin: next(a for a in states.arcs(kit, "sg13g2_mux2_1") if a.pin == pin) for pin in ("A0", "A1", "S")}

    def simulate(kit, corner, arc, points, workers=None, log=print):
        slope, offset = (0.05, 0.30) if arc == first[arc.pin] else (0.5, 0.10)
        return {(s, c): {"cell_rise": offset + slope * s + 2 * c, "cell_fall": offset + slope * s + 2 * c,
                         "rise_transition": 0.05 + s + c, "fall_transition": 0.05 + s + c} for s, c in points}
    return simulate


@pytest.mark.parametrize("default", [True, False])
def test_refine_cell_splits_where_the_default_bends(kit, tmp_path, monkeypatch, default):
    print(f"grids: mux2_1 at tt on crossing planes, {'with' if default else 'without'} the default tables")
    monkeypatch.setattr(indexes, "GRIDS", tmp_path / "grids")
    monkeypatch.setattr(characterise, "simulate", crossing_states(kit))
    if not default:
        monkeypatch.setattr(grids, "with_default", lambda values, arcs: values)
    path = grids.refine_cell(kit, "tt", "sg13g2_mux2_1", log=lambda text: None)
    assert path == tmp_path / "grids" / "tt" / "sg13g2_mux2_1.toml"
    document = tomllib.loads(path.read_text())
    assert document["bound"] == str(GRID_BOUND)
    for pin, entry in document["pin"].items():
        print(f"grids: pin {pin} adds slews {entry['added_1']} and loads {entry['added_2']}, worst "
              f"{entry['worst']['share_of_bound']} of the bound on {entry['worst']['arc']}")
        assert entry["added_2"] == []
        if default:
            assert entry["added_1"] and all(0.3294 < slew < 0.6408 for slew in entry["added_1"])
            assert entry["worst"]["arc"] == f"{pin} to X default"
        else:
            assert entry["added_1"] == []


# Committed grid files
class StubKit:
    def grid(self, cell, corner, pin):
        from plumbdelay.kit import Grid
        return Grid((0.1, 1.0), (0.01, 0.5), "TIMING_DELAY_2x2")


def write_grid(folder, text):
    path = folder / "tt" / "sg13g2_inv_2.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def written_grid(folder, share=0.8):
    """A grid file of pin A as `make grids` writes it, with the given remaining miss."""
    worst = Miss(share, "cell_rise", "A to Y", 0.55, 0.255, 0.3, 0.303)
    refined = {"A": Refinement((0.1, 0.55, 1.0), (0.01, 0.255, 0.5), ([0.55], [0.255]), worst, 2, 4)}
    return grids.write(indexes.grid_path("sg13g2_inv_2", "tt", folder), "sg13g2_inv_2", "tt", GRID_BOUND, refined)


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def read_a(folder):
    return indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", folder)


def test_written_grid_is_read_back(tmp_path):
    print("grids: write and read a refined grid")
    path = written_grid(tmp_path)
    assert path.read_text().startswith("# Written by `python -m plumbdelay grids` (make grids)")
    grid = read_a(tmp_path)
    assert grid.slews == (0.1, 0.55, 1.0) and grid.loads == (0.01, 0.255, 0.5)
    assert grid.template == "TIMING_DELAY_2x2"


def test_missing_grid_file_fails_naming_file_and_pin(tmp_path):
    print("grids: no committed file")
    path = indexes.grid_path("sg13g2_inv_2", "tt", tmp_path)
    with pytest.raises(GridError, match=f"{path}: no committed grid for sg13g2_inv_2 pin A at tt"):
        read_a(tmp_path)


def test_missing_pin_fails_naming_file_and_pin(tmp_path):
    print("grids: committed file without pin B")
    path = written_grid(tmp_path)
    with pytest.raises(GridError, match=f"{path}: no grid for pin B"):
        indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "B", tmp_path)


def test_kit_grid_only_by_name(tmp_path):
    print("grids: the kit grid is given when asked for, with or without a file")
    assert indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", tmp_path, kit_grid=True).slews == (0.1, 1.0)
    written_grid(tmp_path)
    assert indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", tmp_path, kit_grid=True).slews == (0.1, 1.0)


@pytest.mark.parametrize("pct, ps, refused", [
    (GRID_BOUND.pct + 0.01, GRID_BOUND.ps, True),
    (GRID_BOUND.pct, GRID_BOUND.ps + 0.01, True),
    (GRID_BOUND.pct, GRID_BOUND.ps, False),
    (GRID_BOUND.pct - 0.01, GRID_BOUND.ps - 0.01, False),
    (BOUND.pct, BOUND.ps, False),
])
def test_looser_share_is_refused(tmp_path, pct, ps, refused):
    print(f"grids: file refined to {pct:g} % or {ps:g} ps, {GRID_BOUND} in force")
    path = edited(written_grid(tmp_path), f'bound = "{GRID_BOUND}"', f'bound = "{pct:g} % or {ps:g} ps"')
    if refused:
        with pytest.raises(GridError, match=f"{path}: refined to .*looser than the {GRID_BOUND} in force"):
            read_a(tmp_path)
    else:
        assert read_a(tmp_path).slews == (0.1, 0.55, 1.0)


@pytest.mark.parametrize("line", ['bound = "1.5 percent or 0.6 ps"', 'bound = "% or 0.6 ps"', 'bound = 1.5', ""])
def test_garbled_or_missing_bound_fails_with_its_path(tmp_path, line):
    print(f"grids: bound line {line!r}")
    path = edited(written_grid(tmp_path), f'bound = "{GRID_BOUND}"', line)
    with pytest.raises(GridError, match=f"{path}: bound .* is not of the form"):
        read_a(tmp_path)


@pytest.mark.parametrize("share, refused", [(1.01, True), (1.0, False), (0.99, False)])
def test_remaining_miss_above_the_share_is_refused(tmp_path, share, refused):
    print(f"grids: pin A keeps {share} of its bound")
    path = written_grid(tmp_path, share)
    if refused:
        with pytest.raises(GridError, match=f"{path}: pin A keeps an interpolation miss of {share:g}"):
            read_a(tmp_path)
    else:
        assert read_a(tmp_path).loads == (0.01, 0.255, 0.5)


@pytest.mark.parametrize("old, new, problem", [
    ("share_of_bound = 0.8", "", "gives no worst.share_of_bound"),
    ("[pin.A.worst]", "[pin.A.other]", "gives no worst.share_of_bound"),
    ("share_of_bound = 0.8", 'share_of_bound = "low"', "is not a number"),
    ("share_of_bound = 0.8", "share_of_bound = nan", "is not a number"),
    ("share_of_bound = 0.8", "share_of_bound = -0.1", "is not a number of at least 0"),
])
def test_missing_or_garbled_share_fails_naming_file_and_pin(tmp_path, old, new, problem):
    print(f"grids: {old!r} read as {new!r}")
    path = edited(written_grid(tmp_path), old, new)
    with pytest.raises(GridError, match=f"{path}: pin A .*{problem}"):
        read_a(tmp_path)


HEAD = f'cell = "sg13g2_inv_2"\ncorner = "tt"\nbound = "{GRID_BOUND}"\n'
WORST = "[pin.A.worst]\nshare_of_bound = 0.5\n"


@pytest.mark.parametrize("body, problem", [
    (HEAD + "[pin.A\nindex_1 = [0.1, 1.0]\n", "not readable as TOML"),
    (HEAD + "[pin.A]\nindex_1 = [0.1, 1.0, 0.5]\nindex_2 = [0.01, 0.5]\n" + WORST, "not strictly increasing"),
    (HEAD + "[pin.A]\nindex_1 = [0.1, 1.0]\n" + WORST, "index_2 must be a list"),
    (HEAD + '[pin.A]\nindex_1 = [0.1, "x"]\nindex_2 = [0.01, 0.5]\n' + WORST, "not a positive number"),
    (HEAD.replace("inv_2", "nand3_1") + "[pin.A]\nindex_1 = [0.1, 1.0]\nindex_2 = [0.01, 0.5]\n" + WORST,
     "names cell 'sg13g2_nand3_1'"),
    (HEAD + "pin = 3\n", "pin is not a table of pins"),
    (HEAD + "[pin]\nA = 3\n", "pin A is not a table"),
])
def test_garbled_grid_file_fails_with_its_path(tmp_path, body, problem):
    print(f"grids: garbled file, expecting {problem!r}")
    path = write_grid(tmp_path, body)
    with pytest.raises(GridError, match=f"{path}: .*{problem}"):
        read_a(tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_grids_load(kit, corner):
    print(f"grids: committed grids/{corner}/sg13g2_inv_2.toml")
    path = indexes.grid_path("sg13g2_inv_2", corner)
    committed = tomllib.loads(path.read_text())["pin"]["A"]
    grid = indexes.grid_for(kit, "sg13g2_inv_2", corner, "A")
    print(f"grids: {len(grid.slews)} x {len(grid.loads)}, worst {committed['worst']['share_of_bound']} of the bound")
    assert list(grid.slews) == committed["index_1"] and list(grid.loads) == committed["index_2"]


# Stages that read the committed grid
def test_calibrate_reports_a_grid_error_in_one_line(kit, tmp_path, monkeypatch, capsys):
    print("grids: calibrate with no committed grid")

    monkeypatch.setattr(indexes, "GRIDS", tmp_path / "grids")
    monkeypatch.setattr(calibrate, "Kit", lambda: kit)
    monkeypatch.setattr(calibrate, "read_ahead", lambda *args: None)
    code = calibrate.main(["--corner", "tt", "--cell", "sg13g2_inv_2", "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert error.count("\n") == 1
    assert error.startswith(f"calibrate: {tmp_path / 'grids' / 'tt' / 'sg13g2_inv_2.toml'}: ")
    assert "pin A" in error


def test_characterise_reports_a_grid_error_in_one_line(kit, tmp_path, monkeypatch, capsys):
    print("grids: characterise with a grid file that lacks pin A")
    monkeypatch.setattr(indexes, "GRIDS", tmp_path / "grids")
    monkeypatch.setattr(characterise, "Kit", lambda: kit)
    path = edited(written_grid(tmp_path / "grids"), "[pin.A", "[pin.B")
    code = characterise.main(["--corner", "tt", "--cell", "sg13g2_inv_2"])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1 and error == f"error: {path}: no grid for pin A (the file holds B)\n"
