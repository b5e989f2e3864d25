# Error report
import pytest

from plumbdelay import bounds, gate, report, solver
from plumbdelay.report import ReportError


def rows(errors, form="extended"):
    found = []
    for table in report.TABLE_NAMES:
        for number, error in enumerate(errors):
            found.append({"corner": "tt", "cell": "sg13g2_inv_2", "arc": "A to Y", "form": form, "table": table,
                          "slew_ns": 0.1 * (number + 1), "load_pf": 0.01 * (number + 1), "formula_ns": 1.0,
                          "spice_ns": 1.0, "error_pct": error})
    return found


@pytest.mark.parametrize("errors, worst, where", [
    ([1.0, -4.0, 2.0], -4.0, 0.2),
    ([4.0, -1.0, 2.0], 4.0, 0.1),
    ([-1.0, 2.0, 3.5], 3.5, 0.3),
])
def test_summary_keeps_the_largest_error_with_its_sign_and_point(errors, worst, where):
    print(f"report: errors {errors}, worst {worst} at slew {where} ns")
    lines = report.summary(rows(errors))
    assert len(lines) == 4
    for line in lines:
        assert line["worst_pct"] == worst
        assert line["worst_slew_ns"] == pytest.approx(where)
        assert line["median_abs_pct"] == pytest.approx(sorted(abs(e) for e in errors)[1])


def test_summary_skips_forms_without_rows_and_fails_on_a_missing_table():
    print("report: a form with no rows is left out; a form missing one table fails")
    assert {line["form"] for line in report.summary(rows([1.0], "published"))} == {"published"}
    broken = [row for row in rows([1.0]) if row["table"] != "fall_transition"]
    with pytest.raises(ReportError, match="no rows for extended fall_transition"):
        report.summary(broken)


def fit_row(device, form, pair, values):
    row = {"device": device, "form": form, "pair": pair}
    for region, value in zip(("cutoff", "linear", "saturation", "reverse"), values):
        row[f"{region}_worst_pct"] = str(value)
    return row


@pytest.mark.parametrize("order", [1, -1], ids=["first_worse", "second_worse"])
def test_worst_residual_names_its_device_in_both_orders(order):
    print("fit summary: the worst device per region whichever comes first")
    rows = [fit_row("nmos_a", "smooth", "", (0.1, 2.0, 1.0, 9.0)),
            fit_row("pmos_b", "smooth", "", (0.3, 1.0, 4.0, 8.0)),
            fit_row("nmos_a", "smooth", "nmos_a+pmos_b", (5.0, 5.0, 5.0, 5.0))][::order]
    lines = {line["form"]: line for line in report.worst_residuals(rows)}
    assert set(lines) == {"smooth", "smooth pair"}
    assert lines["smooth"]["cutoff"] == (0.3, "pmos_b")
    assert lines["smooth"]["linear"] == (2.0, "nmos_a")
    assert lines["smooth"]["saturation"] == (4.0, "pmos_b")
    assert lines["smooth"]["reverse"] == (9.0, "nmos_a")
    assert lines["smooth pair"]["linear"] == (5.0, "nmos_a")


def test_split_against_the_solver(kit, fitted):
    print("report: the split's solver values at 0.6408 ns and 78 fF against the solver's own measurement", flush=True)
    build = fitted("sg13g2_inv_2")
    corner = kit.corner("tt")
    header = kit.header(corner)
    slew, load = 0.6408, 0.078
    rows = [{"corner": "tt", "cell": "sg13g2_inv_2", "arc": "A to Y", "form": "extended", "table": table,
             "slew_ns": slew, "load_pf": load, "formula_ns": 0.3, "spice_ns": 0.3, "error_pct": 0.0}
            for table in report.TABLE_NAMES]
    found = {row["table"]: row for row in report.split(kit, corner, "sg13g2_inv_2", rows, "extended", build)}
    assert set(found) == set(report.TABLE_NAMES)
    law, table = gate.nodes(kit, corner, "sg13g2_inv_2", build)
    bound = bounds.integrator_bound()
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        for kind, node in (("table", table), ("law", law)):
            measured = solver.measure(node, load * header.cap_unit, slew * header.time_unit, header, input_edge)
            for name, reference in zip((f"cell_{output_edge}", f"{output_edge}_transition"), measured):
                value = found[name][f"solver_{kind}_ns"] * header.time_unit
                print(f"{name} with the {kind}: split {value * 1e12:.4f} ps, solver {reference * 1e12:.4f} ps")
                assert not bound.misses(value, reference)


