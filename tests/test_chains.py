# Stage chains of arcs
import pytest

from plumbdelay import bounds, chains, formula, gate, solver, states

# (cell, arc, input edge): plane keys of the chain in signal order, and the turning-on network of
# each stage as kind, device names by level and the switching position
EXPECTED = {
    ("sg13g2_inv_2", "A to Y", "rise"): [("Y.A", "nmos", "XN0", 1)],
    ("sg13g2_inv_2", "A to Y", "fall"): [("Y.A", "pmos", "XP0", 1)],
    ("sg13g2_nand3_1", "A to Y when B&C", "rise"): [("Y.A.B_C", "nmos", "XN0/XN1/XN2", 1)],
    ("sg13g2_nand3_1", "B to Y when A&C", "rise"): [("Y.B.A_C", "nmos", "XN0/XN1/XN2", 2)],
    ("sg13g2_nand3_1", "C to Y when A&B", "rise"): [("Y.C.A_B", "nmos", "XN0/XN1/XN2", 3)],
    ("sg13g2_nand3_1", "C to Y when A&B", "fall"): [("Y.C.A_B", "pmos", "XP2", 1)],
    ("sg13g2_nor2_2", "A to Y when !B", "fall"): [("Y.A.nB", "pmos", "XP1/XP0", 2)],
    ("sg13g2_nor2_2", "B to Y when !A", "fall"): [("Y.B.nA", "pmos", "XP1/XP0", 1)],
    ("sg13g2_a21oi_1", "A2 to Y when A1&!B1", "rise"): [("Y.A2.A1_nB1", "nmos", "XN1/XN2", 2)],
    ("sg13g2_a21oi_1", "B1 to Y when !A1&!A2", "fall"): [("Y.B1.nA1_nA2", "pmos", "XP2/XP1+XP0", 1)],
    ("sg13g2_buf_8", "A to X", "rise"): [("net1.A", "nmos", "XN0", 1), ("X.net1", "pmos", "XP1", 1)],
    ("sg13g2_mux2_1", "A0 to X when !A1&!S", "rise"): [("net6.A0.nA1_nS_Sb", "nmos", "XN1/XN2", 1),
                                                       ("X.net6", "pmos", "XP5", 1)],
    ("sg13g2_mux2_1", "S to X when !A0&A1", "rise"): [("net6.S.nA0_A1_nSb", "nmos", "XN3/XN4", 2),
                                                      ("X.net6", "pmos", "XP5", 1)],
    ("sg13g2_mux2_1", "S to X when A0&!A1", "rise"): [("Sb.S", "nmos", "XN0", 1),
                                                      ("net6.Sb.A0_nA1_S", "pmos", "XP4/XP3", 2),
                                                      ("X.net6", "nmos", "XN5", 1)],
    ("sg13g2_mux2_1", "S to X when A0&!A1", "fall"): [("Sb.S", "pmos", "XP0", 1),
                                                      ("net6.Sb.A0_nA1_nS", "nmos", "XN1/XN2", 2),
                                                      ("X.net6", "pmos", "XP5", 1)],
}


def arc_named(kit, cell, label):
    return next(arc for arc in states.arcs(kit, cell) if arc.label == label)


@pytest.mark.parametrize("case", list(EXPECTED), ids=[" ".join(case) for case in EXPECTED])
def test_chain_against_the_netlist(kit, case):
    cell, label, edge = case
    links = chains.chain(kit, cell, arc_named(kit, cell, label), edge)
    found = [(link.key, link.turning_on.kind,
              "/".join("+".join(d.name for d in level) for level in link.turning_on.levels),
              link.turning_on.position) for link in links]
    print(f"{cell} {label} {edge} input: {found}")
    assert found == EXPECTED[case]


def test_every_arc_of_the_six_cells_has_a_chain(kit):
    print("chains: every arc and edge of the library ends at its output, each stage's networks switch together")
    for cell in kit.library_cells():
        for arc in states.arcs(kit, cell):
            for edge in ("rise", "fall"):
                links = chains.chain(kit, cell, arc, edge)
                assert links[-1].output == arc.output
                assert links[0].driving == arc.pin
                for link in links:
                    assert link.turning_on.kind != link.turning_off.kind
                    assert link.turning_on.gate == link.turning_off.gate == link.driving


def test_edges_alternate_along_the_chain(kit):
    print("chains: every stage inverts, so the edges alternate from the pin on")
    links = chains.chain(kit, "sg13g2_mux2_1", arc_named(kit, "sg13g2_mux2_1", "S to X when A0&!A1"), "rise")
    assert [link.input_edge for link in links] == ["rise", "fall", "rise"]
    assert [link.output_edge for link in links] == ["fall", "rise", "fall"]


def test_chain_model_against_the_coupled_chain(kit, fitted):
    print("chains: buf_8's stages in turn against the coupled chain with the same laws and planes, "
          "18.6 ps and 2.4 pF at tt", flush=True)
    buf_8 = fitted("sg13g2_buf_8")
    corner = kit.corner("tt")
    header = kit.header(corner)
    law, _ = gate.chain_of(kit, corner, "sg13g2_buf_8", buf_8)
    arc = states.arcs(kit, "sg13g2_buf_8")[0]
    model = formula.ChainModel(kit, corner, "sg13g2_buf_8", buf_8)
    load, slew = 2.4 * header.cap_unit, 0.0186 * header.time_unit
    bound = bounds.integrator_bound()
    for input_edge in ("rise", "fall"):
        delays, slews = model.evaluate(arc, input_edge, [load], [slew], "extended")
        delay, out_slew = solver.chain_measure(law, load, slew, header, input_edge)
        delay_error, slew_error = 100 * (delays[0] / delay - 1), 100 * (slews[0] / out_slew - 1)
        print(f"{input_edge} input: delay {delays[0] * 1e12:.3f} against {delay * 1e12:.3f} ps ({delay_error:+.3f} %), "
              f"slew {slews[0] * 1e12:.3f} against {out_slew * 1e12:.3f} ps ({slew_error:+.3f} %)")
        assert not bound.misses(delays[0], delay)

        # Each stage in turn sees a ramp of the previous stage's slew and a constant input capacitance,
        # where the coupled chain carries the output stage's Miller charge on net1. That left the slew
        # 0.70 % short at the falling input, so the slew is held to 0.8 % and not the integrator bound.
        # In a scratch run a swapped stage edge, or no load or twice the load on net1, moved the delay
        # by 1.3 % or more.
        assert abs(slew_error) < 0.8
