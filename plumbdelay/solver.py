# Node equation of one inverting stage
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

# Fixed steps of the batch integrator over the ramp. At 2.5 ns and 1 fF the output crosses in
# about a twentieth of the ramp, and 1000 steps left its slew 0.04 ps from the reference
# integration (inv_2 at tt), against 0.16 ps at 500 steps.
RAMP_STEPS = 1000
NEWTON_ITERATIONS = 8

# Newton's error after an update is about the square of the update times the curvature over the
# slope (a few per volt here), so stopping on an update below 10 uV leaves about a nanovolt, far
# below what moves a crossing time. With a second-order predictor one solve a step is then enough
# at most steps (1,078 right-hand sides for inv_2's 1,000 steps, 1,604 with a linear one).
NEWTON_UPDATE = 1e-5
QUADRATURE_NODES = 64

# Tolerances of the reference integration, far below the 0.1 ps that the integrator may spend
REFERENCE_RTOL = 1e-8
REFERENCE_ATOL = 1e-9
REFERENCE_STEP_FRACTION = 200

# Longest time after the ramp that the reference integration follows the output
AFTER_RAMP = 100e-9


class SolverError(RuntimeError):
    pass


class LawCurrent:
    """Net current into the output from the fitted laws of the stage's nMOS and pMOS."""

    def __init__(self, nmos, pmos, vdd):
        self.nmos, self.pmos, self.vdd = nmos, pmos, vdd

    def __call__(self, vin, vout):
        return self.pmos.current(self.vdd - vin, self.vdd - vout) - self.nmos.current(vin, vout)

    def turning_off(self, vin, vout, rising):
        """Current of the device that the input edge turns off, in its own conducting sense."""
        if rising:
            return self.pmos.current(self.vdd - vin, self.vdd - vout)
        return self.nmos.current(vin, vout)


@dataclass(frozen=True)
class Node:
    """Output node of a stage: (C_L + C_OO) dV_O/dt = I(V_IN, V_O) - C_OI dV_IN/dt."""
    vdd: float
    current: object  # (vin, vout) -> A into the output
    coo: object      # (vin, vout) -> F
    coi: object      # (vin, vout) -> F

    def slope(self, vin, vout, rate, load):
        return (self.current(vin, vout) - self.coi(vin, vout) * rate) / (load + self.coo(vin, vout))

    def start(self, vin):
        """DC output for a static input, where the net current vanishes; one level per point where
        the laws carry a value per point."""
        low, high = -0.3, self.vdd + 0.3
        below, above = np.asarray(self.current(vin, low)), np.asarray(self.current(vin, high))
        if np.any(below * above > 0):
            raise SolverError(f"no DC output level at V_IN = {vin:g} V")
        if below.ndim == 0:
            return brentq(lambda v: float(np.asarray(self.current(vin, v))), low, high, xtol=1e-12)

        # bisect every point at once, 60 halvings of 1.2 V leave far below a picovolt
        low, high = np.full(below.shape, low), np.full(below.shape, high)
        for _ in range(60):
            middle = 0.5 * (low + high)
            same = np.asarray(self.current(vin, middle)) * below > 0
            low, high = np.where(same, middle, low), np.where(same, high, middle)
        return 0.5 * (low + high)


def input_level(vdd, times, ramp, rising):
    share = np.clip(np.asarray(times) / ramp, 0.0, 1.0)
    return vdd * share if rising else vdd * (1.0 - share)


# reference integration of one point
def transient(node, load, ramp, rising, levels):
    """Times (s) at which the output first crosses each level (V), by an implicit solve_ivp.

    The output falls for a rising input and rises for a falling one. The step is held to a
    fraction of the ramp while the input moves.
    """
    vdd = node.vdd
    rate = vdd / ramp if rising else -vdd / ramp
    direction = -1.0 if rising else 1.0
    v0 = node.start(0.0 if rising else vdd)

    def during(t, y):
        return [float(node.slope(input_level(vdd, t, ramp, rising), y[0], rate, load))]

    def after(t, y):
        return [float(node.slope(vdd if rising else 0.0, y[0], 0.0, load))]

    return _crossings(during, after, [v0], ramp, levels, direction)


