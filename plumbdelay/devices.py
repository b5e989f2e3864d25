# Device fit
import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np
from scipy.optimize import brentq

from plumbdelay import spice
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
PENDING = ROOT / "signoff" / "pending"
STEP = 0.01
CURVE_STEP = 0.0005
OVERSHOOT = 0.3
CELLS = ("sg13g2_inv_2",)
PARAMETERS = ("B", "n", "vth", "K", "m", "lam")
SMOOTH_PARAMETERS = PARAMETERS + ("slope", "dibl", "knee")
REGIONS = ("cutoff", "linear", "saturation", "reverse")
FORMS = ("hard", "smooth")

# Weight of the local targets near the switching threshold against the full-range current
LOCAL_WEIGHT = 0.3

# Transfer-curve targets of an output pair: V_M, the peak gain and the input level at 19 output
# levels. The curve's shape over the output swing sets the slew at slow inputs and small loads,
# where 1 mV of input costs about 3.5 ps, so it is held to a fraction of a millivolt.
VM_BOUND = 0.1e-3
GAIN_BOUND = 0.03
VM_TOLERANCE = 0.025e-3
GAIN_TOLERANCE = 0.005
CURVE_TOLERANCE = 0.2e-3

# The pair fit also holds the net current of both laws to each plain stage's DC current plane along
# the grid's switching trajectories (plumbdelay.trajectory). A region adds its time-weighted RMS error
# over this tolerance to the residual, so at 0.05 % an RMS error of 1 % weighs as much as a V_M miss of
# 20 tolerances. Law share of inv_2's worst point at tt (the fall transition at 0.174 ns and 9.59 fF),
# from fits at the tolerances for V_M and the gain of 0.05 mV and 1 %: unweighted +3.33 %, 0.5 %
# +2.33 %, 0.2 % +1.33 %, 0.1 % +1.01 %, 0.05 % +0.87 %, 0.02 % +0.80 % with V_M +0.141 mV past its
# bound. At 0.05 % the ff fit of nmos_w550_l130_ng1+pmos_w840_l130_ng1 missed V_M by +0.101 mV and the
# gain by +3.06 %, so the V_M and gain tolerances above were halved: then every pair met both bounds at
# tt, ss and ff (V_M within +0.038 mV, the gain within +2.25 %) and the share was +0.89 %.
TRAJECTORY_TOLERANCE = 0.5e-3
CURVE_LEVELS = np.linspace(0.05, 0.95, 19)


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    ng: int
    params: tuple

    @property
    def label(self):
        return f"{self.kind}_w{round(self.w * 1e9)}_l{round(self.l * 1e9)}_ng{self.ng}"


@dataclass(frozen=True)
class Pair:
    nmos: Size
    pmos: Size

    @property
    def label(self):
        return f"{self.nmos.label}+{self.pmos.label}"


@dataclass
class Law:
    """Hard-threshold n-th power law; currents in A, voltages in V, magnitudes for the pMOS.

    A negative VDS swaps drain and source, so the device conducts in reverse with the gate
    measured from the other terminal. The body effect of that swap is left out.
    """
    B: float
    n: float
    vth: float
    K: float
    m: float
    lam: float

    def overdrive(self, vgs, vds=0.0):
        return np.maximum(np.asarray(vgs) - self.vth, 0.0)

    def saturation_voltage(self, vgs, vds=0.0):
        return self.K * self.overdrive(vgs, vds) ** self.m

    def saturation_current(self, vgs, vds=0.0):
        return self.B * self.overdrive(vgs, vds) ** self.n

    def shape(self, ratio):
        ratio = np.clip(ratio, 0.0, 1.0)
        return ratio * (2.0 - ratio)

    def forward(self, vgs, vds):
        overdrive = self.overdrive(vgs, vds)
        vdsat = np.maximum(self.K * overdrive ** self.m, 1e-12)
        return self.B * overdrive ** self.n * self.shape(vds / vdsat) * (1.0 + self.lam * vds)

    def current(self, vgs, vds):
        vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
        reverse = vds < 0
        return np.where(reverse, -1.0, 1.0) * self.forward(np.where(reverse, vgs - vds, vgs), np.abs(vds))

    def as_dict(self):
        return {name: getattr(self, name) for name in PARAMETERS}


