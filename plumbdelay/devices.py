# Device fit
import argparse
import csv
import time
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np

from plumbdelay import spice
from plumbdelay.kit import ROOT, Kit

BUILD = ROOT / "build"
STEP = 0.01
CELLS = ("sg13g2_inv_2",)
PARAMETERS = ("B", "n", "vth", "K", "m", "lam")
SMOOTH_PARAMETERS = PARAMETERS + ("slope", "dibl")
REGIONS = ("cutoff", "linear", "saturation")
FORMS = ("hard", "smooth")

# Weight of the local targets near the switching threshold against the full-range current
LOCAL_WEIGHT = 0.3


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


@dataclass
class Law:
    """Hard-threshold n-th power law; currents in A, voltages in V, magnitudes for the pMOS."""
    B: float
    n: float
    vth: float
    K: float
    m: float
    lam: float

    def saturation_voltage(self, vgs):
        return self.K * np.maximum(vgs - self.vth, 0.0) ** self.m

    def saturation_current(self, vgs):
        return self.B * np.maximum(vgs - self.vth, 0.0) ** self.n

    def current(self, vgs, vds):
        return hard_current(vgs, vds, self.B, self.n, self.vth, self.K, self.m, self.lam)

    def as_dict(self):
        return {name: getattr(self, name) for name in PARAMETERS}


@dataclass
class SmoothLaw(Law):
    """n-th power law with a softplus threshold of width slope and a threshold lowered by dibl * VDS."""
    slope: float = 0.05
    dibl: float = 0.0

    def overdrive(self, vgs, vds=0.0):
        return self.slope * np.logaddexp(0.0, (vgs - self.vth + self.dibl * vds) / self.slope)

    def saturation_voltage(self, vgs, vds=0.0):
        return self.K * self.overdrive(vgs, vds) ** self.m

    def saturation_current(self, vgs, vds=0.0):
        return self.B * self.overdrive(vgs, vds) ** self.n

    def current(self, vgs, vds):
        overdrive = self.overdrive(vgs, vds)
        idsat = self.B * overdrive ** self.n
        vdsat = np.maximum(self.K * overdrive ** self.m, 1e-12)
        ratio = np.clip(vds / vdsat, 0.0, 1.0)
        return idsat * ratio * (2.0 - ratio) * (1.0 + self.lam * vds)

    def as_dict(self):
        return {name: getattr(self, name) for name in SMOOTH_PARAMETERS}


def hard_current(vgs, vds, B, n, vth, K, m, lam):
    overdrive = np.maximum(vgs - vth, 0.0)
    idsat = B * overdrive ** n
    vdsat = np.maximum(K * overdrive ** m, 1e-12)
    ratio = np.clip(vds / vdsat, 0.0, 1.0)
    return idsat * ratio * (2.0 - ratio) * (1.0 + lam * vds)


def regions(law, vgs, vds):
    vdsat = law.saturation_voltage(vgs)
    return np.where(vgs <= law.vth, "cutoff", np.where(vds < vdsat, "linear", "saturation"))


# sizes and sweeps
def device_sizes(kit, cells=CELLS):
    sizes = {}
    for cell in cells:
        for device in kit.subckt(cell).devices:
            params = tuple((k, v) for k, v in device.params if k in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))
            sizes.setdefault(device.size, Size(device.kind, device.w, device.l, device.ng, params))
    return list(sizes.values())


def sweep_deck(kit, corner, sizes, table):
    lines, vectors = [], []
    for index, size in enumerate(sizes):
        values = " ".join(f"{k}={v}" for k, v in size.params)
        if size.kind == "nmos":
            lines.append(f"vm{index} dn d{index} 0")
            lines.append(f"xm{index} d{index} gn 0 0 sg13_lv_nmos {values}")
        else:
            lines.append(f"vm{index} d{index} dp 0")
            lines.append(f"xm{index} d{index} gp 0 0 sg13_lv_pmos {values}")
        vectors.append(f"i(vm{index})")
    return spice.fill(spice.template("dc_sweep.sp"), section=corner.section, temp=corner.temp,
                      devices="\n".join(lines), vdd=corner.vdd, step=STEP, table=table,
                      vectors=" ".join(vectors))


def run_sweeps(kit, corner, sizes, run_dir):
    """One ngspice session sweeps every size; returns {label: (vgs, vds, current)}."""
    table = "sweep.dat"
    deck = sweep_deck(kit, corner, sizes, table)
    stdout = spice.run(kit, deck, run_dir, "dc_sweep.sp")
    points = int(spice.results(stdout, run_dir / "dc_sweep.sp", ["points"])[0][1])
    return read_sweeps(run_dir / table, sizes, corner.vdd, points)


def read_sweeps(path, sizes, vdd, points=None):
    data = spice.read_wrdata(path, len(sizes))
    count = int(round(vdd / STEP)) + 1
    if data.shape[0] != count * count or (points is not None and points != data.shape[0]):
        raise FitError(f"{path}: {data.shape[0]} rows, expected {count * count} (truncated sweep)")
    vds = data[:count, 0]
    vgs = np.linspace(0.0, vdd, count)
    sweeps = {}
    for index, size in enumerate(sizes):
        current = data[:, 2 * index + 1].reshape(count, count)
        sweeps[size.label] = (vgs, vds, np.abs(current))
    return sweeps


# fitting
def fit_hard(vgs, vds, current, vdd):
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    full = current.max()
    if not np.isfinite(full) or full <= 0:
        raise FitError("sweep has no current")
    guess = _guess(vgs, current, vdd)
    params = lmfit.Parameters()
    params.add("B", value=guess["B"], min=1e-9)
    params.add("n", value=guess["n"], min=0.5, max=3.0)
    params.add("vth", value=guess["vth"], min=0.0, max=0.8 * vdd)
    params.add("K", value=0.5, min=0.01, max=5.0)
    params.add("m", value=0.6, min=0.1, max=2.0)
    params.add("lam", value=0.2, min=0.0, max=3.0)

    def residual(p):
        v = p.valuesdict()
        return ((hard_current(grid_vgs, grid_vds, **v) - current) / full).ravel()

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


