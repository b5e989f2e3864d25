# Step rule against the fine step
import pytest

from plumbdelay import bench_char, characterise, states

# The two points of the spread where coarser steps failed
POINTS = [(0.0186, 0.1296), (0.174, 0.6)]
TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
CASES = [(corner, *named) for named in bench_char.NAMED for corner in ("tt", "ff")]


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Cache and run folders under tmp_path, so no run reads or writes build/."""
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "run" / "char")
    monkeypatch.setattr(characterise, "CACHE", tmp_path / "cache")
    return tmp_path / "scratch"


@pytest.mark.parametrize("corner, cell, pin, when", CASES, ids=[f"{c}-{cell}-{pin}" for c, cell, pin, _ in CASES])
def test_step_rule_holds_to_the_fine_step(kit, scratch, corner, cell, pin, when):
    arc = next(a for a in states.arcs(kit, cell) if a.pin == pin and a.when == when)
    scales = {edge: characterise.edge_scale(kit, arc, edge) for edge in ("rise", "fall")}
    print(f"step: {corner} {cell} {arc.label}, path scale of each input edge {scales}", flush=True)

    # one session a step
    runs, pins = {}, {}
    for name, step in (("rule", characterise.max_step), ("fine", characterise.fine_step)):
        counts = {}
        pins[name] = {}
        runs[name] = characterise.simulate(kit, corner, arc, POINTS, workers=1, log=print, counts=counts,
                                           pins=pins[name], step=step, cache=scratch)
        assert counts["run"] == len(POINTS), "a point came from the scratch cache"
        print(f"step: {name}, {counts['time_points'] / counts['run']:.0f} time points and "
              f"{counts['seconds'] / counts['run']:.2f} s of ngspice a point", flush=True)
    assert all(set(values) == TABLES | {"rise_power", "fall_power"} for values in runs["rule"].values())

    # The input capacitance is printed only; bench-char holds the tables alone to the step bound.
    for point in POINTS:
        for edge in ("rise", "fall"):
            rule, fine = pins["rule"][point][edge], pins["fine"][point][edge]
            print(f"step: input cap at {point[0]:g} ns, {point[1]:g} pF, {edge} input: {rule * 1e3:.4f} fF, "
                  f"fine {fine * 1e3:.4f} fF, {100 * (rule - fine) / fine:+.3f} %")

    # every table of both points against the bound
    found = bench_char.differences(runs["rule"], runs["fine"])
    for difference in found[:4]:
        print(f"step: {difference.table} at {difference.slew:g} ns, {difference.load:g} pF: "
              f"{difference.pct:+.4f} %, {difference.ps:+.4f} ps, {difference.share:.3f} of {bench_char.STEP_BOUND}")
    worst = found[0]
    print(f"step: {corner} {cell} {arc.label}: worst {worst.table} {worst.share:.3f} of the bound")
    assert len(found) == len(POINTS) * len(TABLES)
    assert worst.share <= 1