def test_chain_split_of_one_stage_matches_the_solver(kit, fitted, monkeypatch):
    print("report: inv_2's left-out split at 0.6408 ns and 78 fF against the node solver, nominal calibration",
          flush=True)
    build = fitted("sg13g2_inv_2")
    corner = kit.corner("tt")
    header = kit.header(corner)
    monkeypatch.setattr(report.calibrate, "load", lambda corner, cell, build: {
        ("A to Y", edge): (report.formula.Calibration(), "ok") for edge in ("rise", "fall")})
    law, table = gate.nodes(kit, corner, "sg13g2_inv_2", build)
    bound = bounds.integrator_bound()
    for name, input_edge, index in (("cell_fall", "rise", 0), ("rise_transition", "fall", 1)):
        row = {"arc": "A to Y", "table": name, "slew_ns": "0.6408", "load_pf": "0.078", "spice_ns": "0.3"}
        found = report.chain_split(kit, corner, "sg13g2_inv_2", row, build)
        print(found)
        for column, node in (("chain_direct_ns", law), ("chain_table_ns", table)):
            reference = solver.measure(node, 0.078 * header.cap_unit, 0.6408 * header.time_unit, header,
                                       input_edge)[index]
            assert not bound.misses(found[column] * header.time_unit, reference)

        # one plain stage: no stack to reduce, nothing calibrated, and the form is the same equation
        assert found["equivalent_device_pct"] == 0 and found["calibration_pct"] == 0
        assert abs(found["form_pct"]) < 0.05
        shares = sum(found[key] for key in ("calibration_pct", "form_pct", "equivalent_device_pct", "law_pct",
                                            "capacitance_pct"))
        assert shares == pytest.approx(found["error_pct"], abs=0.005)


def class_rows(errors):
    return [{"corner": "tt", "class": "NAND stack", "cell": "sg13g2_nand3_1", "arc": "A to Y when B&C",
             "form": form, "calibration_ok": number != 1, "table": table, "slew_ns": 0.1 * (number + 1),
             "load_pf": 0.01, "formula_ns": 1.0, "spice_ns": 1.0, "error_pct": error}
            for form in ("extended", "calibrated") for table in ("cell_rise", "fall_transition")
            for number, error in enumerate(errors)]


@pytest.mark.parametrize("errors, worst, where", [([1.0, -6.0, 2.0], -6.0, 0.2), ([6.0, -1.0, 2.0], 6.0, 0.1)])
def test_class_summary_keeps_the_worst_in_both_orders(errors, worst, where):
    print(f"report: class errors {errors}, worst {worst}")
    lines = report.class_summary(class_rows(errors))
    assert [(line["form"], line["quantity"]) for line in lines] == [
        ("extended", "delay"), ("extended", "transition"), ("calibrated", "delay"), ("calibrated", "transition")]
    for line in lines:
        assert line["worst_pct"] == worst and f"{where:g} ns" in line["worst_at"]
        assert line["median_abs_pct"] == 2.0
        assert line["calibration_failed"] == (1 if line["form"] == "calibrated" else 0)


def test_class_summary_of_nothing_fails():
    with pytest.raises(ReportError, match="no rows"):
        report.class_summary([])


