# Method error per cell class
import pytest

from plumbdelay import classes
from plumbdelay.classes import ClassError


def row(group, form, quantity, error, cell="c", load=0.1):
    return {"corner": "tt", "class": group, "cell": cell, "arc": "A to Y", "input_edge": "rise", "form": form,
            "quantity": quantity, "slew_ns": 0.5, "load_pf": load, "formula_ns": 1.0, "spice_ns": 1.0,
            "error_pct": error}


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_summary_keeps_the_largest_error_per_class_in_both_orders(order):
    print("class summary: the worst error with its sign and place, whichever comes first")
    rows = [row("inverter", "extended", "delay", 1.0, load=0.1), row("inverter", "extended", "delay", -3.0, load=0.2),
            row("inverter", "extended", "delay", 2.0, load=0.3), row("mux", "extended", "delay", 9.0, cell="m")][::order]
    lines = {line["class"]: line for line in classes.summary(rows)}
    assert lines["inverter"]["worst_pct"] == -3.0 and "0.2 pF" in lines["inverter"]["worst_at"]
    assert lines["inverter"]["median_abs_pct"] == 2.0 and lines["inverter"]["points"] == 3
    assert lines["mux"]["worst_pct"] == 9.0


def test_sample_takes_both_ends_and_the_middle():
    print("class sample: the slowest slew with the smallest load is one of the nine points")
    points = classes.sample((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
                            (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3))
    assert len(points) == 9 and (2.5074, 0.001) in points and (0.0186, 0.3) in points and (0.3294, 0.0648) in points
    with pytest.raises(ClassError, match="no middle"):
        classes.sample((0.1, 0.2), (0.01, 0.02, 0.03))


def test_summary_of_nothing_fails():
    print("class summary: no rows is an error")
    with pytest.raises(ClassError, match="no rows"):
        classes.summary([])