def fit_smooth(vgs, vds, current, vdd, start):
    """Smooth-threshold law with DIBL, held to the full current and to the local current and conductance."""
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    full = current.max()
    conductance = np.gradient(current, vds, axis=1)
    local = local_window(vgs, vds, start.vth, vdd)
    if not local.any():
        raise FitError("no sweep point in the local window")
    params = lmfit.Parameters()
    params.add("B", value=start.B, min=1e-9)
    params.add("n", value=min(max(start.n, 0.6), 2.9), min=0.5, max=3.0)
    params.add("vth", value=start.vth, min=0.0, max=0.8 * vdd)
    params.add("K", value=min(max(start.K, 0.02), 4.9), min=0.01, max=5.0)
    params.add("m", value=min(max(start.m, 0.11), 1.9), min=0.1, max=2.0)
    params.add("lam", value=min(start.lam, 2.9), min=0.0, max=3.0)
    params.add("slope", value=0.04, min=0.01, max=0.2)
    params.add("dibl", value=0.05, min=0.0, max=0.3)

    def residual(p):
        law = SmoothLaw(**p.valuesdict())
        model = law.current(grid_vgs, grid_vds)
        slope = np.gradient(model, vds, axis=1)
        return np.concatenate([
            ((model - current) / full).ravel(),
            LOCAL_WEIGHT * ((model - current) / np.maximum(current, 1e-3 * full))[local],
            LOCAL_WEIGHT * ((slope - conductance) / np.maximum(conductance, 1e-4 * full))[local]])

    result = lmfit.minimize(residual, params, method="least_squares")
    if not result.success:
        raise FitError(f"smooth fit did not converge: {result.message}")
    return SmoothLaw(**{k: float(v) for k, v in result.params.valuesdict().items()})


def _guess(vgs, current, vdd):
    saturated = current[:, -1]
    on = saturated > 0.01 * saturated.max()
    vth = float(vgs[np.argmax(on)]) if on.any() else 0.3 * vdd
    top = saturated[-1]
    n = 1.3
    return {"B": top / max(vdd - vth, 0.1) ** n, "n": n, "vth": vth}


def residual_report(law, vgs, vds, current):
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    full = current.max()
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
def fit_corner(kit, corner_name, cells=CELLS, build=BUILD):
    corner = kit.corner(corner_name)
    sizes = device_sizes(kit, cells)
    run_dir = build / "run" / "fit" / corner.name
    started = time.time()
    sweeps = run_sweeps(kit, corner, sizes, run_dir)
    seconds = time.time() - started
    rows = []
    for size in sizes:
        vgs, vds, current = sweeps[size.label]
        hard = fit_hard(vgs, vds, current, corner.vdd)
        smooth = fit_smooth(vgs, vds, current, corner.vdd, hard)
        for form, law in (("hard", hard), ("smooth", smooth)):
            report = residual_report(law, vgs, vds, current)
            row = {"device": size.label, "form": form, "kind": size.kind, "w_um": size.w * 1e6,
                   "l_um": size.l * 1e6, "ng": size.ng}
            row.update({name: getattr(law, name, 0.0) for name in SMOOTH_PARAMETERS})
            row["i_full_ua"] = float(current.max() * 1e6)
            for region, (rms, worst, count) in report.items():
                row[f"{region}_rms_pct"] = rms
                row[f"{region}_worst_pct"] = worst
                row[f"{region}_points"] = count
            rows.append(row)
            print(f"fit {corner.name} {size.label} {form}: "
                  + ", ".join(f"{k}={row[k]:.4g}" for k in SMOOTH_PARAMETERS[:len(law.as_dict())])
                  + " | " + ", ".join(f"{r} rms {report[r][0]:.2f} % worst {report[r][1]:.2f} %" for r in REGIONS),
                  flush=True)
    out = build / "fit" / corner.name / "devices.csv"
    write_devices(out, rows)
    np.savez_compressed(build / "fit" / corner.name / "sweeps.npz",
                        **{f"{label}__{part}": array for label, arrays in sweeps.items()
                           for part, array in zip(("vgs", "vds", "current"), arrays)})
    print(f"fit {corner.name}: {len(sizes)} devices, ngspice {seconds:.1f} s, wrote {out}", flush=True)
    return rows


def write_devices(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def load_laws(corner, build=BUILD, form="hard"):
    """Fitted laws of one form by device label; a missing or garbled file raises an error naming it."""
    path = Path(build) / "fit" / corner / "devices.csv"
    if not path.exists():
        raise FitError(f"fit file {path} not found; run python -m plumbdelay fit --corner {corner}")
    laws = {}
    with path.open() as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            if row.get("form", "hard") != form:
                continue
            try:
                if form == "smooth":
                    laws[row["device"]] = SmoothLaw(**{name: float(row[name]) for name in SMOOTH_PARAMETERS})
                else:
                    laws[row["device"]] = Law(**{name: float(row[name]) for name in PARAMETERS})
            except (KeyError, TypeError, ValueError) as error:
                raise FitError(f"{path}:{number}: garbled fit row ({error})") from None
    if not laws:
        raise FitError(f"fit file {path} holds no device of the {form} form")
    return laws


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay fit")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    args = parser.parse_args(argv)
    kit = Kit()
    for corner in args.corner or ["tt"]:
        fit_corner(kit, corner, tuple(args.cell or CELLS))
    return 0