def test_law_share_at_the_worst_point_against_an_integration_of_its_own(kit, fitted, tmp_path):
    # inv_2's worst point at tt in doc/formula_misses.md: the fall transition at 0.174 ns and
    # 9.5875 fF. The second calculation takes its DC table from the two devices' own ngspice sweeps
    # (not the stage's current plane), and integrates the node equation with scipy's LSODA from the
    # DC level where that table's current vanishes. Both edges are held, so a swapped edge (+0.89
    # against +0.79 % when this test was written) or a share off by a factor of 2 fails.
    from pathlib import Path

    import numpy as np
    from scipy.integrate import solve_ivp
    from scipy.interpolate import RegularGridInterpolator
    from scipy.optimize import brentq

    from plumbdelay import caps, devices, formula

    print("report: the law's share at inv_2's worst point against an integration of the test's own", flush=True)
    build = fitted("sg13g2_inv_2")
    cell = "sg13g2_inv_2"
    corner = kit.corner("tt")
    header = kit.header(corner)
    vdd = corner.vdd
    slew, load = 0.174, 0.0095875
    rows = [{"corner": "tt", "cell": cell, "arc": "A to Y", "form": "extended", "table": table, "slew_ns": slew,
             "load_pf": load, "formula_ns": 0.05, "spice_ns": 0.05, "error_pct": 0.0}
            for table in ("fall_transition", "rise_transition")]
    found = {row["table"]: row for row in report.split(kit, corner, cell, rows, "extended", build)}

    # the test's own DC table and the pair's laws, as net current into the output
    pair = formula.output_pair(kit, cell)
    sweeps, _ = devices.run_sweeps(kit, corner, [pair.nmos, pair.pmos], [], Path(tmp_path))
    nmos, pmos = (RegularGridInterpolator(sweeps[size.label][:2], sweeps[size.label][2])
                  for size in (pair.nmos, pair.pmos))
    laws = devices.load_laws("tt", build, "smooth", pair.label)

    def table(vin, vout):
        return float(pmos([[vdd - vin, vdd - vout]])[0] - nmos([[vin, vout]])[0])

    def law(vin, vout):
        return float(laws[pair.pmos.label].current(vdd - vin, vdd - vout) - laws[pair.nmos.label].current(vin, vout))

    plane = caps.load_plane("tt", cell, build, vdd)
    for input_edge, name in (("rise", "fall_transition"), ("fall", "rise_transition")):
        shares = formula.shares(header, input_edge)
        ramp = slew * header.time_unit * shares["derate"] / shares["span_in"]
        rising = input_edge == "rise"
        rate = vdd / ramp if rising else -vdd / ramp
        levels = [shares[key] * vdd if rising else (1 - shares[key]) * vdd for key in ("first", "second")]

        def level_in(t):
            share = min(max(t / ramp, 0.0), 1.0)
            return vdd * share if rising else vdd * (1.0 - share)

        spent = {}
        for kind, current in (("table", table), ("law", law)):
            def slope(t, y, current=current):
                vin = level_in(t)
                moving = rate if t < ramp else 0.0
                return [(current(vin, y[0]) - plane.coi(vin, y[0]) * moving)
                        / (load * header.cap_unit + plane.coo(vin, y[0]))]
            start = brentq(lambda v, current=current: current(0.0 if rising else vdd, v), -0.2, vdd + 0.2)
            events = [lambda t, y, level=level: y[0] - level for level in levels]
            solution = solve_ivp(slope, (0.0, 20 * ramp + 2e-9), [start], method="LSODA", rtol=1e-9, atol=1e-10,
                                 max_step=ramp / 400, events=events)
            spent[kind] = abs(solution.t_events[1][0] - solution.t_events[0][0]) / shares["derate"]
        own = 100 * (spent["law"] - spent["table"]) / spent["table"]
        row = found[name]
        split = 100 * (row["solver_law_ns"] - row["solver_table_ns"]) / row["solver_table_ns"]
        print(f"{name}: law's share {split:+.3f} % in the split, {own:+.3f} % by the test's own integration")
        assert split == pytest.approx(own, abs=0.05)