def _crossings(during, after, start, ramp, levels, direction):
    """Times at which the last state first crosses each level moving in direction, integrating
    during(t, y) over the ramp, with the step held to a fraction of it, and after(t, y) beyond."""
    events = []
    farthest = max(levels) if direction > 0 else min(levels)
    for level in levels:
        def crossed(t, y, level=level):
            return y[-1] - level
        crossed.direction = direction
        crossed.terminal = level == farthest
        events.append(crossed)

    first = solve_ivp(during, (0.0, ramp), start, method="Radau", rtol=REFERENCE_RTOL, atol=REFERENCE_ATOL,
                      max_step=ramp / REFERENCE_STEP_FRACTION, events=events)
    if first.status < 0:
        raise SolverError(f"ramp integration failed: {first.message}")
    times = {level: float(hits[0]) for level, hits in zip(levels, first.t_events) if hits.size}

    # follow the output after the ramp until it passes the last level
    if len(times) < len(levels):
        second = solve_ivp(after, (ramp, ramp + AFTER_RAMP), first.y[:, -1], method="Radau",
                           rtol=REFERENCE_RTOL, atol=REFERENCE_ATOL, events=events)
        if second.status < 0:
            raise SolverError(f"integration after the ramp failed: {second.message}")
        for level, hits in zip(levels, second.t_events):
            if level not in times and hits.size:
                times[level] = float(hits[0])
    missing = [level for level in levels if level not in times]
    if missing:
        raise SolverError(f"the output never crossed {', '.join(f'{v:.4g} V' for v in missing)}")
    return times


# batch integration over the ramp
@dataclass
class Ramp:
    shares: np.ndarray   # time over the ramp, steps + 1
    volts: np.ndarray    # output, (steps + 1, points)
    slopes: np.ndarray   # dV/d(share), same shape
    short_charge: np.ndarray | None  # charge through the turning-off device over the ramp, per point


def ramp_batch(node, loads, ramps, rising, steps=RAMP_STEPS):
    """Output of many points over the ramp, by second-order backward differences on a shared grid.

    Time is counted in shares of each point's own ramp, so every point takes the same input
    level at each step.
    """
    loads = np.asarray(loads, dtype=float)
    ramps = np.asarray(ramps, dtype=float)
    vdd = node.vdd
    shares = np.linspace(0.0, 1.0, steps + 1)
    step = 1.0 / steps
    rate = (vdd if rising else -vdd) / ramps
    vin = input_level(vdd, shares, 1.0, rising)

    def slope(k, volts):
        return ramps * node.slope(vin[k], volts, rate, loads)

    # value and slope of the right-hand side from one call on both points; the pair is stacked on a
    # leading axis so that laws holding a value per point still broadcast
    def slope_and_derivative(k, volts, delta=1e-6):
        both = ramps * node.slope(vin[k], np.stack([volts, volts + delta]), rate, loads)
        return both[0], (both[1] - both[0]) / delta

    volts = np.empty((steps + 1, loads.size))
    slopes = np.empty_like(volts)
    volts[0] = node.start(vin[0])
    slopes[0] = slope(0, volts[0])
    for k in range(1, steps + 1):
        if k == 1:
            known, factor = volts[0], step
            guess = volts[0] + step * slopes[0]
        else:
            known = (4.0 * volts[k - 1] - volts[k - 2]) / 3.0
            factor = 2.0 * step / 3.0
            guess = volts[k - 1] + step * (1.5 * slopes[k - 1] - 0.5 * slopes[k - 2])
        value = guess
        for _ in range(NEWTON_ITERATIONS):
            f, derivative = slope_and_derivative(k, value)
            change = (value - known - factor * f) / (1.0 - factor * derivative)
            value = value - change
            if np.max(np.abs(change)) < NEWTON_UPDATE:
                break
        volts[k] = value
        slopes[k] = (value - known) / factor

    short = None
    if hasattr(node.current, "turning_off"):
        current = node.current.turning_off(vin[:, None], volts, rising)
        short = np.trapezoid(np.maximum(current, 0.0), shares, axis=0) * ramps
    return Ramp(shares, volts, slopes, short)


