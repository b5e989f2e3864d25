# Solver gate
import pytest

from plumbdelay import bounds, gate
from plumbdelay.gate import GateError

BOUND = bounds.arc_bound()
PS = 1e-12

# Just inside and just past the integrator bound, where 0.1 ps rules (20 ps) and where 0.25 % does (1 ns)
INTEGRATOR_CASES = [
    (20 * PS, 20.0999 * PS, True),
    (20 * PS, 20.1001 * PS, False),
    (20 * PS, 19.9001 * PS, True),
    (20 * PS, 19.8999 * PS, False),
    (1000 * PS, 1002.49 * PS, True),
    (1000 * PS, 1002.51 * PS, False),
    (1000 * PS, 997.51 * PS, True),
    (1000 * PS, 997.49 * PS, False),
]


@pytest.mark.parametrize("reference, value, ok", [
    (100 * PS, 104.99 * PS, True),
    (100 * PS, 105.01 * PS, False),
    (100 * PS, 95.01 * PS, True),
    (100 * PS, 94.99 * PS, False),
    (20 * PS, 21.99 * PS, True),
    (20 * PS, 22.01 * PS, False),
    (20 * PS, 18.01 * PS, True),
    (20 * PS, 17.99 * PS, False),
])
def test_gate_bound_just_inside_and_just_past(reference, value, ok):
    print(f"gate: {value / PS:.2f} ps against {reference / PS:.2f} ps")
    judged = gate.judge(value, reference, BOUND)
    assert judged["ok"] is ok
    assert judged["error_ps"] == pytest.approx((value - reference) / PS)


def test_larger_of_percent_and_picoseconds():
    print("gate: 5 % of 20 ps is 1 ps, so 2 ps rules there; 5 % of 100 ps is 5 ps, so 5 % rules there")
    assert gate.judge(21.5 * PS, 20 * PS, BOUND)["allowed_ps"] == pytest.approx(2.0)
    assert gate.judge(101 * PS, 100 * PS, BOUND)["allowed_ps"] == pytest.approx(5.0)


def row(error_ps, allowed_ps, name):
    return {"error_ps": error_ps, "allowed_ps": allowed_ps, "name": name, "ok": abs(error_ps) <= allowed_ps}


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_worst_is_the_largest_share_of_its_bound_in_both_orders(order):
    print("gate: 1.8 of 2 ps outranks 4 of 5 ps and -3 of 5 ps, whichever comes first")
    rows = [row(4.0, 5.0, "large"), row(-1.8, 2.0, "small"), row(-3.0, 5.0, "negative")][::order]
    assert gate.worst(rows)["name"] == "small"
    assert gate.misses(rows) == []
    rows.append(row(-2.1, 2.0, "miss"))
    assert gate.worst(rows)["name"] == "miss" and [r["name"] for r in gate.misses(rows)] == ["miss"]


def test_gate_with_no_point_fails():
    print("gate: judging nothing is a failure")
    with pytest.raises(GateError, match="judged no point"):
        gate.worst([])


def test_gate_point_off_the_template_fails(kit, tmp_path):
    print("gate: a point that is not on the kit's template is refused")
    with pytest.raises(GateError, match="not on the kit's template"):
        gate.run_gate(kit, "tt", build=tmp_path, points=((0.5, 0.001),))


def test_chain_with_the_dc_tables_against_ngspice(kit, fitted):
    print("chain: buf_8 at tt with ngspice's DC currents and the stage planes, against ngspice", flush=True)
    rows = gate.run_chain(kit, "tt", build=fitted("sg13g2_buf_8"), points=((0.6408, 0.001), (0.0186, 2.4)),
                          workers=2)
    for row in rows:
        print(f"{row['slew_ns']} ns {row['load_pf']} pF {row['input_edge']} {row['quantity']}: table "
              f"{row['table_error_pct']:+.4f} %, laws {row['law_error_pct']:+.2f} %")
        # just above the 0.081 % measured at 0.6408 ns, 1 fF, rising input slew
        assert abs(row["table_error_pct"]) < 0.1


# the solver's miss split by the transient playback
@pytest.mark.parametrize("reference, value, ok", INTEGRATOR_CASES)
def test_integrator_bound_just_inside_and_just_past(reference, value, ok):
    print(f"integrator: solver {value / PS:.4f} ps against playback {reference / PS:.4f} ps, "
          f"bound {bounds.integrator_bound()}")
    assert gate.split(value, value, reference, reference)["integrator_ok"] is ok


# the extended form against the solver
@pytest.mark.parametrize("reference, value, ok", INTEGRATOR_CASES)
def test_form_bound_just_inside_and_just_past(reference, value, ok):
    print(f"form: {value / PS:.4f} ps against the solver's {reference / PS:.4f} ps, bound {bounds.integrator_bound()}")
    judged = gate.form_judge(value, reference)
    assert judged["ok"] is ok
    assert judged["difference_ps"] == pytest.approx((value - reference) / PS)
    assert judged["allowed_ps"] == pytest.approx(max(0.1, 0.0025 * reference / PS))


def test_split_signs():
    print("split: solver 103 ps with the law and 101 ps with the table, playback 102.9 ps, ngspice 100 ps")
    parts = gate.split(103 * PS, 101 * PS, 102.9 * PS, 100 * PS)
    assert parts["integrator_ps"] == pytest.approx(0.1)
    assert parts["fit_pct"] == pytest.approx(2.9)
    assert parts["law_pct"] == pytest.approx(100 * 2 / 101)


def gate_row(corner, input_edge, quantity, error_ps, parts=(0.01, 1.0, 1.0)):
    integrator_ps, fit_pct, law_pct = parts
    return {"corner": corner, "input_edge": input_edge, "quantity": quantity, "error_ps": error_ps,
            "error_pct": error_ps, "allowed_ps": 2.0, "slew_ns": 0.174, "load_pf": 0.001,
            "integrator_ps": integrator_ps, "fit_pct": fit_pct, "law_pct": law_pct}


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_summary_names_the_worst_row_in_both_orders(order):
    rows = [gate_row("tt", edge, quantity, 0.5) for edge in ("rise", "fall") for quantity in ("delay", "slew")]
    rows.append(gate_row("tt", "rise", "delay", -1.5))
    lines = gate.summary(rows[::order]).splitlines()
    print("\n".join(lines))
    assert "| tt | rise | delay | -1.50 % (-1.50 ps)" in lines[2]


def test_summary_without_an_edge_fails():
    print("summary: the fall input's rows are missing")
    with pytest.raises(GateError, match="no delay row for the fall input at tt"):
        gate.summary([gate_row("tt", "rise", quantity, 0.5) for quantity in ("delay", "slew")])


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_summary_keeps_the_largest_part_with_its_sign_in_both_orders(order):
    print("summary: the largest integrator, fit and law parts of a row, a negative one where it is the largest")
    parts = [(0.02, -3.0, 1.5), (-0.05, 2.0, -0.5), (0.04, 1.0, 2.5)]
    rows = [gate_row("tt", "rise", "delay", 0.5, part) for part in parts]
    rows += [gate_row("tt", edge, quantity, 0.5) for edge, quantity in (("rise", "slew"), ("fall", "delay"),
                                                                          ("fall", "slew"))]
    lines = gate.summary(rows[::order]).splitlines()
    print(lines[2])
    assert lines[2].endswith("| -0.050 | -3.00 | +2.50 |")
