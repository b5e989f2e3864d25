# Law playback
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from plumbdelay import caps, characterise, devices, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.devices import FitError
from plumbdelay.kit import Kit, KitError

BUILD = devices.BUILD
STEP = devices.CURVE_STEP
CURVES = "curves.dat"

# The playback and the Python law are the same equations, so the output may differ only by where
# ngspice stops Newton. The deck runs at reltol 1e-6, where the worst difference over the three
# corners was 21 nV. A bound of 1 uV leaves a margin of about 50 and still shows the law's
# parameters cut to six significant digits (B off by 1e-5 moves the output by 9 uV at tt).
OUTPUT_BOUND = 1e-6


class PlaybackError(RuntimeError):
    pass


# laws in ngspice syntax
def law_functions(kind, law):
    """.func lines of a smooth law's forward current, named after the kind, with VGS and VDS in
    magnitudes and VDS >= 0."""
    value = {}
    for name in devices.SMOOTH_PARAMETERS:
        number = float(getattr(law, name))
        if not math.isfinite(number):
            raise FitError(f"{kind} law: parameter {name} is {number}")
        value[name] = f"({number!r})"
    overdrive = f"{kind}_overdrive(vgs, vds)"

    # Write the softplus as max(z, 0) + ln(1 + exp(-|z|)), so exp never sees a positive argument.
    # ngspice clamps exp at 1e99, which would flatten the plain form above z = 228.
    return "\n".join([
        f".func {kind}_softplus(z) {{max(z, 0) + ln(1 + exp(-abs(z)))}}",
        f".func {kind}_overdrive(vgs, vds) {{{value['slope']} * "
        f"{kind}_softplus((vgs - {value['vth']} + {value['dibl']} * vds) / {value['slope']})}}",
        f".func {kind}_knee(x) {{x / pwr(1 + pwr(x, {value['knee']}), 1 / {value['knee']})}}",
        f".func {kind}_forward(vgs, vds) {{{value['B']} * pwr({overdrive}, {value['n']}) "
        f"* {kind}_knee(2 * vds / max({value['K']} * pwr({overdrive}, {value['m']}), 1e-12)) "
        f"* (1 + {value['lam']} * vds)}}",
    ])


def drain_current(kind, gate, drain, source):
    """B-source current of one device, from drain to source for the nMOS and from source to drain
    for the pMOS, so that it is positive in forward conduction."""
    sign = "" if kind == "nmos" else "-"
    gate_source = f"{sign}(v({gate}) - v({source}))"
    drain_source = f"{sign}(v({drain}) - v({source}))"

    # Keep the ternary on the source line. ngspice 45 refuses a .func whose ternary calls another
    # .func ("no such function").
    return (f"({drain_source}) >= 0 ? {kind}_forward({gate_source}, {drain_source}) "
            f": -{kind}_forward({gate_source} - ({drain_source}), -({drain_source}))")


def _params(size):
    return " ".join(f"{k}={v}" for k, v in size.params)


def playback_deck(corner, pair, laws, curves=CURVES):
    functions = [law_functions("nmos", laws[pair.nmos.label]), law_functions("pmos", laws[pair.pmos.label])]
    return spice.fill(spice.template("playback.sp"), section=corner.section, temp=corner.temp, vdd=corner.vdd,
                      functions="\n".join(functions), nmos=_params(pair.nmos), pmos=_params(pair.pmos),
                      nmos_current=drain_current("nmos", "in", "ylaw", "0"),
                      pmos_current=drain_current("pmos", "in", "ylaw", "vdd"),
                      step=STEP, curves=curves)


