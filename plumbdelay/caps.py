# Capacitances by charge over swing
import argparse
import csv
from pathlib import Path

from plumbdelay import spice
from plumbdelay.kit import ROOT, Kit

BUILD = ROOT / "build"
CELLS = ("sg13g2_inv_2",)

# Two output ramp lengths: charge through a conducting channel grows with the ramp time and the
# state charge does not, so the pair separates them
RAMP_SHORT = 10e-12
RAMP_LONG = 20e-12
INPUT_RAMP = 50e-12
SETTLE = 1e-9

# A step or stop time that divides the waveform's segments evenly can make ngspice 45 abort with
# "timestep too small" or loop, so both are kept off round multiples
STEP = 0.927051e-13
STOP_OFFSET = 0.618034


class CapsError(RuntimeError):
    pass


def _instance(subckt, name, input_node, output_node):
    inputs, outputs = subckt.inputs(), subckt.outputs()
    if len(inputs) != 1 or len(outputs) != 1:
        raise CapsError(f"{subckt.name}: the caps stage takes a one-input cell, found inputs {inputs}")
    nets = {inputs[0]: input_node, outputs[0]: output_node, "VDD": "vdd", "VSS": "vss"}
    return f"x{name} " + " ".join(nets[p] for p in subckt.ports) + f" {subckt.name}"


def _windows():
    """Start times of the input edges and of the four output ramps."""
    t = SETTLE
    edges = []
    for ramp in (RAMP_SHORT, RAMP_SHORT, RAMP_LONG, RAMP_LONG):
        edges.append((t, ramp))
        t += ramp + SETTLE
    return edges, t


def deck(kit, corner, cell):
    subckt = kit.subckt(cell)
    vdd = corner.vdd
    edges, stop = _windows()
    output_wave = ["0 0"]
    level = 0.0
    for start, ramp in edges:
        target = vdd if level == 0.0 else 0.0
        output_wave += [f"{start:.6g} {level:g}", f"{start + ramp:.6g} {target:g}"]
        level = target
    input_wave = ["0 0", f"{SETTLE:.6g} 0", f"{SETTLE + INPUT_RAMP:.6g} {vdd:g}",
                  f"{2 * SETTLE + INPUT_RAMP:.6g} {vdd:g}", f"{2 * SETTLE + 2 * INPUT_RAMP:.6g} 0"]
    measures = []
    pin_windows = [("pin_rise", 0.5 * SETTLE, 1.5 * SETTLE + INPUT_RAMP),
                   ("pin_fall", 1.5 * SETTLE + INPUT_RAMP, 2.5 * SETTLE + 2 * INPUT_RAMP)]
    for name, start, end in pin_windows:
        measures.append(f"meas tran {name} integ i(vinf) from={start:.6g} to={end:.6g}")
    for index, (start, ramp) in enumerate(edges):
        begin, end = start, start + ramp
        for state in ("l", "h"):
            measures.append(f"meas tran qin{state}{index} integ i(vin{state}) from={begin:.6g} to={end:.6g}")
            measures.append(f"meas tran qout{state}{index} integ i(vout{state}) from={begin:.6g} to={end:.6g}")
    names = [m.split()[2] for m in measures]
    measures += [f'echo "RESULT {name} $&{name}"' for name in names]
    text = spice.fill(spice.template("charge.sp"), section=corner.section, temp=corner.temp, vdd=vdd,
                      input_wave=" ".join(input_wave), output_wave=" ".join(output_wave),
                      instance_free=_instance(subckt, "free", "inf", "outf"),
                      instance_low=_instance(subckt, "low", "inl", "outl"),
                      instance_high=_instance(subckt, "high", "inh", "outh"),
                      step=f"{STEP:.6g}", stop=f"{stop + STOP_OFFSET * STEP:.9g}",
                      measures="\n".join(measures))
    return text, names


def charges(kit, corner, cell, run_dir):
    text, names = deck(kit, corner, cell)
    stdout = spice.run(kit, text, run_dir, "charge.sp")
    values = {row[0]: row[1] for row in spice.results(stdout, run_dir / "charge.sp", names)}
    return values


def capacitances(values, vdd):
    """Capacitances in farads from the measured charges (source currents are negative when they deliver)."""
    caps = {}
    caps["cin_rise"] = -values["pin_rise"] / vdd
    caps["cin_fall"] = values["pin_fall"] / vdd
    caps["cin"] = 0.5 * (caps["cin_rise"] + caps["cin_fall"])
    # output ramps 0 and 2 rise, 1 and 3 fall; the short pair first
    for state, level in (("l", "low"), ("h", "high")):
        cgd = [(-1) ** index * values[f"qin{state}{index}"] / vdd for index in range(4)]
        caps[f"cgd_in_{level}"] = sum(cgd) / 4
        for edge, (short, long_) in (("rise", (0, 2)), ("fall", (1, 3))):
            sign = -1 if edge == "rise" else 1
            q_short = sign * values[f"qout{state}{short}"]
            q_long = sign * values[f"qout{state}{long_}"]
            state_charge = (RAMP_LONG * q_short - RAMP_SHORT * q_long) / (RAMP_LONG - RAMP_SHORT)
            caps[f"cout_{edge}_in_{level}"] = state_charge / vdd
    caps["cgd"] = 0.5 * (caps["cgd_in_low"] + caps["cgd_in_high"])
    # output falls with the input high and rises with it low; the coupling is counted in C_GD
    caps["co_fall"] = caps["cout_fall_in_high"] - caps["cgd"]
    caps["co_rise"] = caps["cout_rise_in_low"] - caps["cgd"]
    for name, value in caps.items():
        if not value > 0:
            raise CapsError(f"capacitance {name} = {value:g} F is not positive")
    return caps


def caps_corner(kit, corner_name, cells=CELLS, build=BUILD):
    corner = kit.corner(corner_name)
    for cell in cells:
        run_dir = build / "run" / "caps" / corner.name / cell
        caps = capacitances(charges(kit, corner, cell, run_dir), corner.vdd)
        out = build / "cap" / corner.name / f"{cell}.csv"
        out.parent.mkdir(parents=True, exist_ok=True)
        with out.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["quantity", "value_ff"])
            for name, value in caps.items():
                writer.writerow([name, f"{value * 1e15:.6g}"])
        print(f"caps {corner.name} {cell}: " + ", ".join(f"{k} {v * 1e15:.3f} fF" for k, v in caps.items()),
              flush=True)


def load(corner, cell, build=BUILD):
    """Capacitances in farads; a missing or garbled file raises an error naming it."""
    path = Path(build) / "cap" / corner / f"{cell}.csv"
    if not path.exists():
        raise CapsError(f"caps file {path} not found; run python -m plumbdelay caps --corner {corner}")
    caps = {}
    with path.open() as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                caps[row["quantity"]] = float(row["value_ff"]) * 1e-15
            except (KeyError, TypeError, ValueError) as error:
                raise CapsError(f"{path}:{number}: garbled row ({error})") from None
    for needed in ("cin", "cin_rise", "cin_fall", "cgd", "co_fall", "co_rise"):
        if needed not in caps:
            raise CapsError(f"{path}: no {needed}")
    return caps


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay caps")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    args = parser.parse_args(argv)
    kit = Kit()
    for corner in args.corner or ["tt"]:
        caps_corner(kit, corner, tuple(args.cell or CELLS))
    return 0
