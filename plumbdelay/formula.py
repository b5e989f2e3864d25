# Closed-form inverter delay
import argparse
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from plumbdelay import caps as capsmod
from plumbdelay import chains, devices, solver, stacks
from plumbdelay.cells import NetlistError
from plumbdelay.kit import Kit, KitError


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
    v_tt: float | None  # None where the form does not reach t_T in region A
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

        # Region A holds while the switching device is saturated, so its expression gives V_TT only
        # when the output is still at or above V_D0 at t_T. Below that the value means nothing (at
        # 2.5 ns and 1 fF it is about -100 V).
        self.v_tt_defined = self.v_tt >= self.v_d0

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


def output_levels(vdd, shares, rising):
    """Output levels in volts of the first slew threshold, the second and the delay threshold of an
    edge; the shares are levels of a falling output, so a rising input's output falls through them."""
    def level(share):
        return share * vdd if rising else (1.0 - share) * vdd
    return level(shares["first"]), level(shares["second"]), level(shares["delay_out"])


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
    v_tt = model.v_tt if model.v_tt_defined else None
    return Result(delay, out_slew, (first.region, middle.region, second.region), v_tt, model.p_sfall)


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

    @classmethod
    def per_point(cls, calibrations, count):
        """One calibration whose parameters hold a value per point: each of the given calibrations
        for count points in turn, so that one batch evaluates them all."""
        return cls(*(np.repeat([getattr(c, field.name) for c in calibrations], count) for field in fields(cls)))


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
        return output_levels(self.vdd, shares, self.rising)

    def evaluate(self, loads, slews, shares):
        """Results for many points of one edge; loads in F, slews in s."""
        loads = np.asarray(loads, dtype=float)
        ramps = np.asarray(slews, dtype=float) * shares["derate"] / shares["span_in"]
        batch = solver.ramp_batch(self.node, loads, ramps, self.rising)
        v_tt = batch.volts[-1]
        saturation = np.broadcast_to(self.switching_law.saturation_voltage(self.vdd), loads.shape)
        times, regions = [], []
        for level in self.levels(shares):
            found = solver.ramp_crossings(batch, level, self.rising) * ramps
            label = np.full(loads.size, "A", dtype=object)
            rest = np.isnan(found)
            if rest.any():
                # Settle every point, those that crossed during the ramp from the level itself (no
                # time), because laws that hold a value per point cannot be cut to a subset
                settle = solver.settle_time(self.node, loads, np.where(rest, v_tt, level), level, self.rising)
                found[rest] = ramps[rest] + settle[rest]
                drop = self.vdd - level if not self.rising else level
                label[rest] = np.where(drop >= saturation[rest], "B", "C")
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


class CellModel:
    """The fitted laws and the capacitance plane of a one-stage inverting cell at one corner, loaded once."""

    def __init__(self, kit, corner, cell, build=devices.BUILD):
        self.corner, self.cell, self.build = corner, cell, build
        self.header = kit.header(corner)
        self.pair = output_pair(kit, cell)
        devices_found = len(kit.subckt(cell).devices)
        if devices_found != 2:
            raise FormulaError(f"{cell}: {devices_found} devices; not a single inverter")
        self.laws = {}
        self._plane = None

    def pair_laws(self, form):
        if form not in self.laws:
            if form == "extended":
                laws = devices.load_laws(self.corner.name, self.build, "smooth", self.pair.label)
            else:
                laws = devices.load_laws(self.corner.name, self.build, LAWS[form])
            for size in (self.pair.nmos, self.pair.pmos):
                if size.label not in laws:
                    raise FormulaError(f"no fitted law for {size.label} of {self.cell} at {self.corner.name}")
            self.laws[form] = (laws[self.pair.nmos.label], laws[self.pair.pmos.label])
        return self.laws[form]

    @property
    def plane(self):
        if self._plane is None:
            self._plane = capsmod.load_plane(self.corner.name, self.cell, self.build, self.corner.vdd)
        return self._plane

    def stages(self, form="published", calibrations=None):
        """Both input edges of the cell in one form; calibrations by input edge apply to the extended form."""
        nmos, pmos = self.pair_laws(form)
        vdd = self.corner.vdd
        if form == "extended":
            calibrations = calibrations or {}
            return {edge: Extended(vdd, nmos, pmos, self.plane, edge, calibrations.get(edge, Calibration()))
                    for edge in ("rise", "fall")}
        constants = {edge: capsmod.trajectory_constants(self.plane, edge) for edge in ("rise", "fall")}
        return {"rise": Stage(vdd, nmos, pmos, *constants["rise"]), "fall": Stage(vdd, pmos, nmos, *constants["fall"])}


