# Solver benchmark
import argparse
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from plumbdelay import caps, characterise, devices, gate, solver, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
EVALUATIONS = 20000


def solver_rate(node, vdd, count=EVALUATIONS):
    """Right-hand side evaluations per second, one point at a time and in batches of 500."""
    volts = np.linspace(0.0, vdd, count)
    started = time.perf_counter()
    for value in volts[:count // 10]:
        node.slope(0.5 * vdd, value, vdd / 1e-9, 1e-15)
    single = (count // 10) / (time.perf_counter() - started)
    started = time.perf_counter()
    for chunk in volts.reshape(-1, 500):
        node.slope(0.5 * vdd, chunk, vdd / 1e-9, 1e-15)
    return single, count / (time.perf_counter() - started)


def gate_point_seconds(kit, corner, run_dir):
    """ngspice seconds a point of the gate's list takes in one looping session, with no cache."""
    header = kit.header(corner)
    arc = states.arcs(kit, gate.CELL)[0]
    text = characterise.deck_text(kit, corner, header, arc, list(gate.POINTS))
    started = spice.child_seconds()
    spice.run(kit, text, run_dir, characterise.DECK)
    return (spice.child_seconds() - started) / len(gate.POINTS)


def caps_minutes(kit, corners, cells, build):
    """Core-minutes of ngspice for the caps stage of the cells at the corners."""
    started = spice.child_seconds()
    for corner in corners:
        caps.caps_corner(kit, corner, cells, build)
    return (spice.child_seconds() - started) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay bench")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--build", default=str(BUILD), help="build folder with the fit and caps (default: %(default)s)")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    try:
        kit = Kit()
        corner = kit.corner(corners[0])
        law, _ = gate.nodes(kit, corner, gate.CELL, Path(args.build))
        single, batch = solver_rate(law, corner.vdd)
        print(f"bench: the node equation's right-hand side, {single:,.0f} evaluations a second one point at a time, "
              f"{batch:,.0f} in batches of 500", flush=True)
        with tempfile.TemporaryDirectory() as scratch:
            seconds = gate_point_seconds(kit, corner, Path(scratch) / "gate")
            print(f"bench: ngspice {seconds:.3f} s a gate point at {corner.name}", flush=True)
            minutes = caps_minutes(kit, corners, kit.library_cells(), Path(scratch))
            print(f"bench: caps stage for every stage of {len(kit.library_cells())} cells at {', '.join(corners)}: "
                  f"{minutes:.2f} core-minutes of ngspice (budget 2)", flush=True)
    except (KitError, NetlistError, caps.CapsError, characterise.CharError, devices.FitError, gate.GateError,
            solver.SolverError, spice.SpiceError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0