def transfer(kit, corner, pair, laws, run_dir):
    """Input axis, then the output of the kit's inverter and of the laws' inverter.

    laws holds a smooth law by device label, as devices.load_laws gives them.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    run_dir = Path(run_dir)
    deck = run_dir / "playback.sp"
    stdout = spice.run(kit, playback_deck(corner, pair, laws), run_dir, deck.name)
    points = int(spice.results(stdout, deck, ["points"])[0][1])
    data = spice.read_wrdata(run_dir / CURVES, 2)

    # check the sweep against its axis
    vin = np.linspace(0.0, corner.vdd, int(round(corner.vdd / STEP)) + 1)
    if data.shape[0] != points or points != vin.size:
        raise PlaybackError(f"{run_dir / CURVES}: {data.shape[0]} rows, expected {vin.size} (truncated sweep)")
    if not np.allclose(data[:, 0], vin, atol=1e-9) or not np.array_equal(data[:, 0], data[:, 2]):
        raise PlaybackError(f"{run_dir / CURVES}: the sweep does not run over V_IN from 0 to {corner.vdd:g} V")
    return data[:, 0], data[:, 1], data[:, 3]


# fitted laws of a pair
def pair_laws(corner, pair, build=BUILD):
    """Smooth laws fitted with the pair, by device label; a missing or garbled fit file raises FitError."""
    path = Path(build) / "fit" / corner / "devices.csv"
    laws = devices.load_laws(corner, build, "smooth", pair.label)
    for size in (pair.nmos, pair.pmos):
        if size.label not in laws:
            raise FitError(f"fit file {path} holds no smooth law of {size.label} fitted with pair {pair.label}")
    return laws


# playback against the kit and the Python law
def compare_pair(kit, corner, pair, laws, run_dir):
    """Figures of one pair; raises PlaybackError when the playback leaves the Python law."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    started = time.time()
    vin, spice_out, playback_out = transfer(kit, corner, pair, laws, run_dir)
    seconds = time.time() - started
    nmos, pmos = laws[pair.nmos.label], laws[pair.pmos.label]
    law_out = devices.model_outputs(nmos, pmos, corner.vdd, vin)
    law = devices.model_curve(nmos, pmos, corner.vdd)
    vm_spice, gain_spice = devices.switching_threshold(vin, spice_out), devices.peak_gain(vin, spice_out)
    vm_playback, gain_playback = devices.switching_threshold(vin, playback_out), devices.peak_gain(vin, playback_out)

    # playback against the law on the same input points
    difference = playback_out - law_out
    worst = int(np.argmax(np.abs(difference)))
    row = {"pair": pair.label, "corner": corner.name, "vdd_v": corner.vdd,
           "vm_spice_v": vm_spice, "vm_playback_v": vm_playback, "vm_law_v": law.vm,
           "gain_spice": gain_spice, "gain_playback": gain_playback, "gain_law": law.gain,
           "fit_vm_error_mv": (law.vm - vm_spice) * 1e3,
           "fit_gain_error_pct": (law.gain - gain_spice) / gain_spice * 100,
           "fit_worst_mv": float(np.max(np.abs(law_out - spice_out))) * 1e3,
           "playback_vm_error_uv": (vm_playback - devices.switching_threshold(vin, law_out)) * 1e6,
           "playback_worst_uv": float(abs(difference[worst])) * 1e6, "playback_worst_vin_v": float(vin[worst]),
           "ngspice_s": seconds}
    if abs(difference[worst]) > OUTPUT_BOUND:
        raise PlaybackError(f"{run_dir}: {pair.label} at {corner.name}: the playback leaves the Python law by "
                            f"{difference[worst] * 1e6:+.3f} uV at V_IN = {vin[worst]:.4f} V, past "
                            f"{OUTPUT_BOUND * 1e6:g} uV, so the deck's law or the Python law is wrong")
    return row


def compare(kit, corner, build=BUILD, cells=None):
    """One row per stage pair of the cells (default: the library's), with the laws fitted with each pair."""
    corner = kit.corner(corner)
    rows = []
    for pair in devices.output_pairs(kit, cells or kit.library_cells(), stages=True):
        laws = pair_laws(corner.name, pair, build)
        run_dir = Path(build) / "run" / "playback" / corner.name / pair.label
        rows.append(compare_pair(kit, corner, pair, laws, run_dir))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay playback")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        for corner in args.corner or ["tt"]:
            rows = compare(kit, corner, args.build, tuple(args.cell) if args.cell else None)
            for row in rows:
                print(f"playback {corner} {row['pair']}: V_M {row['vm_spice_v']:.5f} V kit, "
                      f"{row['vm_playback_v']:.5f} V playback, {row['vm_law_v']:.5f} V law, peak gain "
                      f"{row['gain_spice']:.2f}, {row['gain_playback']:.2f} and {row['gain_law']:.2f}, playback "
                      f"off the law by {row['playback_worst_uv']:.3f} uV at most, ngspice {row['ngspice_s']:.1f} s",
                      flush=True)
            out = args.build / "report" / f"playback_{corner}.csv"
            devices.write_rows(out, rows)
            print(f"playback {corner}: wrote {out}", flush=True)
    except (PlaybackError, FitError, KitError, NetlistError, spice.SpiceError) as error:
        print(f"playback: {error}", file=sys.stderr)
        return 1
    return 0


# Transient playback
# The stage's node equation in ngspice: the laws as B sources, C_OO and C_OI from the capacitance
# planes through XSPICE table2D models, whose value is the same bilinear lookup as the solver's,
# and the load as the kit deck's Cload. The arc deck runs it with the kit run's ramps, windows
# and steps, so it separates the integrator (solver against playback) from the fit (playback
# against the transistors).
TABLES = {"coo": "coo.table", "coi": "coi.table"}
OUT_OF_TABLE = "exceeds table limits"

# The table2D model's derivatives come from another interpolation than its value, so Newton
# converges to its value only linearly. A DC sweep of a test table with values from 1 to 3
# stopped up to 0.1 % from the bilinear value at the default reltol of 1e-3, and within 6e-9 of
# it at 1e-6.
PLAYBACK_OPTIONS = ".options reltol=1e-6"

# Without a margin the model refused an input that it printed as 1.2 V at a 1.2 V supply, so the
# solution had landed just past the rail, where the model sets no output. Each axis is carried
# on by this margin with the edge values, which keeps the bilinear lookup inside the plane and
# still stops a run that leaves it by more.
TABLE_MARGIN = 1e-3


