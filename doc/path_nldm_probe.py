"""Gate-loaded timed paths under exact NLDM, for each pin-capacitance definition (a probe, not CI).

Run after make, from the project's root: .venv/bin/python doc/path_nldm_probe.py [--shape ramp|driver]

For every path of the gate-loaded designs of sta/paths.toml (loaded and fanout) at tt, ss and ff,
both slews and both input edges, it compares two ngspice figures:

- the path: the whole netlist of the paths stage (the start's fan-out cone, 3 fF on every net, the
  ports' loads), the start input a straight ramp or the driver waveform below, delay 50 % to 50 %;
- exact NLDM: each stage of the path alone in ngspice, its input the same shape at the slew that the
  stage before gave, its load a linear capacitor of the wire, the port load and the receivers' pin
  capacitance for the net's edge; the stage delays summed. This is what STA reads from tables with
  no interpolation error, so the difference is the table model's own, for that pin capacitance.

Pin capacitance definitions, each the median over the slews 0.03, 0.1, 0.3 and 1 ns and the loads
5, 20 and 80 fF of one pin in the path's state, with the same input shape:
  library  the spice library's rise_capacitance and fall_capacitance as built;
  q50      the input's charge from the start of its edge until it crosses 50 %, over VDD/2;
  q80      the charge until it crosses 80 %, over 0.8 VDD;
  full     the charge over the whole edge and the settling after it, over VDD.

The driver waveform (--shape driver) is a fixed shape in units of its own 20 to 80 % time, with 50 %
at 0, rounded from the recorded edges of the nets between the stages of the loaded design's y5 path
at tt, ss and ff.
It prints the range of errors of the two-stage paths (y1, y2, y3, y4, y7) and of the many-stage
paths (y5, y6 and fanout's y) per corner and definition. Nothing here is judged.
"""
import argparse
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plumbdelay import characterise, paths, spice  # noqa: E402
from plumbdelay.kit import Kit  # noqa: E402

BUILD = ROOT / "build"
SCRATCH = Path(tempfile.gettempdir()) / "path_nldm_probe"  # a folder per shape below
WIRE = 0.003  # pF, as sta/paths.toml
LEAD = 100e-12
RAMP = [(-5 / 6, 0.0), (5 / 6, 1.0)]
# the spice library's driver waveform, its times from the 50 % point (these same points, written out
# here, made the figures of doc/method.rst at 9b3de5b)
DRIVER = [(round(t - 1.0, 6), v) for t, v in characterise.DRIVER.points]
SHAPES = {"ramp": RAMP, "driver": DRIVER}
INV = ("sg13g2_inv_2", "A")
FO3 = [INV] * 3


def two(cell, pin, side, out):
    return [("sg13g2_inv_2", "A", {}, "Y", [(cell, pin)], 0.0), (cell, pin, side, out, FO3, 0.0)]