class ChainModel:
    """The method for every arc of any of the cells: the stages of the arc's chain in turn.

    Each stage is an inverting stage whose networks are single devices or series stacks reduced to
    one equivalent device. It passes its output slew on as the next stage's input slew and sees the
    next stage's input capacitance as its load.
    """

    def __init__(self, kit, corner, cell, build=devices.BUILD):
        self.kit, self.corner, self.cell, self.build = kit, corner, cell, Path(build)
        self.header = kit.header(corner)
        self.laws = {}
        self.stack_laws = {}
        self.planes = {}
        self.chains = {}

    def _device_laws(self, form, pair=""):
        key = (form, pair)
        if key not in self.laws:
            self.laws[key] = devices.load_laws(self.corner.name, self.build, form, pair)
        return self.laws[key]

    def plane(self, key):
        if key not in self.planes:
            self.planes[key] = capsmod.load_plane(self.corner.name, self.cell, self.build, self.corner.vdd, stage=key)
        return self.planes[key]

    def network_law(self, link, network, form, source="reduction"):
        """The law of one network of a stage: the pair's own law for a plain inverter stage, a device's
        law for a lone device, and the stack's equivalent law otherwise, from the reduction of the
        fitted devices or (source "direct") fitted to the stack's own DC sweep."""
        kind = "smooth" if form == "extended" else "hard"
        parts = [d for level in network.levels for d in level]
        label = devices.Size(parts[0].kind, parts[0].w, parts[0].l, parts[0].ng, ()).label
        plain = capsmod.plain(link.stage)
        if plain and form == "extended":
            sizes = {d.kind: devices.Size(d.kind, d.w, d.l, d.ng, ()).label for d in link.stage.devices}
            return self._device_laws("smooth", f"{sizes['nmos']}+{sizes['pmos']}")[label]
        if len(parts) == 1:
            laws = self._device_laws(kind)
            if label not in laws:
                raise FormulaError(f"no fitted law for {label} of {self.cell} at {self.corner.name}")
            return laws[label]
        key = (f"{network.kind} {network.devices}", network.switching, kind)
        if (key, source) not in self.stack_laws:
            self.stack_laws[(key, source)] = stacks.load_law(self.corner.name, self.cell, *key, self.build, source)
        return self.stack_laws[(key, source)]

    def stage(self, link, form, calibration=None):
        on, off = self.network_law(link, link.turning_on, form), self.network_law(link, link.turning_off, form)
        nmos, pmos = (on, off) if link.turning_on.kind == "nmos" else (off, on)
        plane = self.plane(link.key)
        vdd = self.corner.vdd
        if form == "extended":
            return Extended(vdd, nmos, pmos, plane, link.input_edge, calibration or Calibration())
        if calibration is not None:
            raise FormulaError("a calibration applies to the extended form only")
        cgd, co = capsmod.trajectory_constants(plane, link.input_edge)
        return Stage(vdd, on, off, cgd, co)

    def links(self, arc, input_edge):
        key = (arc, input_edge)
        if key not in self.chains:
            self.chains[key] = chains.chain(self.kit, self.cell, arc, input_edge)
        return self.chains[key]

    def evaluate(self, arc, input_edge, loads, slews, form, calibration=None):
        """Delay and output slew (s) of an arc's input edge at many points; loads in F, slews in s.

        A calibration of the extended form applies to every stage of the chain, to the device that
        each stage's edge turns on and to each stage's capacitance plane."""
        links = self.links(arc, input_edge)
        loads = np.asarray(loads, dtype=float)
        slews = np.asarray(slews, dtype=float)
        delays = np.zeros(loads.size)
        for number, link in enumerate(links):
            if number + 1 < len(links):
                following = links[number + 1]
                stage_loads = np.full(loads.size, capsmod.input_capacitance(self.plane(following.key),
                                                                            following.input_edge))
            else:
                stage_loads = loads
            stage = self.stage(link, form, calibration)
            shares_ = shares(self.header, link.input_edge)
            if form == "extended":
                results = stage.evaluate(stage_loads, slews, shares_)
            else:
                results = [evaluate(stage, load, slew, shares_) for load, slew in zip(stage_loads, slews)]
            delays = delays + np.array([result.delay for result in results])
            slews = np.array([result.slew for result in results])
        return delays, slews


def inverter_stages(kit, corner, cell, build=devices.BUILD, form="published", calibrations=None):
    """The two input edges of a one-stage inverting cell, from the fit and caps stages."""
    return CellModel(kit, corner, cell, build).stages(form, calibrations)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay formula")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="sg13g2_inv_2")
    parser.add_argument("--form", default="published", choices=sorted(FORMS))
    parser.add_argument("--slew", type=float, required=True, help="input slew, ns")
    parser.add_argument("--load", type=float, required=True, help="load, pF")
    parser.add_argument("--build", default=str(devices.BUILD), help="build folder (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        corner = kit.corner(args.corner)
        header = kit.header(corner)
        stages = inverter_stages(kit, corner, args.cell, Path(args.build), args.form)
        for edge, stage in stages.items():
            result = evaluate(stage, args.load * header.cap_unit, args.slew * header.time_unit,
                              shares(header, edge), form=args.form)
            v_tt = "not reached" if result.v_tt is None else f"{result.v_tt:.4f} V"
            print(f"{args.cell} {corner.name} {args.form} input {edge}: "
                  f"delay {result.delay / header.time_unit:.5f} slew {result.slew / header.time_unit:.5f} "
                  f"regions {'/'.join(result.regions)} V_TT {v_tt} P_Sfall {result.p_sfall * 1e15:.3f} fJ")
    except (FormulaError, KitError, NetlistError, capsmod.CapsError, devices.FitError, solver.SolverError) as error:
        print(f"formula: {error}", file=sys.stderr)
        return 1
    return 0


FORMS = {"published": Inverter, "extended": Extended}