def table_text(table, title):
    """An XSPICE table2D file of a plane entry in fF: V_IN along the columns, V_O down the rows, each
    axis carried on by TABLE_MARGIN with the edge values."""
    def padded(axis):
        return np.concatenate([[axis[0] - TABLE_MARGIN], axis, [axis[-1] + TABLE_MARGIN]])

    values = np.pad(table.values, 1, mode="edge")
    axis_in, axis_out = padded(table.axis_1), padded(table.axis_2)
    lines = [f"* {title}", "* columns V_IN (V), rows V_O (V), values in fF",
             str(axis_in.size), str(axis_out.size),
             " ".join(f"{v:.10g}" for v in axis_in), " ".join(f"{v:.10g}" for v in axis_out)]
    for j in range(axis_out.size):
        lines.append(" ".join(f"{v * 1e15:.9g}" for v in values[:, j]))
    return "\n".join(lines) + "\n"


def stage_lines():
    """Deck lines of an inverting stage between in, out and vdd: the laws' sources, which call the
    .func lines of law_functions, and the plane's currents.

    The time derivatives of in and out are the currents of 1 fF capacitors fed with copies of the
    two voltages, so v(coo) * i(vyd) is C_OO dV_O/dt in amperes with C_OO in fF.
    """
    return "\n".join([
        "* the fitted laws",
        f"bn out 0 I = {drain_current('nmos', 'in', 'out', '0')}",
        f"bp vdd out I = {drain_current('pmos', 'in', 'out', 'vdd')}",
        "* C_OO and C_OI over (V_IN, V_O), in fF as voltages",
        "acoo in out %v(coo) coo_table",
        "acoi in out %v(coi) coi_table",
        f".model coo_table table2d (file=\"{TABLES['coo']}\" verbose=1)",
        f".model coi_table table2d (file=\"{TABLES['coi']}\" verbose=1)",
        "* dV_O/dt and dV_IN/dt, each as the current of 1 fF",
        "eyd ycopy 0 out 0 1",
        "vyd ycopy ycap 0",
        "cyd ycap 0 1f",
        "eid icopy 0 in 0 1",
        "vid icopy icap 0",
        "cid icap 0 1f",
        "* the plane's currents leave the output: C_OO dV_O/dt + C_OI dV_IN/dt",
        "bc out 0 I = v(coo) * i(vyd) + v(coi) * i(vid)",
    ])


def transient_deck(kit, corner, header, arc, points, laws, pair):
    """The arc deck of a one-stage cell with its stage played back, and the law's .func lines."""
    functions = [law_functions("nmos", laws[pair.nmos.label]), law_functions("pmos", laws[pair.pmos.label])]
    models = "\n".join([PLAYBACK_OPTIONS, "* fitted laws, in magnitudes for the pMOS", *functions])
    return characterise.deck_text(kit, corner, header, arc, points, models=models,
                                  dut=stage_lines())


def _session(kit, text, tables, run_dir, count):
    """One looping session of the played-back stage; returns its deck path and RESULT rows."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for filename, content in tables.items():
        (run_dir / filename).write_text(content)
    deck = run_dir / characterise.DECK
    stdout = spice.run(kit, text, run_dir, characterise.DECK)
    if OUT_OF_TABLE in stdout:
        line = next(line for line in stdout.splitlines() if OUT_OF_TABLE in line)
        raise PlaybackError(f"{deck}: a voltage left the capacitance plane ({line.strip()})")
    keys = [f"{edge}{k}" for k in range(count) for edge in ("rise", "fall")]
    return deck, spice.results(stdout, deck, keys)


def transient(kit, corner, cell, points, run_dir, build=BUILD, workers=None):
    """Delay and slew in the table's units per (slew, load) point, as characterise.simulate gives them,
    of the cell's one stage played back with its fitted laws and capacitance planes. Points are
    dealt over worker sessions as in characterise, each in its own folder under run_dir."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    pairs = devices.output_pairs(kit, (cell,))
    if len(pairs) != 1:
        raise PlaybackError(f"{cell}: the transient playback takes a one-stage cell, found {len(pairs)} output pairs")
    pair = pairs[0]
    laws = pair_laws(corner.name, pair, build)
    plane = caps.load_plane(corner.name, cell, build, corner.vdd)
    arc = states.arcs(kit, cell)[0]
    points = sorted(set((float(s), float(c)) for s, c in points))
    tables = {filename: table_text(getattr(plane, name), f"{cell} {name} at {corner.name}")
              for name, filename in TABLES.items()}

    # one session per group of points
    groups = characterise.chunks(points, workers or int(os.environ.get("PLUMBDELAY_JOBS", os.cpu_count() or 1)))
    values = {}
    with spice.pool(len(groups)) as executor:
        futures = [executor.submit(_session, kit, transient_deck(kit, corner, header, arc, group, laws, pair), tables,
                                   Path(run_dir) / f"chunk-{number}", len(group))
                   for number, group in enumerate(groups)]
        for group, future in zip(groups, futures):
            deck, rows = future.result()
            for point, value in characterise.parse(deck, rows, group, arc, corner.vdd).items():
                values[point] = characterise.table_values(arc, header, value)
    return values
