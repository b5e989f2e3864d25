# Closed-form inverter delay
import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from plumbdelay import caps as capsmod
from plumbdelay import devices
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


def evaluate(stage, load, slew, shares, short_circuit=True, form="published"):
    """Delay and output slew for one edge; slew and results in s, load in F."""
    ramp = slew * shares["derate"] / shares["span_in"]
    model = FORMS[form](stage, load, ramp, short_circuit)
    vdd = stage.vdd
    first = model.crossing(shares["first"] * vdd)
    second = model.crossing(shares["second"] * vdd)
    middle = model.crossing(shares["delay_out"] * vdd)
    delay = middle.time - shares["delay_in"] * ramp
    out_slew = (second.time - first.time) / shares["derate"]
    return Result(delay, out_slew, (first.region, middle.region, second.region), model.v_tt, model.p_sfall)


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


LAWS = {"published": "hard", "extended": "smooth"}


def inverter_stages(kit, corner, cell, build=devices.BUILD, form="published"):
    """The two edges of a one-stage inverting cell, from the fit and caps stages."""
    laws = devices.load_laws(corner.name, build, LAWS[form])
    caps = capsmod.load(corner.name, cell, build)
    subckt = kit.subckt(cell)
    by_kind = {}
    for device in subckt.devices:
        label = devices.Size(device.kind, device.w, device.l, device.ng, ()).label
        if label not in laws:
            raise FormulaError(f"no fitted law for {label} of {cell} at {corner.name}")
        if device.kind in by_kind:
            raise FormulaError(f"{cell}: more than one {device.kind} device; not a single inverter")
        by_kind[device.kind] = laws[label]
    return {"rise": Stage(corner.vdd, by_kind["nmos"], by_kind["pmos"], caps["cgd"], caps["co_fall"]),
            "fall": Stage(corner.vdd, by_kind["pmos"], by_kind["nmos"], caps["cgd"], caps["co_rise"])}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay formula")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="sg13g2_inv_2")
    parser.add_argument("--slew", type=float, required=True, help="input slew, ns")
    parser.add_argument("--load", type=float, required=True, help="load, pF")
    args = parser.parse_args(argv)
    kit = Kit()
    corner = kit.corner(args.corner)
    header = kit.header(corner)
    for edge, stage in inverter_stages(kit, corner, args.cell).items():
        result = evaluate(stage, args.load * header.cap_unit, args.slew * header.time_unit, shares(header, edge))
        print(f"{args.cell} {corner.name} input {edge}: delay {result.delay / header.time_unit:.5f} "
              f"slew {result.slew / header.time_unit:.5f} regions {'/'.join(result.regions)} "
              f"V_TT {result.v_tt:.4f} V P_Sfall {result.p_sfall * 1e15:.3f} fJ")
    return 0


class Extended:
    """The method with the output-voltage terms kept, on the same falling-output convention.

    Region A keeps both devices' dependence on V_O, linearised about the output delay threshold,
    so the node equation is linear in V_O and is solved by its integrating factor. The turning-off
    device's current comes from its law rather than a triangle. After the ramp the crossing time
    is C_L' times the integral of dV / I_N(VDD, V), which covers regions B and C alike.
    """

    POINTS = 400
    STEP = 1e-3

    def __init__(self, stage, load, ramp, short_circuit=True, reference=None):
        self.stage = stage
        self.vdd = stage.vdd
        self.ramp = ramp
        self.cl = load + stage.cgd + stage.co
        self.short_circuit = short_circuit
        self.reference = self.vdd / 2 if reference is None else reference
        n = stage.switching
        self.v_d0 = float(min(n.saturation_voltage(self.vdd), self.vdd))
        self._region_a()

    def _linear(self, law, vgs, vds):
        """Current and its slope in VDS at one drain voltage, for an array of gate voltages."""
        current = law.current(vgs, vds)
        slope = (law.current(vgs, vds + self.STEP) - law.current(vgs, vds - self.STEP)) / (2 * self.STEP)
        return current, slope

    # region A by the integrating factor on a fixed time grid
    def _region_a(self):
        n, p, vdd, ref = self.stage.switching, self.stage.turning_off, self.vdd, self.reference
        times = np.linspace(0.0, self.ramp, self.POINTS)
        vin = vdd * times / self.ramp
        drive, drive_slope = self._linear(n, vin, ref)
        if self.short_circuit:
            fight, fight_slope = self._linear(p, vdd - vin, vdd - ref)
        else:
            fight, fight_slope = np.zeros_like(vin), np.zeros_like(vin)
        coupling = self.stage.cgd * vdd / self.ramp
        # C_L' dV/dt = forcing - rate * V, from I_N = drive + drive_slope (V - ref)
        # and I_P = fight - fight_slope (V - ref)
        forcing = (fight + fight_slope * ref - drive + drive_slope * ref + coupling) / self.cl
        rate = (drive_slope + fight_slope) / self.cl
        volts = np.empty_like(times)
        volts[0] = vdd
        for k in range(1, times.size):
            step = times[k] - times[k - 1]
            f = 0.5 * (forcing[k] + forcing[k - 1])
            r = 0.5 * (rate[k] + rate[k - 1])
            if r > 0:
                settled = f / r
                following = (volts[k - 1] - settled) * math.exp(-r * step) + settled
            else:
                following = volts[k - 1] + f * step
            volts[k] = min(following, vdd)
        self.times, self.volts = times, volts
        self.v_tt = float(volts[-1])
        short = fight - fight_slope * (volts - ref)
        self.p_sfall = float(vdd * np.trapezoid(np.maximum(short, 0.0), times))

    # regions B and C
    def _after_ramp(self, start, level):
        volts = np.linspace(level, start, 401)
        current = self.stage.switching.current(self.vdd, volts)
        if np.any(current <= 0):
            raise FormulaError("switching device carries no current after the ramp")
        return self.cl * float(np.trapezoid(1.0 / current, volts))

    def crossing(self, level):
        if self.v_tt <= level:
            k = int(np.argmax(self.volts <= level))
            if k == 0:
                return Crossing(float(self.times[0]), "A")
            t0, t1 = self.times[k - 1], self.times[k]
            v0, v1 = self.volts[k - 1], self.volts[k]
            return Crossing(float(t0 + (t1 - t0) * (v0 - level) / (v0 - v1)), "A")
        region = "B" if level >= self.v_d0 else "C"
        return Crossing(self.ramp + self._after_ramp(self.v_tt, level), region)


FORMS = {"published": Inverter, "extended": Extended}
