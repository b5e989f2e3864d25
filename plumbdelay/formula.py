# Closed-form inverter delay
import argparse
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from plumbdelay import caps as capsmod
from plumbdelay import devices, solver
from plumbdelay.kit import Kit


class FormulaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    """One inverting stage for one input edge: the switching and the turning-off device."""
    vdd: float
    switching: devices.Law
    turning_off: devices.Law
    cgd: float
    co: float


@dataclass(frozen=True)
class Crossing:
    time: float
    region: str


@dataclass(frozen=True)
class Result:
    delay: float
    slew: float
    regions: tuple
    v_tt: float
    p_sfall: float


class Inverter:
    """The method for one edge; times in s, voltages in V, the output falls from VDD.

    A falling input is the same problem with the devices exchanged, so the output level is
    measured from the rail it leaves.
    """

    def __init__(self, stage, load, ramp, short_circuit=True):
        self.stage = stage
        self.vdd = stage.vdd
        self.load = load
        self.ramp = ramp
        self.cl = load + stage.cgd + stage.co
        self.short_circuit = short_circuit
        n, p = stage.switching, stage.turning_off
        self.t_on = min(n.vth / self.vdd, 1.0) * ramp
        self.t_off = min(max(1.0 - p.vth / self.vdd, 0.0), 1.0) * ramp
        self.i_d0 = n.saturation_current(self.vdd)
        self.v_d0 = n.saturation_voltage(self.vdd)
        self._triangle()
        self.v_tt = self.output_a(ramp)

    # region A output without the short-circuit term
    def _drive_only(self, t):
        n = self.stage.switching
        coupling = self.stage.cgd * self.vdd * min(t, self.ramp) / self.ramp
        tau = max(min(t, self.ramp) - self.t_on, 0.0)
        drive = n.B * (self.vdd / self.ramp) ** n.n * tau ** (n.n + 1) / (n.n + 1)
        return self.vdd + (coupling - drive) / self.cl

    # short-circuit triangle
    def _triangle(self):
        self.i_smax, self.t_max = 0.0, self.t_off
        if not self.short_circuit or self.t_off <= self.t_on:
            return
        p = self.stage.turning_off
        times = np.linspace(self.t_on, self.t_off, 65)
        source_gate = self.vdd * (1.0 - times / self.ramp)
        source_drain = np.array([max(self.vdd - self._drive_only(t), 0.0) for t in times])
        current = p.current(source_gate, source_drain)
        peak = int(np.argmax(current))
        self.i_smax, self.t_max = float(current[peak]), float(times[peak])

    def short_charge(self, t):
        if self.i_smax == 0.0 or t <= self.t_on:
            return 0.0
        rise, fall = self.t_max - self.t_on, self.t_off - self.t_max
        total = 0.5 * self.i_smax * (self.t_off - self.t_on)
        if t <= self.t_max:
            return 0.5 * self.i_smax * (t - self.t_on) ** 2 / rise if rise > 0 else 0.0
        if t >= self.t_off:
            return total
        return total - 0.5 * self.i_smax * (self.t_off - t) ** 2 / fall

    @property
    def p_sfall(self):
        return self.vdd * self.short_charge(self.t_off)

    def output_a(self, t):
        return self._drive_only(t) + self.short_charge(t) / self.cl

    # crossing of any output level
    def crossing(self, level):
        if self.v_tt <= level:
            start = self.t_on
            if self.output_a(start) <= level:
                return Crossing(start, "A")
            return Crossing(brentq(lambda t: self.output_a(t) - level, start, self.ramp, xtol=1e-16), "A")
        if level >= self.v_d0:
            return Crossing(self.ramp + self.cl * (self.v_tt - level) / self.i_d0, "B")
        start_voltage = max(self.v_d0, 0.0) if self.v_tt > self.v_d0 else self.v_tt
        t_sat = self.ramp + self.cl * (self.v_tt - start_voltage) / self.i_d0
        linear = self.cl * self.v_d0 / (2 * self.i_d0) * math.log(
            (2 * self.v_d0 - level) / level * start_voltage / (2 * self.v_d0 - start_voltage))
        return Crossing(t_sat + linear, "C")