def ramp_crossings(ramp, level, rising):
    """Share of the ramp at which each point's output first crosses a level, NaN where it does not.

    Between steps the output is taken as the cubic through both ends and their slopes.
    """
    volts, slopes, shares = ramp.volts, ramp.slopes, ramp.shares
    sign = -1.0 if rising else 1.0
    beyond = sign * (volts - level) >= 0
    found = np.full(volts.shape[1], np.nan)
    reached = beyond.any(axis=0)
    first = np.argmax(beyond, axis=0)
    for point in np.nonzero(reached)[0]:
        k = first[point]
        if k == 0:
            found[point] = 0.0
            continue
        h = shares[k] - shares[k - 1]
        v0, v1 = volts[k - 1, point], volts[k, point]
        d0, d1 = slopes[k - 1, point] * h, slopes[k, point] * h

        # Hermite cubic on [0, 1], root by bisection (it changes sign on the interval)
        def cubic(x):
            return ((2 * x ** 3 - 3 * x ** 2 + 1) * v0 + (x ** 3 - 2 * x ** 2 + x) * d0
                    + (-2 * x ** 3 + 3 * x ** 2) * v1 + (x ** 3 - x ** 2) * d1 - level)
        low, high = 0.0, 1.0
        if cubic(low) * cubic(high) > 0:
            x = (v0 - level) / (v0 - v1)
        else:
            for _ in range(50):
                middle = 0.5 * (low + high)
                if cubic(low) * cubic(middle) <= 0:
                    high = middle
                else:
                    low = middle
            x = 0.5 * (low + high)
        found[point] = shares[k - 1] + x * h
    return found


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(QUADRATURE_NODES)


def settle_terms(node, loads, start, level, rising):
    """Gauss-Legendre nodes of the settle integral from start to level with the input at its final
    rail: the output level at each node (nodes by points), half the swing per point, and each node's
    weight times (C_L + C_OO) / I, so that half times a node's term is the time spent near it."""
    vin = node.vdd if rising else 0.0
    loads = np.asarray(loads, dtype=float)
    start = np.asarray(start, dtype=float)
    middle = 0.5 * (start + level)
    half = 0.5 * (level - start)
    volts = middle[None, :] + half[None, :] * _NODES[:, None]
    current = node.current(vin, volts)
    capacitance = loads[None, :] + node.coo(vin, volts)
    if np.any(np.sign(current) != (-1.0 if rising else 1.0)):
        raise SolverError("the output current does not drive the output towards its final rail")
    return volts, half, _WEIGHTS[:, None] * capacitance / current


def settle_time(node, loads, start, level, rising):
    """Time after the ramp for the output to go from start to level with the input at its final rail.

    With the input still, dt = (C_L + C_OO) dV / I, so the time is that integral.
    """
    _, half, terms = settle_terms(node, loads, start, level, rising)
    return half * np.sum(terms, axis=0)


# delay and slew by the Liberty header
def measure(node, load, slew, header, input_edge):
    """Delay and output slew in seconds of one point by the reference integration.

    slew is the input's table slew in seconds; the ramp runs rail to rail.
    """
    rising = input_edge == "rise"
    output_edge = "fall" if rising else "rise"
    vdd = node.vdd
    ramp = slew * header.derate / header.slew_span(input_edge)
    low, high = (share * vdd for share in header.slew_levels(output_edge))
    middle = header.delay_threshold[output_edge] * vdd
    times = transient(node, load, ramp, rising, [low, middle, high])
    input_share = header.delay_threshold["in_rise"] if rising else 1.0 - header.delay_threshold["in_fall"]
    return times[middle] - input_share * ramp, abs(times[high] - times[low]) / header.derate