@dataclass
class SmoothLaw(Law):
    """n-th power law with a softplus threshold of width slope, a threshold lowered by dibl * VDS
    and a smooth knee between the linear and the saturation region (sharper for a larger knee)."""
    slope: float = 0.05
    dibl: float = 0.0
    knee: float = 2.0

    def overdrive(self, vgs, vds=0.0):
        return self.slope * np.logaddexp(0.0, (np.asarray(vgs) - self.vth + self.dibl * vds) / self.slope)

    def shape(self, ratio):
        doubled = 2.0 * np.maximum(ratio, 0.0)
        return doubled / (1.0 + doubled ** self.knee) ** (1.0 / self.knee)

    def as_dict(self):
        return {name: getattr(self, name) for name in SMOOTH_PARAMETERS}


def hard_current(vgs, vds, B, n, vth, K, m, lam):
    return Law(B, n, vth, K, m, lam).current(vgs, vds)


def regions(law, vgs, vds):
    vdsat = law.saturation_voltage(vgs)
    named = np.where(vgs <= law.vth, "cutoff", np.where(vds < vdsat, "linear", "saturation"))
    return np.where(vds < 0, "reverse", named)


# sizes, pairs and sweeps
def device_sizes(kit, cells=CELLS):
    sizes = {}
    for cell in cells:
        for device in kit.subckt(cell).devices:
            params = tuple((k, v) for k, v in device.params if k in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))
            sizes.setdefault(device.size, Size(device.kind, device.w, device.l, device.ng, params))
    return list(sizes.values())


def output_pairs(kit, cells=CELLS, stages=False):
    """Every nMOS and pMOS size pair whose devices meet at a cell output, or with stages, at any net
    that devices of both polarities drive (the outputs of internal stages too)."""
    sizes = {size.label: size for size in device_sizes(kit, cells)}
    pairs = {}
    for cell in cells:
        subckt = kit.subckt(cell)
        nets = subckt.outputs()
        if stages:
            driven = {net for d in subckt.devices for net in (d.drain, d.source)} - {"VDD", "VSS"}
            nets = sorted(net for net in driven
                          if {d.kind for d in subckt.driving(net)} == {"nmos", "pmos"})
        for output in nets:
            found = {"nmos": [], "pmos": []}
            for device in subckt.driving(output):
                label = Size(device.kind, device.w, device.l, device.ng, ()).label
                if sizes[label] not in found[device.kind]:
                    found[device.kind].append(sizes[label])
            for nmos in found["nmos"]:
                for pmos in found["pmos"]:
                    pairs.setdefault((nmos.label, pmos.label), Pair(nmos, pmos))
    return list(pairs.values())


def _axis(low, high, step):
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


def sweep_deck(kit, corner, sizes, table, pairs=(), curves="curves.dat"):
    lines, vectors, outputs = [], [], []
    index = {size.label: number for number, size in enumerate(sizes)}
    for number, size in enumerate(sizes):
        values = " ".join(f"{k}={v}" for k, v in size.params)
        if size.kind == "nmos":
            lines.append(f"vm{number} dn d{number} 0")
            lines.append(f"xm{number} d{number} gn 0 0 sg13_lv_nmos {values}")
        else:
            lines.append(f"vm{number} d{number} dp 0")
            lines.append(f"xm{number} d{number} gp 0 0 sg13_lv_pmos {values}")
        vectors.append(f"i(vm{number})")

    # each output pair as an inverter of its own on one shared input
    for number, pair in enumerate(pairs):
        for size in (pair.nmos, pair.pmos):
            values = " ".join(f"{k}={v}" for k, v in size.params)
            if size.kind == "nmos":
                lines.append(f"xn{number}_{index[size.label]} y{number} tin 0 0 sg13_lv_nmos {values}")
            else:
                lines.append(f"xp{number}_{index[size.label]} y{number} tin tvdd tvdd sg13_lv_pmos {values}")
        outputs.append(f"v(y{number})")
    if pairs:
        curve_lines = [f"dc vtin 0 {corner.vdd} {CURVE_STEP}", f"wrdata {curves} {' '.join(outputs)}"]
    else:
        curve_lines = []
    return spice.fill(spice.template("dc_sweep.sp"), section=corner.section, temp=corner.temp,
                      devices="\n".join(lines), vdd=corner.vdd, low=-OVERSHOOT,
                      high=round(corner.vdd + OVERSHOOT, 6), step=STEP, table=table,
                      vectors=" ".join(vectors), curves="\n".join(curve_lines))