def shares(header, input_edge):
    """Threshold shares for an inverting arc, as levels of the model's falling output."""
    output_edge = "fall" if input_edge == "rise" else "rise"
    low, high = header.slew_levels(output_edge)
    threshold = header.delay_threshold
    if output_edge == "fall":
        first, second, delay_out = high, low, threshold["fall"]
        delay_in = threshold["in_rise"]
    else:
        first, second, delay_out = 1.0 - low, 1.0 - high, 1.0 - threshold["rise"]
        delay_in = 1.0 - threshold["in_fall"]
    return {"derate": header.derate, "span_in": header.slew_span(input_edge), "delay_in": delay_in,
            "delay_out": delay_out, "first": first, "second": second}


def evaluate(stage, load, slew, shares, short_circuit=True, form="published"):
    """Delay and output slew for one edge; slew and results in s, load in F."""
    if form == "extended":
        return stage.evaluate([load], [slew], shares)[0]
    ramp = slew * shares["derate"] / shares["span_in"]
    model = Inverter(stage, load, ramp, short_circuit)
    vdd = stage.vdd
    first = model.crossing(shares["first"] * vdd)
    second = model.crossing(shares["second"] * vdd)
    middle = model.crossing(shares["delay_out"] * vdd)
    delay = middle.time - shares["delay_in"] * ramp
    out_slew = (second.time - first.time) / shares["derate"]
    return Result(delay, out_slew, (first.region, middle.region, second.region), model.v_tt, model.p_sfall)


# extended form
@dataclass(frozen=True)
class Calibration:
    """Effective parameters of one arc and input edge; the nominal values leave the fit unchanged."""
    drive: float = 1.0
    shift: float = 0.0
    capacitance: float = 1.0
    conductance: float = 1.0

    def switching(self, law):
        return replace(law, B=law.B * self.drive, vth=law.vth + self.shift, lam=law.lam * self.conductance,
                       dibl=law.dibl * self.conductance)


class Scaled:
    def __init__(self, plane, factor):
        self.plane, self.factor = plane, factor

    def __call__(self, vin, vout):
        return self.factor * self.plane(vin, vout)


class Extended:
    """The method with the output-voltage terms kept, for one input edge of a one-stage inverting cell.

    Region A is the node equation integrated over the ramp with both devices' full currents and the
    two-port capacitance tables. After the ramp the input is still, so the time to any level is
    the integral of (C_L + C_OO) dV / I, which covers regions B and C alike.
    """

    def __init__(self, vdd, nmos, pmos, plane, input_edge, calibration=Calibration()):
        self.vdd = vdd
        self.rising = input_edge == "rise"
        self.calibration = calibration
        if self.rising:
            nmos = calibration.switching(nmos)
        else:
            pmos = calibration.switching(pmos)
        self.nmos, self.pmos = nmos, pmos
        self.node = solver.Node(vdd, solver.LawCurrent(nmos, pmos, vdd), Scaled(plane.coo, calibration.capacitance),
                                Scaled(plane.coi, calibration.capacitance))

    def levels(self, shares):
        """Output levels in volts of the first slew threshold, the second and the delay threshold."""
        def level(share):
            return share * self.vdd if self.rising else (1.0 - share) * self.vdd
        return level(shares["first"]), level(shares["second"]), level(shares["delay_out"])

    def evaluate(self, loads, slews, shares):
        """Results for many points of one edge; loads in F, slews in s."""
        loads = np.asarray(loads, dtype=float)
        ramps = np.asarray(slews, dtype=float) * shares["derate"] / shares["span_in"]
        batch = solver.ramp_batch(self.node, loads, ramps, self.rising)
        v_tt = batch.volts[-1]
        saturation = float(self.switching_law.saturation_voltage(self.vdd))
        times, regions = [], []
        for level in self.levels(shares):
            found = solver.ramp_crossings(batch, level, self.rising) * ramps
            label = np.full(loads.size, "A", dtype=object)
            rest = np.isnan(found)
            if rest.any():
                found[rest] = ramps[rest] + solver.settle_time(self.node, loads[rest], v_tt[rest], level, self.rising)
                drop = self.vdd - level if not self.rising else level
                label[rest] = "B" if drop >= saturation else "C"
            times.append(found)
            regions.append(label)
        first, second, middle = times
        delays = middle - shares["delay_in"] * ramps
        out_slews = np.abs(second - first) / shares["derate"]
        energy = self.vdd * batch.short_charge
        return [Result(float(delays[k]), float(out_slews[k]), (regions[0][k], regions[2][k], regions[1][k]),
                       float(v_tt[k]), float(energy[k])) for k in range(loads.size)]

    @property
    def switching_law(self):
        return self.nmos if self.rising else self.pmos


