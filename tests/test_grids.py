# Grid refinement and the committed grid reader
import itertools

import pytest

from plumbdelay import bounds, grids, indexes
from plumbdelay.grids import Miss, Refinement
from plumbdelay.indexes import GridError

BOUND = bounds.interpolation_bound()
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


def test_missing_grid_file_gives_the_kit_grid(tmp_path):
    print("grids: no committed file")
    assert indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", tmp_path).slews == (0.1, 1.0)


def test_written_grid_is_read_back(tmp_path):
    print("grids: write and read a refined grid")
    worst = Miss(0.8, "cell_rise", "A to Y", 0.55, 0.255, 0.3, 0.303)
    refined = {"A": Refinement((0.1, 0.55, 1.0), (0.01, 0.255, 0.5), ([0.55], [0.255]), worst, 2, 4)}
    path = grids.write(indexes.grid_path("sg13g2_inv_2", "tt", tmp_path), "sg13g2_inv_2", "tt", BOUND, refined)
    assert path.read_text().startswith("# Written by `python -m plumbdelay grids` (make grids)")
    grid = indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", tmp_path)
    assert grid.slews == (0.1, 0.55, 1.0) and grid.loads == (0.01, 0.255, 0.5)
    assert indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "B", tmp_path).loads == (0.01, 0.5)


@pytest.mark.parametrize("body", [
    'cell = "sg13g2_inv_2"\ncorner = "tt"\n[pin.A\nindex_1 = [0.1, 1.0]\n',
    'cell = "sg13g2_inv_2"\ncorner = "tt"\n[pin.A]\nindex_1 = [0.1, 1.0, 0.5]\nindex_2 = [0.01, 0.5]\n',
    'cell = "sg13g2_inv_2"\ncorner = "tt"\n[pin.A]\nindex_1 = [0.1, 1.0]\n',
    'cell = "sg13g2_inv_2"\ncorner = "tt"\n[pin.A]\nindex_1 = [0.1, "x"]\nindex_2 = [0.01, 0.5]\n',
    'cell = "sg13g2_nand3_1"\ncorner = "tt"\n[pin.A]\nindex_1 = [0.1, 1.0]\nindex_2 = [0.01, 0.5]\n',
])
def test_garbled_grid_file_fails_with_its_path(tmp_path, body):
    print(f"grids: garbled file {body.splitlines()[-1]!r}")
    path = write_grid(tmp_path, body)
    with pytest.raises(GridError, match=str(path)):
        indexes.grid_for(StubKit(), "sg13g2_inv_2", "tt", "A", tmp_path)