def run_sweeps(kit, corner, sizes, pairs, run_dir):
    """One ngspice session sweeps every size and every pair's transfer curve."""
    table, curves = "sweep.dat", "curves.dat"
    deck = sweep_deck(kit, corner, sizes, table, pairs, curves)
    stdout = spice.run(kit, deck, run_dir, "dc_sweep.sp")
    points = int(spice.results(stdout, run_dir / "dc_sweep.sp", ["points"])[0][1])
    sweeps = read_sweeps(run_dir / table, sizes, corner.vdd, points)
    transfer = read_curves(run_dir / curves, pairs, corner.vdd) if pairs else {}
    return sweeps, transfer


def read_sweeps(path, sizes, vdd, points=None, overshoot=OVERSHOOT):
    try:
        data = spice.read_wrdata(path, len(sizes))
    except spice.SpiceError as error:
        raise FitError(str(error)) from None
    vgs = _axis(0.0, vdd, STEP)
    vds = _axis(-overshoot, vdd + overshoot, STEP)
    if data.shape[0] != vgs.size * vds.size or (points is not None and points != data.shape[0]):
        raise FitError(f"{path}: {data.shape[0]} rows, expected {vgs.size * vds.size} (truncated sweep)")
    if not np.allclose(data[:vds.size, 0], vds, atol=1e-9):
        raise FitError(f"{path}: the inner sweep does not run over VDS from {vds[0]:g} to {vds[-1]:g} V")
    sweeps = {}
    for index, size in enumerate(sizes):
        current = data[:, 2 * index + 1].reshape(vgs.size, vds.size)

        # orient so that the forward current is positive; the pMOS is swept in magnitudes
        sweeps[size.label] = (vgs, vds, current * (1.0 if current[-1, -1] >= 0 else -1.0))
    return sweeps


def read_curves(path, pairs, vdd):
    try:
        data = spice.read_wrdata(path, len(pairs))
    except spice.SpiceError as error:
        raise FitError(str(error)) from None
    vin = _axis(0.0, vdd, CURVE_STEP)
    if data.shape[0] != vin.size:
        raise FitError(f"{path}: {data.shape[0]} rows, expected {vin.size} (truncated transfer curve)")
    return {pair.label: (data[:, 0], data[:, 2 * number + 1]) for number, pair in enumerate(pairs)}


# transfer curves
def switching_threshold(vin, vout):
    """V_M, where the curve crosses V_OUT = V_IN, by linear interpolation between sweep points."""
    difference = np.asarray(vout) - np.asarray(vin)
    crossing = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if crossing.size != 1:
        raise FitError(f"transfer curve crosses V_OUT = V_IN {crossing.size} times, expected once")
    k = crossing[0]
    return float(vin[k] + (vin[k + 1] - vin[k]) * difference[k] / (difference[k] - difference[k + 1]))


def peak_gain(vin, vout):
    """Largest magnitude of the slope, from neighbouring sweep points."""
    slope = np.diff(vout) / np.diff(vin)
    return float(np.max(np.abs(slope)))


def inputs_at_levels(vin, vout, levels):
    """Input voltage at each output level of a falling curve."""
    order = np.argsort(vout)
    return np.interp(levels, np.asarray(vout)[order], np.asarray(vin)[order])


@dataclass(frozen=True)
class Curve:
    vm: float
    gain: float
    inputs: np.ndarray  # at CURVE_LEVELS * VDD


def measured_curve(vin, vout, vdd):
    return Curve(switching_threshold(vin, vout), peak_gain(vin, vout),
                 inputs_at_levels(vin, vout, CURVE_LEVELS * vdd))


def _net(nmos, pmos, vdd):
    def net(vin, vout):
        return pmos.current(vdd - vin, vdd - vout) - nmos.current(vin, vout)
    return net


def _bisect(function, low, high, iterations=48):
    """Root of an increasing-then-negative function per element, by bisection on arrays."""
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        up = function(middle) > 0
        low, high = np.where(up, middle, low), np.where(up, high, middle)
    return 0.5 * (low + high)


