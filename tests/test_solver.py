# Node equation integration
import numpy as np
import pytest

from plumbdelay import solver

VDD = 1.2
LOAD = 0.6e-12
C_OO = 2.0e-15
I_0 = 400e-6
G = 2e-3
RAMP = 1e-15


def falling_output(vin, vout):
    # input low: held at VDD through G; input high: a constant sink of I_0
    share = np.asarray(vin) / VDD
    return G * (VDD - np.asarray(vout)) * (1 - share) - I_0 * share


def rising_output(vin, vout):
    share = np.asarray(vin) / VDD
    return -G * np.asarray(vout) * share + I_0 * (1 - share)


def constant(value):
    return lambda vin, vout: np.full(np.broadcast(np.asarray(vin), np.asarray(vout)).shape, value)


@pytest.mark.parametrize("rising, current", [(True, falling_output), (False, rising_output)],
                         ids=["rising_input", "falling_input"])
def test_step_into_large_load_matches_hand_value(rising, current):
    print("solver: a step input into 0.6 pF moves the output at I_0 over the total capacitance")
    node = solver.Node(VDD, current, constant(C_OO), constant(0.0))
    total = LOAD + C_OO
    levels = [0.8 * VDD, 0.5 * VDD, 0.2 * VDD]
    times = solver.transient(node, LOAD, RAMP, rising, levels)
    delay = times[0.5 * VDD] - 0.5 * RAMP
    slew = abs(times[0.2 * VDD] - times[0.8 * VDD])
    print(f"delay {delay * 1e12:.3f} ps, hand {total * 0.5 * VDD / I_0 * 1e12:.3f} ps; "
          f"slew {slew * 1e12:.3f} ps, hand {total * 0.6 * VDD / I_0 * 1e12:.3f} ps")
    assert delay == pytest.approx(total * 0.5 * VDD / I_0, rel=1e-4)
    assert slew == pytest.approx(total * 0.6 * VDD / I_0, rel=1e-4)

    # the batch integration and the quadrature after the ramp give the same
    batch = solver.ramp_batch(node, [LOAD], [RAMP], rising)
    start = batch.volts[-1]
    after = {level: RAMP + solver.settle_time(node, [LOAD], start, level, rising)[0] for level in levels}
    for level in levels:
        assert after[level] == pytest.approx(times[level], rel=1e-6)


def test_coupling_moves_the_output_the_other_way_first():
    print("solver: with C_OI negative a rising input lifts the output above VDD before it falls")
    node = solver.Node(VDD, falling_output, constant(C_OO), constant(-2.0e-15))
    batch = solver.ramp_batch(node, [1e-15], [10e-12], True)
    assert batch.volts.max() > VDD + 0.01
    flat = solver.Node(VDD, falling_output, constant(C_OO), constant(0.0))
    assert solver.ramp_batch(flat, [1e-15], [10e-12], True).volts.max() <= VDD + 1e-9


def test_output_that_never_crosses_fails():
    print("solver: an output held at its rail never crosses, which is an error")
    node = solver.Node(VDD, lambda vin, vout: G * (VDD - np.asarray(vout)), constant(C_OO), constant(0.0))
    with pytest.raises(solver.SolverError):
        solver.transient(node, LOAD, 10e-12, True, [0.5 * VDD])


class ConstantPlane:
    def __init__(self, coo, coi=0.0, cio=0.0, cii=0.0):
        self.coo, self.coi, self.cio, self.cii = (constant(value) for value in (coo, coi, cio, cii))


@pytest.mark.parametrize("rising, current", [(True, falling_output), (False, rising_output)],
                         ids=["rising_input", "falling_input"])
def test_chain_of_one_stage_is_the_node_equation(rising, current):
    print("chain: one stage gives the same crossings as the single node")
    plane = ConstantPlane(C_OO, -2.0e-15)
    node = solver.Node(VDD, current, plane.coo, plane.coi)
    chain = solver.Chain(VDD, [solver.ChainStage("in", "out", current, plane)])
    levels = [0.8 * VDD, 0.5 * VDD, 0.2 * VDD]
    single = solver.transient(node, 10e-15, 50e-12, rising, levels)
    chained, _ = solver.chain_transient(chain, 10e-15, 50e-12, rising, levels)
    for level in levels:
        assert chained[level] == pytest.approx(single[level], rel=1e-6)


def test_input_capacitance_of_the_next_stage_loads_the_node():
    print("chain: a second stage's input capacitance adds to the first stage's node as a load would")
    levels = [0.5 * VDD]
    first = solver.ChainStage("in", "mid", falling_output, ConstantPlane(C_OO))
    extra = 30e-15

    # the second stage holds its output still and only loads mid through C_II
    held = solver.ChainStage("mid", "out", lambda vin, vout: np.zeros(np.broadcast(vin, vout).shape) - 1e-3 * (
        np.asarray(vout) - VDD / 2), ConstantPlane(1e-15, 0.0, 0.0, extra))
    chain = solver.Chain(VDD, [first, held])
    start = chain.start(0.0)
    slopes = chain.slopes(VDD, 0.0, start, 0.0)
    alone = solver.Node(VDD, falling_output, constant(C_OO + extra), constant(0.0))
    assert slopes[0] == pytest.approx(float(alone.slope(VDD, start[0], 0.0, 0.0)), rel=1e-9)


def test_chain_with_an_undriven_input_fails():
    print("chain: a stage whose input no stage drives is refused")
    with pytest.raises(solver.SolverError, match="no stage drives"):
        solver.Chain(VDD, [solver.ChainStage("elsewhere", "out", falling_output, ConstantPlane(C_OO))])
