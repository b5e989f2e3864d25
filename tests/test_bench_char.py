# Step rule benchmark
import pytest

from plumbdelay import bench_char, states
from plumbdelay.bench_char import BenchError

BOUND = bench_char.STEP_BOUND
NEAR, FAR = (0.0186, 0.001), (2.5074, 0.6)


def test_step_bound():
    print(f"bench-char: step bound {BOUND}")
    assert (BOUND.pct, BOUND.ps) == (0.3, 0.1)


@pytest.mark.parametrize("reference, value, misses", [
    (1.0, 1.00301, True),
    (1.0, 1.00299, False),
    (1.0, 0.99699, True),
    (1.0, 0.99701, False),
    (0.010, 0.010101, True),
    (0.010, 0.010099, False),
    (0.010, 0.009899, True),
    (0.010, 0.009901, False),
])
def test_difference_just_either_side_of_the_bound(reference, value, misses):
    print(f"bench-char: {value} ns against {reference} ns")
    worst = bench_char.differences({NEAR: {"cell_rise": value}}, {NEAR: {"cell_rise": reference}})[0]
    print(f"bench-char: {worst.pct:+.4f} %, {worst.ps:+.4f} ps, {worst.share:.3f} of the bound")
    assert (worst.share > 1) == misses
    assert worst.ps == pytest.approx((value - reference) * 1e3)


@pytest.mark.parametrize("worse", [NEAR, FAR])
def test_differences_worst_first(worse):
    print(f"bench-char: the larger difference at {worse}")
    better = FAR if worse == NEAR else NEAR
    values = {worse: {"cell_fall": 0.10024, "fall_transition": 0.2},
              better: {"cell_fall": 0.1001, "fall_transition": 0.2}}
    reference = {point: {"cell_fall": 0.1, "fall_transition": 0.2} for point in (NEAR, FAR)}
    found = bench_char.differences(values, reference)
    print(f"bench-char: order {[(d.slew, d.load, d.table, round(d.share, 3)) for d in found]}")
    assert [(d.slew, d.load) for d in found[:2]] == [worse, better]
    assert found[0].table == found[1].table == "cell_fall"
    assert [d.share for d in found] == sorted((d.share for d in found), reverse=True)


@pytest.mark.parametrize("worse", ["cell_rise", "rise_transition"])
def test_differences_rank_tables_of_one_point(worse):
    print(f"bench-char: the larger difference in {worse}")
    better = "rise_transition" if worse == "cell_rise" else "cell_rise"
    found = bench_char.differences({NEAR: {worse: 0.1004, better: 0.1002}},
                                   {NEAR: {worse: 0.1, better: 0.1}})
    assert [d.table for d in found] == [worse, better]


def test_missing_point_or_table_fails():
    reference = {NEAR: {"cell_rise": 0.1, "rise_transition": 0.05}, FAR: {"cell_rise": 0.9, "rise_transition": 1.1}}
    print("bench-char: a point missing from either run")
    for values, other in (({NEAR: reference[NEAR]}, reference), (reference, {NEAR: reference[NEAR]})):
        with pytest.raises(BenchError, match="do not share their points"):
            bench_char.differences(values, other)

    print("bench-char: a table missing from either run")
    short = {NEAR: reference[NEAR], FAR: {"cell_rise": 0.9}}
    for values, other in ((short, reference), (reference, short)):
        with pytest.raises(BenchError, match=r"do not share their tables at \(2.5074, 0.6\)"):
            bench_char.differences(values, other)

    print("bench-char: no points")
    with pytest.raises(BenchError, match="no points"):
        bench_char.differences({}, {})


def test_spread_scales_buf_8_loads():
    print("bench-char: spread of inv_2 and of buf_8")
    assert len(bench_char.spread("sg13g2_inv_2")) == 20
    assert (0.0186, 0.1296) in bench_char.spread("sg13g2_inv_2") and (0.174, 0.6) in bench_char.spread("sg13g2_inv_2")
    assert max(load for _, load in bench_char.spread("sg13g2_buf_8")) == pytest.approx(2.4)


def test_selected_holds_the_named_states_once(kit):
    chosen = bench_char.selected(kit)
    print(f"bench-char: {[(arc.cell, arc.label) for arc in chosen]}")
    assert len(chosen) == len(set(chosen))
    cells = kit.library_cells()
    assert [arc.cell for arc in chosen[:len(cells)]] == list(cells)
    for cell, pin, when in bench_char.NAMED:
        assert any(arc.cell == cell and arc.pin == pin and arc.when == when for arc in chosen)
    with pytest.raises(BenchError, match="sg13g2_mux2_1 has no arc from S when A0&A1"):
        bench_char.selected(kit, named=(("sg13g2_mux2_1", "S", "A0&A1"),))


# Comparison of one arc-state
@pytest.mark.parametrize("cached", [0, 1])
def test_compare_runs_both_steps_and_refuses_cached_points(kit, monkeypatch, tmp_path, cached):
    print(f"bench-char: compare with a stand-in simulate, {cached} point from the cache")
    steps = []

    def simulate(kit, corner, arc, points, workers, log, counts, step, cache, runs, shape):
        steps.append((step, cache, runs))
        counts.update(run=len(points) - cached, cached=cached, time_points=100 * len(points), seconds=0.1)
        shift = 1.002 if step is bench_char.characterise.max_step else 1.0
        return {point: {"cell_rise": 0.1 * shift} for point in points}

    monkeypatch.setattr(bench_char.characterise, "simulate", simulate)
    arc = states.arcs(kit, "sg13g2_inv_2")[0]
    if cached:
        with pytest.raises(BenchError, match="came from the scratch cache"):
            bench_char.compare(kit, "tt", arc, [NEAR, FAR], tmp_path / "cache", runs=tmp_path / "run")
        return
    worst, counts = bench_char.compare(kit, "tt", arc, [NEAR, FAR], tmp_path / "cache", runs=tmp_path / "run")
    print(f"bench-char: worst {worst.pct:+.3f} %, {worst.share:.2f} of the bound")
    assert worst.pct == pytest.approx(0.2)
    assert [step for step, _, _ in steps] == [bench_char.characterise.max_step, bench_char.characterise.fine_step]
    assert all(runs == tmp_path / "run" for _, _, runs in steps)
    assert counts["rule"]["time_points"] == 200