def model_outputs(nmos, pmos, vdd, vin):
    """DC output of the inverter of two laws at each input level."""
    net = _net(nmos, pmos, vdd)
    vin = np.asarray(vin, dtype=float)
    return _bisect(lambda vout: net(vin, vout), np.full(vin.shape, -OVERSHOOT), np.full(vin.shape, vdd + OVERSHOOT))


def model_curve(nmos, pmos, vdd):
    """V_M, peak gain and input levels of the inverter of two laws."""
    net = _net(nmos, pmos, vdd)
    try:
        vm = brentq(lambda v: net(v, v), 0.05 * vdd, 0.95 * vdd, xtol=1e-9)
    except ValueError:
        raise FitError("the two laws give no switching threshold inside the supply") from None
    levels = CURVE_LEVELS * vdd
    inputs = _bisect(lambda vin: net(vin, levels), np.zeros(levels.shape), np.full(levels.shape, vdd))

    # gain by the implicit slope of the net current on a fine span around V_M
    vin = vm + np.linspace(-0.01, 0.01, 41)
    vout = model_outputs(nmos, pmos, vdd, vin)
    h = 1e-5
    slope_in = (net(vin + h, vout) - net(vin - h, vout)) / (2 * h)
    slope_out = (net(vin, vout + h) - net(vin, vout - h)) / (2 * h)
    gain = float(np.max(np.abs(slope_in / slope_out)))
    return Curve(vm, gain, inputs)


