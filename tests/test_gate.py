# Solver gate
import pytest

from plumbdelay import bounds, gate
from plumbdelay.gate import GateError

BOUND = bounds.arc_bound()
PS = 1e-12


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


def test_chain_with_the_dc_tables_against_ngspice(kit, tmp_path):
    print("chain: buf_8 at tt with ngspice's DC currents and the stage planes, against ngspice", flush=True)
    from plumbdelay import caps, characterise, devices
    devices.fit_corner(kit, "tt", ("sg13g2_buf_8",), tmp_path)
    caps.caps_corner(kit, "tt", ("sg13g2_buf_8",), tmp_path)
    rows = gate.run_chain(kit, "tt", build=tmp_path, points=((0.6408, 0.001), (0.0186, 2.4)), workers=2)
    for row in rows:
        print(f"{row['slew_ns']} ns {row['load_pf']} pF {row['input_edge']} {row['quantity']}: table "
              f"{row['table_error_pct']:+.3f} %, laws {row['law_error_pct']:+.2f} %")
        assert abs(row["table_error_pct"]) < 1.0