# stages: (cell, pin, side levels, output, receivers, port load in pF), as synth/loaded.v and fanout.v
PATHS = {
    ("loaded", "i1", "y1"): two("sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 1}, "Y"),
    ("loaded", "i2", "y2"): two("sg13g2_nand3_1", "A", {"B": 1, "C": 1}, "Y"),
    ("loaded", "i3", "y3"): two("sg13g2_inv_2", "A", {}, "Y"),
    ("loaded", "i4", "y4"): two("sg13g2_nor2_2", "A", {"B": 0}, "Y"),
    ("loaded", "i7", "y7"): two("sg13g2_mux2_1", "S", {"A0": 0, "A1": 1}, "X"),
    ("loaded", "i5", "y5"): [
        ("sg13g2_buf_8", "A", {}, "X", FO3 + [("sg13g2_mux2_1", "A0")], 0.0),
        ("sg13g2_mux2_1", "A0", {"A1": 1, "S": 0}, "X", FO3 + [("sg13g2_a21oi_1", "B1")], 0.0),
        ("sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 1}, "Y", FO3 + [("sg13g2_nand3_1", "C")], 0.0),
        ("sg13g2_nand3_1", "C", {"A": 1, "B": 1}, "Y", FO3 + [("sg13g2_nor2_2", "A")], 0.0),
        ("sg13g2_nor2_2", "A", {"B": 0}, "Y", FO3 + [INV], 0.0),
        ("sg13g2_inv_2", "A", {}, "Y", [], 0.01)],
    ("loaded", "i6", "y6"): [("sg13g2_inv_2", "A", {}, "Y", FO3 + [INV], 0.0)] * 4 + [
        ("sg13g2_inv_2", "A", {}, "Y", FO3 + [("sg13g2_buf_8", "A")], 0.0),
        ("sg13g2_buf_8", "A", {}, "X", [], 0.3)],
    ("fanout", "a", "y"): [("sg13g2_inv_2", "A", {}, "Y", FO3 + [INV], 0.0)] * 5 + [
        ("sg13g2_inv_2", "A", {}, "Y", FO3 + [INV], 0.0)],
}
PINS = sorted({(cell, pin, tuple(sorted(side.items())), out) for stages in PATHS.values()
               for cell, pin, side, out, _, _ in stages}
              | {("sg13g2_inv_2", "A", (), "Y"), ("sg13g2_buf_8", "A", (), "X")})
TWO_STAGE = {"y1", "y2", "y3", "y4", "y7"}

kit = Kit()


def wave(shape, slew_ns, vdd, rising):
    start = shape[0][0]
    points = [(LEAD + (t - start) * slew_ns * 1e-9, (v if rising else 1 - v) * vdd) for t, v in shape]
    return [(0.0, points[0][1])] + points


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def instance(cell, nets):
    return " ".join({"VDD": "vdd", "VSS": "0"}.get(p, nets.get(p, p)) for p in kit.subckt(cell).ports)


def header_lines(corner):
    c = kit.corner(corner)
    return [f"* {corner}", f".lib cornerMOSlv.lib {c.section}", ".include sg13g2_stdcell.spice", f".temp {c.temp}",
            f"Vdd vdd 0 {c.vdd}"], c.vdd


def run(lines, folder, name, tran, vectors):
    spice.run(kit, "\n".join(lines + [".control", "set num_threads = 1", tran, f"wrdata {name}.txt {vectors}", "quit",
                                      ".endc", ".end"]), folder, f"{name}.sp")
    return np.loadtxt(Path(folder) / f"{name}.txt")


def cross(t, v, level):
    rising = v[-1] > v[0]
    i = int(np.argmax(v >= level) if rising else np.argmax(v <= level))
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def stage(corner, cell, pin, side, out, shape, slew, rising, load, folder):
    """Delay (ns), 20-80 slew (ns) and output edge of one stage into a linear load (pF)."""
    lines, vdd = header_lines(corner)
    source = wave(shape, slew, vdd, rising)
    nets = {pin: "in", out: "out", **{k: ("vdd" if v else "0") for k, v in side.items()}}
    lines += [f"X0 {instance(cell, nets)} {cell}", f"Cl out 0 {load}p", f"Vin in 0 {pwl(source)}"]
    d = run(lines, folder, "stage", f"tran 0.5p {source[-1][0] + 3e-9} 0 0.5p", "v(in) v(out)")
    t, vi, vo = d[:, 0], d[:, 1] / vdd, d[:, 3] / vdd
    delay = cross(t, vo, 0.5) - cross(t, vi, 0.5)
    return delay * 1e9, abs(cross(t, vo, 0.8) - cross(t, vo, 0.2)) * 1e9, vo[-1] > vo[0]


def pin_charges(job):
    corner, (cell, pin, side, out), shape, slew, rising, load, folder = job
    lines, vdd = header_lines(corner)
    source = wave(SHAPES[shape], slew, vdd, rising)
    nets = {pin: "in", out: "out", **{k: ("vdd" if v else "0") for k, v in side}}
    lines += [f"X0 {instance(cell, nets)} {cell}", f"Cl out 0 {load}p", f"Vin in 0 {pwl(source)}"]
    d = run(lines, folder, "pin", f"tran 0.2p {source[-1][0] + 2e-9} 0 0.2p", "v(in) i(vin)")
    t, v, i = d[:, 0], d[:, 1] / vdd, -d[:, 3]
    v = v if rising else 1 - v
    first = int(np.argmax(t >= source[1][0]))

    def charge(level):
        end = len(t) - 1 if level is None else int(np.argmax(v >= level))
        return abs(np.trapezoid(i[first:end + 1], t[first:end + 1]))
    return (corner, cell, pin, "rise" if rising else "fall"), {
        "q50": charge(0.5) / (0.5 * vdd), "q80": charge(0.8) / (0.8 * vdd), "full": charge(None) / vdd}


def library_caps(corner):
    text = (BUILD / "lib" / "spice" / corner / f"plumbdelay_spice_{corner}.lib").read_text()
    found = {}
    for cell in re.finditer(r"cell \((\w+)\) \{(.*?)\n  \}\n", text, re.S):
        for pin in re.finditer(r"pin \((\w+)\) \{\n\s*direction : input;(.*?)\}", cell.group(2), re.S):
            caps = dict(re.findall(r"(\w*capacitance) : ([\d.e-]+);", pin.group(2)))
            for edge in ("rise", "fall"):
                found[(cell.group(1), pin.group(1), edge)] = float(caps[f"{edge}_capacitance"])
    return found


def real_path(corner, key, slew, rising, shape, folder):
    design_name, start, end = key
    c = kit.corner(corner)
    designs, timed = paths.load_paths()
    design = designs[design_name]
    path = next(t for t in timed if (t.design, t.start, t.end) == key)
    module = paths.read_netlist(Path(folder).parent / f"{corner}_{design_name}.json", design_name)
    text = paths.deck_text(kit, c, kit.header(c), module, design, path, slew, ("rise", "fall"), 5e-9)
    body = text[:text.index(".control")]
    source = wave(shape, slew, c.vdd, rising)
    body = re.sub(r"Vin (\S+) 0 PWL\(.*\)", lambda m: f"Vin {m.group(1)} 0 {pwl(source)}", body)
    d = run(body.splitlines(), folder, "path", f"tran 0.5p {source[-1][0] + 6e-9} 0 0.5p", f"v({start}) v({end})")
    return (cross(d[:, 0], d[:, 3] / c.vdd, 0.5) - cross(d[:, 0], d[:, 1] / c.vdd, 0.5)) * 1e9


def one_case(job):
    corner, key, slew, rising, shape, caps, folder = job
    total, s, r = 0.0, slew, rising
    for cell, pin, side, out, receivers, port in PATHS[key]:
        # the output edge decides the receivers' capacitance, so the stage runs once to find it
        _, _, out_rising = stage(corner, cell, pin, side, out, SHAPES[shape], s, r, port + WIRE, folder)
        edge = "rise" if out_rising else "fall"
        load = WIRE + port + sum(caps[(rc, rp, edge)] for rc, rp in receivers)
        delay, s, r = stage(corner, cell, pin, side, out, SHAPES[shape], s, r, load, folder)
        total += delay
    real = real_path(corner, key, slew, rising, SHAPES[shape], folder)
    return key[2], 100 * (total - real) / real


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shape", choices=sorted(SHAPES), default="ramp")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    scratch = SCRATCH / args.shape
    scratch.mkdir(parents=True, exist_ok=True)
    # the mapped netlists of the paths stage, copied, since a run of that stage empties its folder
    for corner in ("tt", "ss", "ff"):
        for design in ("loaded", "fanout"):
            source = BUILD / "timing" / "spice" / corner / design / f"{design}.json"
            (scratch / f"{corner}_{design}.json").write_text(source.read_text())
    jobs, n = [], 0
    for corner in ("tt", "ss", "ff"):
        for p in PINS:
            for rising in (True, False):
                for slew in (0.03, 0.1, 0.3, 1.0):
                    for load in (0.005, 0.02, 0.08):
                        n += 1
                        jobs.append((corner, p, args.shape, slew, rising, load, scratch / f"pin{n}"))
    with ProcessPoolExecutor(args.jobs) as pool:
        charges = {}
        for key, found in pool.map(pin_charges, jobs):
            charges.setdefault(key, []).append(found)
        for corner in ("tt", "ss", "ff"):
            sets = {"library": library_caps(corner)}
            for name in ("q50", "q80", "full"):
                sets[name] = dict(sets["library"])
                for (c, cell, pin, edge), values in charges.items():
                    if c == corner:
                        sets[name][(cell, pin, edge)] = float(np.median([v[name] for v in values])) * 1e12
            for name, caps in sets.items():
                cases = [(corner, key, slew, rising, args.shape, caps, scratch / f"{corner}_{name}_{k}")
                         for k, (key, slew, rising) in enumerate(
                             (key, slew, rising) for key in PATHS for slew in (0.1, 1.0) for rising in (True, False))]
                found = list(pool.map(one_case, cases))
                two_stage = [e for end, e in found if end in TWO_STAGE]
                many = [e for end, e in found if end not in TWO_STAGE]
                worst = max(two_stage + many, key=abs)
                print(f"{corner} {args.shape:6s} {name:7s} two-stage {min(two_stage):+6.2f} to {max(two_stage):+6.2f} %, "
                      f"many-stage {min(many):+6.2f} to {max(many):+6.2f} %, worst {worst:+6.2f} %", flush=True)


if __name__ == "__main__":
    main()