def plot_curves(path, pair, vin, vout, forms, vdd, corner):
    """Measured and fitted transfer curves of one pair, whole and near V_M."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.5))
    vm = switching_threshold(vin, vout)
    for axis, (low, high) in zip(axes, ((0.0, vdd), (vm - 0.03, vm + 0.03))):
        window = (vin >= low) & (vin <= high)
        axis.plot(vin[window], vout[window], "k-", linewidth=2.5, label="ngspice")
        for form, (nmos, pmos) in forms.items():
            axis.plot(vin[window], model_outputs(nmos, pmos, vdd, vin[window]), "--", label=form)
        axis.set_xlabel("V_IN (V)")
        axis.set_ylabel("V_OUT (V)")
        axis.grid(True, alpha=0.3)
    axes[1].axvline(vm, color="grey", linewidth=0.8)
    axes[0].legend()
    figure.suptitle(f"{pair} at {corner}")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def curve_misses(model, measured):
    """V_M error in V and gain error as a fraction; a bound is missed when strictly exceeded."""
    vm_error = model.vm - measured.vm
    gain_error = (model.gain - measured.gain) / measured.gain
    return {"vm_error": vm_error, "gain_error": gain_error,
            "vm_ok": abs(vm_error) <= VM_BOUND, "gain_ok": abs(gain_error) <= GAIN_BOUND}


# fitting
def _forward_window(vgs, vds, vdd):
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    return grid_vgs, grid_vds, (grid_vds >= 0) & (grid_vds <= vdd + 1e-9)


def fit_hard(vgs, vds, current, vdd):
    """The law as the reference names it, fitted over the forward quadrant up to VDD."""
    grid_vgs, grid_vds, window = _forward_window(vgs, vds, vdd)
    full = np.max(np.abs(current)) if np.size(current) else 0.0
    if not np.isfinite(full) or full <= 0:
        raise FitError("sweep has no current")
    guess = _guess(vgs, vds, current, vdd)
    params = lmfit.Parameters()
    params.add("B", value=guess["B"], min=1e-9)
    params.add("n", value=guess["n"], min=0.5, max=3.0)
    params.add("vth", value=guess["vth"], min=0.0, max=0.8 * vdd)
    params.add("K", value=0.5, min=0.01, max=5.0)
    params.add("m", value=0.6, min=0.1, max=2.0)
    params.add("lam", value=0.2, min=0.0, max=3.0)

    def residual(p):
        v = p.valuesdict()
        return ((hard_current(grid_vgs[window], grid_vds[window], **v) - current[window]) / full)

    result = lmfit.minimize(residual, params, method="least_squares")
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    values = result.params.valuesdict()
    return Law(**{name: float(values[name]) for name in PARAMETERS})


def local_window(vgs, vds, vth, vdd):
    """Sweep points near the switching threshold, where slow inputs and small loads are decided."""
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    return ((grid_vgs >= vth - 0.1) & (grid_vgs <= vdd / 2 + 0.2)
            & (grid_vds >= 0.2 * vdd) & (grid_vds <= 0.8 * vdd))


class _Target:
    """Residuals of one device against its sweep: full range, and the local current, conductance and
    transconductance."""

    def __init__(self, vgs, vds, current, vdd, vth):
        self.grid_vgs, self.grid_vds = np.meshgrid(vgs, vds, indexing="ij")
        self.vds = vds
        self.current = current
        self.full = float(np.max(np.abs(current)))
        self.vgs = vgs
        self.conductance = np.gradient(current, vds, axis=1)
        self.transconductance = np.gradient(current, vgs, axis=0)
        self.local = local_window(vgs, vds, vth, vdd)
        if not self.local.any():
            raise FitError("no sweep point in the local window")

    def __call__(self, law):
        model = law.current(self.grid_vgs, self.grid_vds)
        slope = np.gradient(model, self.vds, axis=1)
        gain = np.gradient(model, self.vgs, axis=0)
        full = self.full
        return np.concatenate([
            ((model - self.current) / full).ravel(),
            LOCAL_WEIGHT * ((model - self.current) / np.maximum(np.abs(self.current), 1e-3 * full))[self.local],
            LOCAL_WEIGHT * ((slope - self.conductance)
                            / np.maximum(np.abs(self.conductance), 1e-4 * full))[self.local],
            LOCAL_WEIGHT * ((gain - self.transconductance)
                            / np.maximum(np.abs(self.transconductance), 1e-3 * full))[self.local]])


SMOOTH_BOUNDS = {"B": (1e-9, 1.0), "n": (0.5, 3.0), "vth": (0.0, None), "K": (0.01, 5.0), "m": (0.1, 2.0),
                 "lam": (0.0, 3.0), "slope": (0.01, 0.2), "dibl": (0.0, 0.3), "knee": (0.5, 20.0)}


def _smooth_parameters(params, prefix, start, vdd):
    for name in SMOOTH_PARAMETERS:
        low, high = SMOOTH_BOUNDS[name]
        high = 0.8 * vdd if high is None else high
        value = min(max(getattr(start, name), low * 1.001 if low else low), high * 0.999)
        params.add(prefix + name, value=value, min=low, max=high)


def _law(values, prefix):
    return SmoothLaw(**{name: float(values[prefix + name]) for name in SMOOTH_PARAMETERS})


def fit_smooth(vgs, vds, current, vdd, start):
    """Smooth law with DIBL and knee, held to the full current and to the local current and conductance."""
    target = _Target(vgs, vds, current, vdd, start.vth)
    params = lmfit.Parameters()
    first = start if isinstance(start, SmoothLaw) else SmoothLaw(
        start.B, min(max(start.n, 0.6), 2.9), start.vth, start.K, start.m, min(start.lam, 2.9), 0.04, 0.05, 2.0)
    _smooth_parameters(params, "", first, vdd)
    result = lmfit.minimize(lambda p: target(_law(p.valuesdict(), "")), params, method="least_squares")
    if not result.success:
        raise FitError(f"smooth fit did not converge: {result.message}")
    return _law(result.params.valuesdict(), "")


def fit_pair(sweeps, pair, measured, vdd, start, regions=()):
    """Both laws of an output pair at once, also held to the pair's transfer curve and to the DC current
    of the stages it forms along their switching trajectories (regions)."""
    targets = {}
    for kind, size in (("nmos", pair.nmos), ("pmos", pair.pmos)):
        vgs, vds, current = sweeps[size.label]
        targets[kind] = _Target(vgs, vds, current, vdd, start[kind].vth)
    params = lmfit.Parameters()
    for kind in ("nmos", "pmos"):
        _smooth_parameters(params, kind + "_", start[kind], vdd)
    levels = CURVE_LEVELS * vdd

    def residual(p):
        values = p.valuesdict()
        nmos, pmos = _law(values, "nmos_"), _law(values, "pmos_")
        try:
            model = model_curve(nmos, pmos, vdd)
        except FitError:
            model = Curve(0.0, 0.0, np.zeros(levels.shape))
        net = _net(nmos, pmos, vdd)
        return np.concatenate([
            targets["nmos"](nmos), targets["pmos"](pmos),
            [(model.vm - measured.vm) / VM_TOLERANCE,
             (model.gain - measured.gain) / (GAIN_TOLERANCE * measured.gain)],
            (model.inputs - measured.inputs) / CURVE_TOLERANCE,
            *(np.sqrt(region.weight) * region.errors(net) / TRAJECTORY_TOLERANCE for region in regions)])

    result = lmfit.minimize(residual, params, method="least_squares")
    if not result.success:
        raise FitError(f"{pair.label}: joint fit did not converge: {result.message}")
    values = result.params.valuesdict()
    return _law(values, "nmos_"), _law(values, "pmos_")


def _guess(vgs, vds, current, vdd):
    column = int(np.argmin(np.abs(vds - vdd)))
    saturated = current[:, column]
    on = saturated > 0.01 * saturated.max()
    vth = float(vgs[np.argmax(on)]) if on.any() else 0.3 * vdd
    top = saturated[-1]
    n = 1.3
    return {"B": top / max(vdd - vth, 0.1) ** n, "n": n, "vth": vth}


def residual_report(law, vgs, vds, current):
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    full = np.max(np.abs(current))
    error = (law.current(grid_vgs, grid_vds) - current) / full * 100
    where = regions(law, grid_vgs, grid_vds)
    report = {}
    for region in REGIONS:
        part = error[where == region]
        if part.size == 0:
            raise FitError(f"no sweep point in region {region}")
        report[region] = (float(np.sqrt(np.mean(part ** 2))), float(np.max(np.abs(part))), int(part.size))
    return report


# stage
def _fit_device(vgs, vds, current, vdd):
    hard = fit_hard(vgs, vds, current, vdd)
    return hard, fit_smooth(vgs, vds, current, vdd, hard)


def pair_regions(kit, corner, cells, build):
    """The switching regions of every plain stage of the cells, by pair label; a missing or garbled
    current or capacitance plane fails the fit naming the cell and stage state."""
    from plumbdelay import trajectory
    try:
        return trajectory.pair_regions(kit, corner, cells, build)
    except trajectory.TrajectoryError as error:
        raise FitError(f"switching regions at {corner.name}: {error}") from None


def trajectory_errors(regions, nmos, pmos, vdd):
    """Time-weighted RMS and worst error (%) over the regions of one pair, each region weighing the same."""
    if not regions:
        return {"trajectory_states": 0, "trajectory_rms_pct": "", "trajectory_worst_pct": ""}
    net = _net(nmos, pmos, vdd)
    rms = np.sqrt(np.mean([region.weighted_rms(net) ** 2 for region in regions]))
    return {"trajectory_states": len(regions), "trajectory_rms_pct": round(100 * float(rms), 4),
            "trajectory_worst_pct": round(100 * max(region.worst(net) for region in regions), 4)}


def _timed(function, *args):
    """A function's result and the CPU seconds it took in the process that ran it."""
    started = time.process_time()
    result = function(*args)
    return result, time.process_time() - started