LAWS = {"published": "hard", "extended": "smooth"}


def output_pair(kit, cell):
    """The label of a one-stage cell's output pair, as the fit stage names it."""
    pairs = devices.output_pairs(kit, (cell,))
    if len(pairs) != 1:
        raise FormulaError(f"{cell}: {len(pairs)} output pairs; the formula covers one-stage inverting cells")
    return pairs[0]


def inverter_stages(kit, corner, cell, build=devices.BUILD, form="published", calibrations=None):
    """The two input edges of a one-stage inverting cell, from the fit and caps stages."""
    pair = output_pair(kit, cell)
    subckt = kit.subckt(cell)
    if len(subckt.devices) != 2:
        raise FormulaError(f"{cell}: {len(subckt.devices)} devices; not a single inverter")
    if form == "extended":
        laws = devices.load_laws(corner.name, build, "smooth", pair.label)
    else:
        laws = devices.load_laws(corner.name, build, LAWS[form])
    for size in (pair.nmos, pair.pmos):
        if size.label not in laws:
            raise FormulaError(f"no fitted law for {size.label} of {cell} at {corner.name}")
    nmos, pmos = laws[pair.nmos.label], laws[pair.pmos.label]
    plane = capsmod.load_plane(corner.name, cell, build, corner.vdd)
    if form == "extended":
        calibrations = calibrations or {}
        return {edge: Extended(corner.vdd, nmos, pmos, plane, edge, calibrations.get(edge, Calibration()))
                for edge in ("rise", "fall")}
    constants = {edge: capsmod.trajectory_constants(plane, edge) for edge in ("rise", "fall")}
    return {"rise": Stage(corner.vdd, nmos, pmos, *constants["rise"]),
            "fall": Stage(corner.vdd, pmos, nmos, *constants["fall"])}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay formula")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="sg13g2_inv_2")
    parser.add_argument("--form", default="published", choices=sorted(FORMS))
    parser.add_argument("--slew", type=float, required=True, help="input slew, ns")
    parser.add_argument("--load", type=float, required=True, help="load, pF")
    args = parser.parse_args(argv)
    kit = Kit()
    corner = kit.corner(args.corner)
    header = kit.header(corner)
    for edge, stage in inverter_stages(kit, corner, args.cell, form=args.form).items():
        result = evaluate(stage, args.load * header.cap_unit, args.slew * header.time_unit, shares(header, edge),
                          form=args.form)
        print(f"{args.cell} {corner.name} {args.form} input {edge}: delay {result.delay / header.time_unit:.5f} "
              f"slew {result.slew / header.time_unit:.5f} regions {'/'.join(result.regions)} "
              f"V_TT {result.v_tt:.4f} V P_Sfall {result.p_sfall * 1e15:.3f} fJ")
    return 0


FORMS = {"published": Inverter, "extended": Extended}