# stage chains
@dataclass(frozen=True)
class ChainStage:
    """One stage of a chain: its moving input net, its output net, its current and its two-port planes."""
    input: str
    output: str
    current: object  # (vin, vout) -> A into the output
    plane: object    # coo, coi, cio, cii over (vin, vout)


class Chain:
    """Stages in signal order from the ramp input "in" to the last stage's output, as coupled nodes.

    The charge on a node is the output charge of the stage that drives it plus the input charge of
    every stage it drives, so the capacitance matrix couples each node to its neighbours.
    """

    def __init__(self, vdd, stages):
        self.vdd = vdd
        self.stages = list(stages)
        self.nodes = [stage.output for stage in self.stages]
        known = {"in", *self.nodes}
        for stage in self.stages:
            if stage.input not in known:
                raise SolverError(f"stage driving {stage.output} has input {stage.input}, which no stage drives")
        if len(set(self.nodes)) != len(self.nodes):
            raise SolverError("two stages drive one node")
        self.index = {node: number for number, node in enumerate(self.nodes)}

        # every static CMOS stage inverts, so the last node follows the ramp through an even path
        depth, net = 0, self.nodes[-1]
        while net != "in":
            net = self.stages[self.index[net]].input
            depth += 1
        self.inverting = depth % 2 == 1

    def _voltage(self, vin, volts, net):
        return vin if net == "in" else volts[self.index[net]]

    def slopes(self, vin, rate, volts, load):
        """dV/dt of every node for input level vin moving at rate, with the load on the last node."""
        count = len(self.nodes)
        matrix = np.zeros((count, count))
        forcing = np.zeros(count)
        for stage in self.stages:
            source = self._voltage(vin, volts, stage.input)
            out = self.index[stage.output]
            plane = stage.plane
            forcing[out] += float(stage.current(source, volts[out]))
            matrix[out, out] += float(plane.coo(source, volts[out]))
            if stage.input == "in":
                forcing[out] -= float(plane.coi(source, volts[out])) * rate
            else:
                driving = self.index[stage.input]
                matrix[out, driving] += float(plane.coi(source, volts[out]))
                matrix[driving, driving] += float(plane.cii(source, volts[out]))
                matrix[driving, out] += float(plane.cio(source, volts[out]))
        matrix[-1, -1] += load
        return np.linalg.solve(matrix, forcing)

    def start(self, vin):
        """DC levels of every node for a static input, stage by stage in signal order."""
        volts = np.zeros(len(self.nodes))
        for stage in self.stages:
            source = self._voltage(vin, volts, stage.input)
            node = Node(self.vdd, stage.current, stage.plane.coo, stage.plane.coi)
            volts[self.index[stage.output]] = node.start(source)
        return volts


def chain_transient(chain, load, ramp, rising, levels):
    """Times (s) at which the chain's last node first crosses each level, by an implicit solve_ivp."""
    vdd = chain.vdd
    rate = vdd / ramp if rising else -vdd / ramp
    start = chain.start(0.0 if rising else vdd)
    direction = -1.0 if rising == chain.inverting else 1.0

    def during(t, y):
        return chain.slopes(float(input_level(vdd, t, ramp, rising)), rate, y, load)

    def after(t, y):
        return chain.slopes(vdd if rising else 0.0, 0.0, y, load)

    return _crossings(during, after, start, ramp, levels, direction), direction > 0


def chain_measure(chain, load, slew, header, input_edge):
    """Delay and output slew in seconds of a chain, by the Liberty header's thresholds."""
    rising = input_edge == "rise"
    vdd = chain.vdd
    ramp = slew * header.derate / header.slew_span(input_edge)
    output_edge = "fall" if rising == chain.inverting else "rise"
    low, high = (share * vdd for share in header.slew_levels(output_edge))
    middle = header.delay_threshold[output_edge] * vdd
    times, _ = chain_transient(chain, load, ramp, rising, [low, middle, high])
    input_share = header.delay_threshold["in_rise"] if rising else 1.0 - header.delay_threshold["in_fall"]
    return times[middle] - input_share * ramp, abs(times[high] - times[low]) / header.derate