def fit_corner(kit, corner_name, cells=CELLS, build=BUILD, workers=None):
    corner = kit.corner(corner_name)
    sizes = device_sizes(kit, cells)
    pairs = output_pairs(kit, cells, stages=True)
    run_dir = Path(build) / "run" / "fit" / corner.name

    # the switching regions come first, so a missing plane fails before ngspice runs
    started = time.process_time()
    regions = pair_regions(kit, corner, cells, build)
    region_seconds = time.process_time() - started
    print(f"fit {corner.name}: switching regions of {sum(len(found) for found in regions.values())} stage states "
          f"in {region_seconds:.1f} CPU s", flush=True)
    started, ngspice = time.time(), spice.child_seconds()
    sweeps, transfer = run_sweeps(kit, corner, sizes, pairs, run_dir)
    seconds, ngspice = time.time() - started, spice.child_seconds() - ngspice
    vdd = corner.vdd

    # each device alone, then each output pair together, spread over worker processes
    measured = {pair.label: measured_curve(*transfer[pair.label], vdd) for pair in pairs}
    cpu = {"devices": 0.0, "pairs": 0.0}
    with spice.pool(workers) as executor:
        jobs = {size.label: executor.submit(_timed, _fit_device, *sweeps[size.label], vdd) for size in sizes}
        fitted = {}
        for label, job in jobs.items():
            fitted[label], spent = job.result()
            cpu["devices"] += spent
        hard = {label: laws[0] for label, laws in fitted.items()}
        alone = {label: laws[1] for label, laws in fitted.items()}
        jobs = {pair.label: executor.submit(
            _timed, fit_pair, {size.label: sweeps[size.label] for size in (pair.nmos, pair.pmos)}, pair,
            measured[pair.label], vdd, {"nmos": alone[pair.nmos.label], "pmos": alone[pair.pmos.label]},
            regions.get(pair.label, ()))
            for pair in pairs}
        together = {}
        for label, job in jobs.items():
            together[label], spent = job.result()
            cpu["pairs"] += spent
    print(f"fit {corner.name}: {len(sizes)} devices and {len(pairs)} pairs fitted in "
          f"{time.time() - started - seconds:.1f} s wall; {cpu['devices'] / 60:.2f} core-minutes for the devices, "
          f"{cpu['pairs'] / 60:.2f} for the pairs and {region_seconds / 60:.2f} for their switching regions, "
          f"{ngspice / 60:.2f} of ngspice", flush=True)

    laws = [(size.label, "hard", "", hard[size.label]) for size in sizes]
    laws += [(size.label, "smooth", "", alone[size.label]) for size in sizes]
    curves = []
    for pair in pairs:
        nmos, pmos = together[pair.label]
        laws += [(pair.nmos.label, "smooth", pair.label, nmos), (pair.pmos.label, "smooth", pair.label, pmos)]
        for form, (n_law, p_law) in (("hard", (hard[pair.nmos.label], hard[pair.pmos.label])),
                                     ("smooth", (alone[pair.nmos.label], alone[pair.pmos.label])),
                                     ("smooth pair", (nmos, pmos))):
            model = model_curve(n_law, p_law, vdd)
            misses = curve_misses(model, measured[pair.label])
            curves.append({"corner": corner.name, "pair": pair.label, "form": form,
                           "vm_spice_v": measured[pair.label].vm, "vm_model_v": model.vm,
                           "vm_error_mv": misses["vm_error"] * 1e3, "vm_ok": misses["vm_ok"],
                           "gain_spice": measured[pair.label].gain, "gain_model": model.gain,
                           "gain_error_pct": misses["gain_error"] * 100, "gain_ok": misses["gain_ok"],
                           "curve_worst_mv": float(np.max(np.abs(model.inputs - measured[pair.label].inputs))) * 1e3,
                           **trajectory_errors(regions.get(pair.label, ()), n_law, p_law, vdd)})
            along = curves[-1]
            switching = (f", switching current RMS {along['trajectory_rms_pct']:.2f} % worst "
                         f"{along['trajectory_worst_pct']:.2f} % over {along['trajectory_states']} stage states"
                         if along["trajectory_states"] else "")
            print(f"fit {corner.name} {pair.label} {form}: V_M {model.vm:.5f} V against "
                  f"{measured[pair.label].vm:.5f} V ({misses['vm_error'] * 1e3:+.3f} mV), peak gain {model.gain:.2f} "
                  f"against {measured[pair.label].gain:.2f} ({misses['gain_error'] * 100:+.2f} %){switching}",
                  flush=True)
        plot = Path(build) / "report" / f"transfer_{corner.name}_{pair.label}.png"
        plot_curves(plot, pair.label, *transfer[pair.label], {
            "hard": (hard[pair.nmos.label], hard[pair.pmos.label]),
            "smooth": (alone[pair.nmos.label], alone[pair.pmos.label]), "smooth pair": (nmos, pmos)}, vdd, corner.name)

    # residuals per region
    rows = []
    for label, form, pair, law in laws:
        size = next(s for s in sizes if s.label == label)
        vgs, vds, current = sweeps[label]
        report = residual_report(law, vgs, vds, current)
        row = {"corner": corner.name, "device": label, "form": form, "pair": pair, "kind": size.kind,
               "w_um": size.w * 1e6,
               "l_um": size.l * 1e6, "ng": size.ng}
        row.update({name: getattr(law, name, 0.0) for name in SMOOTH_PARAMETERS})
        row["i_full_ua"] = float(np.max(np.abs(current)) * 1e6)
        for region, (rms, worst, count) in report.items():
            row[f"{region}_rms_pct"] = rms
            row[f"{region}_worst_pct"] = worst
            row[f"{region}_points"] = count
        rows.append(row)
        print(f"fit {corner.name} {label} {form}{' in ' + pair if pair else ''}: "
              + ", ".join(f"{k}={row[k]:.4g}" for k in law.as_dict())
              + " | " + ", ".join(f"{r} rms {report[r][0]:.2f} % worst {report[r][1]:.2f} %" for r in REGIONS),
              flush=True)
    out = Path(build) / "fit" / corner.name / "devices.csv"
    write_rows(out, rows)
    if curves:
        write_rows(out.with_name("pairs.csv"), curves)
        unlisted, stale = unlisted_misses(curves, PENDING.read_text() if PENDING.exists() else "")
        if unlisted:
            raise FitError(f"{', '.join(unlisted)}: the transfer curve misses V_M within {VM_BOUND * 1e3:g} mV or "
                           f"the gain within {GAIN_BOUND:.0%} and stands in no project:fit row of {PENDING}")
        if stale:
            raise FitError(f"{', '.join(stale)}: listed in {PENDING} but the transfer curve meets both bounds; "
                           f"remove the row")
    print(f"fit {corner.name}: {len(sizes)} devices, {len(pairs)} output pairs, ngspice {seconds:.1f} s, "
          f"wrote {out}", flush=True)
    return rows


