# Each input edge from its own DC state
import pytest

from plumbdelay import bench_char, characterise, spice, states

DECK = "falling_edge.sp"

# Two points where a falling input run after a rising one read fast: a21oi_1's pull-up stack
# keeps its inner node where the rising edge left it, and so do mux2_1's inner stages
CASES = [
    ("sg13g2_a21oi_1", "A2", "A1&!B1", "ss", 0.6408, 0.0066, "cell_rise"),
    ("sg13g2_mux2_1", "A0", "!A1&!S", "tt", 2.5074, 0.001, "fall_transition"),
]

# the fine step of make bench-char, and the time the input is held high in the deck of two edges
STEP = characterise.FINE_CAP * characterise.STEP_SKEW
HOLD = 1e-9
SETTLE = 1e-9


def own_run(kit, cases, folder, arc, corner, slew, load, after_rise):
    """Delay and transition in ns of the falling input, from a deck of this test's own."""
    section, header = kit.corner(corner), kit.header(corner)
    vdd, lead = section.vdd, characterise.LEAD
    edge = arc.edges[1]
    lower, upper = header.slew_levels(edge)
    ramp = slew * header.time_unit * header.derate / (upper - lower)

    # input edges: the falling one alone from DC, or after a rising one and a hold
    if after_rise:
        times = [0, 0, lead, 0, lead + ramp, vdd, lead + ramp + HOLD, vdd, lead + 2 * ramp + HOLD, 0]
    else:
        times = [0, vdd, lead, vdd, lead + ramp, 0]

    # cell ports wired by hand, side inputs at their levels
    nets = {"VDD": "vdd", "VSS": "0", arc.pin: "in", arc.output: "out",
            **{pin: "vdd" if level else "0" for pin, level in arc.side.items()}}
    levels = (lower, upper) if edge == "rise" else (upper, lower)
    text = (cases / "decks" / DECK).read_text().format(
        title=f"{arc.cell} falling input {'after a rising one' if after_rise else 'from DC'}", section=section.section,
        temp=section.temp, vdd=vdd, nets=" ".join(nets[port] for port in kit.subckt(arc.cell).ports), cell=arc.cell,
        load=load * header.cap_unit, pwl=" ".join(f"{value:.9g}" for value in times), step=STEP,
        stop=times[-2] + SETTLE + characterise.tail(STEP), input_half=header.delay_threshold["in_fall"] * vdd,
        output_half=header.delay_threshold[edge] * vdd, edge=edge, lower=levels[0] * vdd, upper=levels[1] * vdd)
    rows = spice.results(spice.run(kit, text, folder, DECK), folder / DECK, ["edge"])
    delay, transition = rows[0][1:]
    return {f"cell_{edge}": delay / header.time_unit,
            f"{edge}_transition": transition / header.derate / header.time_unit}


@pytest.mark.parametrize("case", CASES, ids=[f"{c[0]}-{c[1]}-{c[3]}" for c in CASES])
def test_falling_input_starts_from_its_dc_state(kit, cases, tmp_path, case):
    cell, pin, when, corner, slew, load, named = case
    arc = next(a for a in states.arcs(kit, cell) if a.pin == pin and a.when == when)
    print(f"dc start: {cell} {arc.label} at {corner}, {slew:g} ns, {load:g} pF, {arc.edges[1]} output", flush=True)

    # the characterisation's deck and two runs of the test's own deck
    found = characterise.simulate(kit, corner, arc, [(slew, load)], workers=1, cache=tmp_path / "cache",
                                  runs=tmp_path / "run")[(slew, load)]
    from_dc = own_run(kit, cases, tmp_path / "dc", arc, corner, slew, load, False)
    after = own_run(kit, cases, tmp_path / "after", arc, corner, slew, load, True)

    # the characterisation against the run from DC, both tables
    for table, reference in from_dc.items():
        value = found[table]
        print(f"dc start: {table} {value * 1e3:.2f} ps, own deck from DC {reference * 1e3:.2f} ps "
              f"({100 * (value - reference) / reference:+.3f} %), after a rising edge {after[table] * 1e3:.2f} ps "
              f"({100 * (after[table] - reference) / reference:+.3f} %)")
        assert not bench_char.STEP_BOUND.misses(value * 1e-9, reference * 1e-9)

    # the deck of two edges must read the named table fast, so the test tells the two apart
    assert (from_dc[named] - after[named]) / from_dc[named] >= 0.015