def unlisted_misses(curves, pending_text):
    """Pairs whose transfer curve misses its V_M or gain bound and stand in no pending row, and rows
    that list a pair that does not miss; both must be empty.

    A row reads project:fit:PAIR/CORNER followed by its reason.
    """
    listed = {line.split()[0].removeprefix("project:fit:") for line in pending_text.splitlines()
              if line.startswith("project:fit:")}
    corners = {row["corner"] for row in curves}
    misses = {f"{row['pair']}/{row['corner']}" for row in curves
              if row["form"] == "smooth pair" and not (row["vm_ok"] and row["gain_ok"])}
    stale = {key for key in listed if key.split("/")[-1] in corners} - misses
    return sorted(misses - listed), sorted(stale)


def write_rows(path, rows, columns=None):
    """A CSV file of dict rows, with the given columns or the first row's keys."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(columns or rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def load_laws(corner, build=BUILD, form="hard", pair=""):
    """Fitted laws of one form by device label; a missing or garbled file raises an error naming it.

    Smooth laws fitted with an output pair are asked for by the pair's label.
    """
    path = Path(build) / "fit" / corner / "devices.csv"
    if not path.exists():
        raise FitError(f"fit file {path} not found; run python -m plumbdelay fit --corner {corner}")
    laws = {}
    try:
        with path.open() as handle:
            for number, row in enumerate(csv.DictReader(handle), 2):
                if row.get("form", "hard") != form or (row.get("pair") or "") != pair:
                    continue
                names = SMOOTH_PARAMETERS if form == "smooth" else PARAMETERS
                try:
                    values = {name: float(row[name]) for name in names}
                except (KeyError, TypeError, ValueError) as error:
                    raise FitError(f"{path}:{number}: garbled fit row ({error})") from None
                if not all(np.isfinite(list(values.values()))):
                    raise FitError(f"{path}:{number}: a fit parameter is not finite")
                laws[row["device"]] = SmoothLaw(**values) if form == "smooth" else Law(**values)
    except UnicodeDecodeError:
        raise FitError(f"{path}: not a text file") from None
    if not laws:
        where = f" fitted with pair {pair}" if pair else ""
        raise FitError(f"fit file {path} holds no device of the {form} form{where}")
    return laws


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay fit")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append", help="cell; may repeat (default: every cell of the library)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            fit_corner(kit, corner, tuple(args.cell or kit.library_cells()), Path(args.build), args.jobs)
    except (FitError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0
