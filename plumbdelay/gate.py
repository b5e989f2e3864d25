# Solver gate
import argparse
import csv
import sys
from pathlib import Path

from plumbdelay import bounds, caps, characterise, devices, formula, playback, provenance, solver, spice, states
from plumbdelay.cells import NetlistError
from plumbdelay.kit import ROOT, Kit, KitError

BUILD = ROOT / "build"
CELL = "sg13g2_inv_2"

# Points of the kit's template, by slew (ns) and load (pF). The corners of the range, the 1 fF
# column where the output follows the transfer curve, and two points inside. No transient point
# enters a fit's residuals, but the pair fit's V_M and gain bounds were set from this gate's
# result at ss, 2.5 ns and 1 fF.
POINTS = ((2.5074, 0.001), (1.263, 0.001), (0.6408, 0.001), (0.174, 0.001), (0.0186, 0.001),
          (0.0186, 0.6), (2.5074, 0.6), (0.6408, 0.078), (0.174, 0.0468))

COLUMNS = ("corner", "slew_ns", "load_pf", "input_edge", "quantity", "ngspice_ns", "solver_law_ns",
           "solver_table_ns", "playback_ns", "error_pct", "error_ps", "allowed_ps", "ok", "integrator_ps",
           "integrator_ok", "fit_pct", "law_pct")


class GateError(RuntimeError):
    pass


def nodes(kit, corner, cell=CELL, build=BUILD):
    """The output node of a one-stage cell with the fitted laws, and with ngspice's own DC currents."""
    pairs = devices.output_pairs(kit, (cell,))
    if len(pairs) != 1:
        raise GateError(f"{cell}: the gate takes a one-stage cell, found {len(pairs)} output pairs")
    pair = pairs[0]
    laws = devices.load_laws(corner.name, build, "smooth", pair.label)
    plane = caps.load_plane(corner.name, cell, build, corner.vdd)
    current = caps.load_current(corner.name, cell, build, corner.vdd)
    law = solver.Node(corner.vdd, solver.LawCurrent(laws[pair.nmos.label], laws[pair.pmos.label], corner.vdd),
                      plane.coo, plane.coi)
    return law, solver.Node(corner.vdd, current, plane.coo, plane.coi)


def judge(value, reference, bound):
    """Error of a value (s) against its reference (s) and whether it is within the bound."""
    return {"error_pct": 100 * (value - reference) / reference, "error_ps": (value - reference) * 1e12,
            "allowed_ps": bound.allowed(reference) * 1e12, "ok": not bound.misses(value, reference)}


def split(with_law, with_table, replayed, reference, bound=None):
    """The solver's miss in parts, values in seconds: the integrator (solver against playback, ps), the
    fit (playback against ngspice, %) and the law (solver with the law against the solver with the DC
    table, %). The transient playback integrates the solver's own equation in ngspice, so the two may
    differ by their integrators alone, within the integrator bound (a twentieth of the gate's)."""
    bound = bound or bounds.integrator_bound()
    return {"integrator_ps": (with_law - replayed) * 1e12, "integrator_ok": not bound.misses(with_law, replayed),
            "fit_pct": 100 * (replayed - reference) / reference, "law_pct": 100 * (with_law - with_table) / with_table}


def run_gate(kit, corner, cell=CELL, build=BUILD, points=POINTS, workers=None, log=print):
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    grid = kit.grid(cell, corner)
    for slew, load in points:
        if slew not in grid.slews or load not in grid.loads:
            raise GateError(f"gate point {slew:g} ns, {load:g} pF is not on the kit's template of {cell}")
    law, table = nodes(kit, corner, cell, build)
    arc = states.arcs(kit, cell)[0]
    measured = characterise.simulate(kit, corner, arc, points, log=log)
    played = playback.transient(kit, corner, cell, points, Path(build) / "run" / "playback_tran" / corner.name,
                                build, workers)
    bound = bounds.arc_bound()

    # both nodes at every point and edge, spread over worker processes
    jobs = [(slew, load, input_edge, output_edge) for slew, load in points
            for input_edge, output_edge in zip(("rise", "fall"), arc.edges)]
    with spice.pool(workers) as executor:
        futures = [[executor.submit(solver.measure, node, load * header.cap_unit, slew * header.time_unit, header,
                                    input_edge) for node in (law, table)]
                   for slew, load, input_edge, _ in jobs]
        results = [[future.result() for future in pair] for pair in futures]

    rows = []
    for (slew, load, input_edge, output_edge), (with_law, with_table) in zip(jobs, results):
        names = (f"cell_{output_edge}", f"{output_edge}_transition")
        spice_values = [measured[(slew, load)][name] * header.time_unit for name in names]
        played_values = [played[(slew, load)][name] * header.time_unit for name in names]
        for quantity, value, other, reference, replayed in zip(("delay", "slew"), with_law, with_table, spice_values,
                                                               played_values):
            rows.append({"corner": corner.name, "slew_ns": slew, "load_pf": load, "input_edge": input_edge,
                         "quantity": quantity, "ngspice_ns": reference / header.time_unit,
                         "solver_law_ns": value / header.time_unit, "solver_table_ns": other / header.time_unit,
                         "playback_ns": replayed / header.time_unit, **judge(value, reference, bound),
                         **split(value, other, replayed, reference)})
        log(f"solve {corner.name} {slew:g} ns {load:g} pF {input_edge} input: delay {with_law[0] * 1e12:.2f} ps "
            f"(table {with_table[0] * 1e12:.2f}, ngspice {spice_values[0] * 1e12:.2f}), slew "
            f"{with_law[1] * 1e12:.2f} ps (table {with_table[1] * 1e12:.2f}, ngspice {spice_values[1] * 1e12:.2f})")
    return rows


# chains, reported and not gated
CHAIN_CELL = "sg13g2_buf_8"
CHAIN_POINTS = ((0.0186, 0.001), (0.6408, 0.001), (2.5074, 0.001), (0.0186, 2.4), (0.6408, 2.4), (2.5074, 2.4))
CHAIN_COLUMNS = ("corner", "cell", "slew_ns", "load_pf", "input_edge", "quantity", "ngspice_ns", "solver_law_ns",
                 "solver_table_ns", "law_error_pct", "table_error_pct")


def chain_of(kit, corner, cell, build=BUILD):
    """The cell's stages in signal order as a chain, once with the fitted laws and once with the DC tables.

    Each stage's laws are those fitted with its own nMOS and pMOS pair.
    """
    law_stages, table_stages = [], []
    first = kit.subckt(cell).inputs()[0]
    for state in caps.stage_keys(kit, cell):
        if state.static:
            raise GateError(f"{cell}: stage {state.key} has static inputs, the chain takes one input per stage")
        sizes = {d.kind: devices.Size(d.kind, d.w, d.l, d.ng, ()).label for d in state.stage.devices}
        if len(state.stage.devices) != 2 or set(sizes) != {"nmos", "pmos"}:
            raise GateError(f"{cell}: stage {state.key} is not one nMOS and one pMOS")
        pair = f"{sizes['nmos']}+{sizes['pmos']}"
        laws = devices.load_laws(corner.name, build, "smooth", pair)
        plane = caps.load_plane(corner.name, cell, build, corner.vdd, stage=state.key)
        current = caps.load_current(corner.name, cell, build, corner.vdd, stage=state.key)
        source = "in" if state.moving == first else state.moving
        law_stages.append(solver.ChainStage(source, state.output,
                                            solver.LawCurrent(laws[sizes["nmos"]], laws[sizes["pmos"]], corner.vdd),
                                            plane))
        table_stages.append(solver.ChainStage(source, state.output, current, plane))
    return solver.Chain(corner.vdd, law_stages), solver.Chain(corner.vdd, table_stages)


def run_chain(kit, corner, cell=CHAIN_CELL, build=BUILD, points=CHAIN_POINTS, workers=None, log=print):
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    law, table = chain_of(kit, corner, cell, build)
    arc = states.arcs(kit, cell)[0]
    measured = characterise.simulate(kit, corner, arc, points, log=log)
    jobs = [(slew, load, input_edge, output_edge) for slew, load in points
            for input_edge, output_edge in zip(("rise", "fall"), arc.edges)]
    with spice.pool(workers) as executor:
        futures = [[executor.submit(solver.chain_measure, chain, load * header.cap_unit, slew * header.time_unit,
                                    header, input_edge) for chain in (law, table)]
                   for slew, load, input_edge, _ in jobs]
        results = [[future.result() for future in pair] for pair in futures]
    rows = []
    for (slew, load, input_edge, output_edge), (with_law, with_table) in zip(jobs, results):
        references = (measured[(slew, load)][f"cell_{output_edge}"], measured[(slew, load)][f"{output_edge}_transition"])
        for quantity, value, other, reference in zip(("delay", "slew"), with_law, with_table, references):
            value, other = value / header.time_unit, other / header.time_unit
            rows.append({"corner": corner.name, "cell": cell, "slew_ns": slew, "load_pf": load,
                         "input_edge": input_edge, "quantity": quantity, "ngspice_ns": reference,
                         "solver_law_ns": value, "solver_table_ns": other,
                         "law_error_pct": 100 * (value - reference) / reference,
                         "table_error_pct": 100 * (other - reference) / reference})
        log(f"chain {cell} {corner.name} {slew:g} ns {load:g} pF {input_edge} input: delay "
            f"{with_law[0] / header.time_unit:.5f} ns (table {with_table[0] / header.time_unit:.5f}, ngspice "
            f"{references[0]:.5f}), slew {with_law[1] / header.time_unit:.5f} ns (table "
            f"{with_table[1] / header.time_unit:.5f}, ngspice {references[1]:.5f})")
    return rows


# the closed form against the solver
def form_judge(value, reference, bound=None):
    """Difference of the form's value (s) from the solver's (s) and whether it is within the integrator bound."""
    bound = bound or bounds.integrator_bound()
    return {"difference_ps": (value - reference) * 1e12, "allowed_ps": bound.allowed(reference) * 1e12,
            "ok": not bound.misses(value, reference)}


def form_check(kit, corner, cell=CELL, build=BUILD, points=POINTS):
    """The extended form's batch integration against the reference solver with the same laws and planes.

    Both integrate one equation, so they may differ by the integrators alone, within the integrator
    bound. Rows carry the arc's table name, so a miss names its edge.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(corner)
    bound = bounds.integrator_bound()
    law, _ = nodes(kit, corner, cell, build)
    arc = states.arcs(kit, cell)[0]
    stages = formula.CellModel(kit, corner, cell, build).stages("extended")
    rows = []
    for input_edge, output_edge in zip(("rise", "fall"), arc.edges):
        shares = formula.shares(header, input_edge)
        results = stages[input_edge].evaluate([load * header.cap_unit for _, load in points],
                                              [slew * header.time_unit for slew, _ in points], shares)
        for (slew, load), result in zip(points, results):
            delay, out_slew = solver.measure(law, load * header.cap_unit, slew * header.time_unit, header, input_edge)
            for table, value, reference in ((f"cell_{output_edge}", result.delay, delay),
                                            (f"{output_edge}_transition", result.slew, out_slew)):
                rows.append({"cell": cell, "arc": arc.label, "table": table, "slew_ns": slew, "load_pf": load,
                             "form_ps": value * 1e12, "solver_ps": reference * 1e12,
                             "region": "/".join(result.regions), **form_judge(value, reference, bound)})
    return rows


def misses(rows):
    return [row for row in rows if not row["ok"]]


def worst(rows):
    """The row whose error is the largest share of its allowed error."""
    if not rows:
        raise GateError("the gate judged no point")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["allowed_ps"])


def write(path, rows, columns=COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


# committed summary
def summary(rows, chain_rows=()):
    """Markdown tables: the worst gate error per corner, input edge and quantity with the split of the
    solver's miss, then the chain check point by point."""
    lines = ["| Corner | Input edge | Quantity | Worst error | At | Allowed | Solver against playback (ps) "
             "| Playback against ngspice (%) | Law against DC table (%) |", "|---|---|---|---|---|---|---|---|---|"]
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        for input_edge in ("rise", "fall"):
            for quantity in ("delay", "slew"):
                chosen = [row for row in rows if (row["corner"], row["input_edge"], row["quantity"])
                          == (corner, input_edge, quantity)]
                if not chosen:
                    raise GateError(f"no {quantity} row for the {input_edge} input at {corner}")
                top = worst(chosen)
                parts = [max((row[key] for row in chosen), key=abs) for key in ("integrator_ps", "fit_pct", "law_pct")]
                lines.append(f"| {corner} | {input_edge} | {quantity} | {top['error_pct']:+.2f} % "
                             f"({top['error_ps']:+.2f} ps) | {top['slew_ns']:g} ns, {top['load_pf']:g} pF "
                             f"| {top['allowed_ps']:.2f} ps | {parts[0]:+.3f} | {parts[1]:+.2f} | {parts[2]:+.2f} |")
    if chain_rows:
        lines += ["", "## Chain check", "",
                  "Each cell's stages in signal order as coupled nodes, with the fitted laws and with ngspice's DC "
                  "current planes, against the kit netlist. Reported, not gated.", "",
                  "| Cell | Corner | Point | Input edge | Quantity | ngspice (ns) | Laws (%) | DC tables (%) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in chain_rows:
            lines.append(f"| {row['cell']} | {row['corner']} | {row['slew_ns']:g} ns, {row['load_pf']:g} pF "
                         f"| {row['input_edge']} | {row['quantity']} | {row['ngspice_ns']:.5f} "
                         f"| {row['law_error_pct']:+.2f} | {row['table_error_pct']:+.3f} |")
    return "\n".join(lines) + "\n"


DOC_TEXT = """# Solver gate

The node equation of sg13g2_inv_2's stage, integrated with the fitted smooth laws and the stage's
capacitance planes, against the kit netlist in ngspice at nine points of the kit template, both
input edges, whose transients enter no fit. The pair fit is held to ngspice's DC current plane of
the stage along trajectories integrated at the grid's slews and loads, which include these points.
The bound is {bound}. Each row gives the worst point of its corner,
edge and quantity, then the largest part of the miss found at any point of that row: the
integrators (the solver against the transient playback, where ngspice integrates the same laws
and planes, bound {integrator}), the fit (the playback against the transistors) and the law (the
solver with the fitted laws against the solver with ngspice's own DC current planes).

"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumbdelay solve")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="worker processes (default PLUMBDELAY_JOBS or the CPU count)")
    parser.add_argument("--chain", action="store_true", help=f"also run the chain check of {CHAIN_CELL} at tt")
    parser.add_argument("--form", action="store_true", help="also hold the extended form to the solver")
    parser.add_argument("--form-only", action="store_true", help="hold the extended form to the solver, no gate")
    parser.add_argument("--doc", help="also write the summary to this file, with a first line naming its run")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        failed, form_failed, integrator_failed = [], [], []
        gate_rows, chain_rows = [], []
        for corner in [] if args.form_only else args.corner or ["tt"]:
            rows = run_gate(kit, corner, build=Path(args.build), workers=args.jobs)
            path = Path(args.build) / "report" / f"solver_{corner}.csv"
            write(path, rows)
            top = worst(rows)
            print(f"solve {corner}: worst {top['quantity']} {top['error_pct']:+.2f} % ({top['error_ps']:+.2f} ps) at "
                  f"{top['slew_ns']:g} ns, {top['load_pf']:g} pF, {top['input_edge']} input, "
                  f"{len(misses(rows))} of {len(rows)} past {bounds.arc_bound()}; wrote {path}", flush=True)
            failed += misses(rows)
            gate_rows += rows
            apart = max(rows, key=lambda row: abs(row["integrator_ps"]))
            fit = max(rows, key=lambda row: abs(row["fit_pct"]))
            law = max(rows, key=lambda row: abs(row["law_pct"]))
            print(f"solve {corner}: solver against playback within {abs(apart['integrator_ps']):.3f} ps (bound "
                  f"{bounds.integrator_bound()}), playback against ngspice within {abs(fit['fit_pct']):.2f} %, the law "
                  f"against the DC table within {abs(law['law_pct']):.2f} %", flush=True)
            integrator_failed += [row for row in rows if not row["integrator_ok"]]
        if args.form or args.form_only:
            for corner in args.corner or ["tt"]:
                rows = form_check(kit, corner, build=Path(args.build))
                top = max(rows, key=lambda row: abs(row["difference_ps"]) / row["allowed_ps"])
                regions = sorted({region for row in rows for region in row["region"].split("/")})
                print(f"solve form {corner}: the extended form against the solver at {len(rows)} points, bound "
                      f"{bounds.integrator_bound()}, worst {top['table']} at {top['slew_ns']:g} ns, {top['load_pf']:g} "
                      f"pF with {top['difference_ps']:+.3f} ps of {top['allowed_ps']:.3f} ps allowed, crossings in "
                      f"regions {', '.join(regions)}", flush=True)
                for row in rows:
                    if not row["ok"]:
                        print(f"solve form {corner}: {row['cell']} {row['arc']} {row['table']} at {row['slew_ns']:g} ns, "
                              f"{row['load_pf']:g} pF: form {row['form_ps']:.2f} ps, solver {row['solver_ps']:.2f} ps, "
                              f"{row['difference_ps']:+.3f} ps against {row['allowed_ps']:.3f} ps allowed", flush=True)
                form_failed += [row for row in rows if not row["ok"]]
        if args.chain:
            rows = run_chain(kit, "tt", build=Path(args.build), workers=args.jobs)
            path = Path(args.build) / "report" / "chain_tt.csv"
            write(path, rows, CHAIN_COLUMNS)
            chain_rows = rows
            top = max(rows, key=lambda row: abs(row["law_error_pct"]))
            print(f"solve chain {CHAIN_CELL} tt: worst {top['quantity']} {top['law_error_pct']:+.2f} % with the laws, "
                  f"{max(abs(row['table_error_pct']) for row in rows):.2f} % at most with the DC tables; wrote {path}",
                  flush=True)
        if args.doc and gate_rows:
            corners = ", ".join(dict.fromkeys(row["corner"] for row in gate_rows))
            head = (f"<!-- Written by python -m plumbdelay solve --doc (make doc) from the run of {corners}"
                    f"{' with the chain check' if chain_rows else ''} {provenance.stamp()}. -->\n\n")
            Path(args.doc).write_text(head + DOC_TEXT.format(bound=bounds.arc_bound(),
                                                             integrator=bounds.integrator_bound())
                                      + summary(gate_rows, chain_rows))
            print(f"solve: wrote {args.doc}", flush=True)
        if integrator_failed:
            first = integrator_failed[0]
            raise GateError(f"the solver left the transient playback by more than {bounds.integrator_bound()} at "
                            f"{len(integrator_failed)} points, first {first['corner']} {first['quantity']} at "
                            f"{first['slew_ns']:g} ns, {first['load_pf']:g} pF, {first['input_edge']} input: "
                            f"{first['integrator_ps']:+.3f} ps")
        if form_failed:
            raise GateError(f"the extended form left the solver by more than {bounds.integrator_bound()} at "
                            f"{len(form_failed)} points")
        if failed:
            first = failed[0]
            raise GateError(f"solver gate missed at {len(failed)} points, first {first['corner']} {first['quantity']} "
                            f"{first['error_pct']:+.2f} % ({first['error_ps']:+.2f} ps) at {first['slew_ns']:g} ns, "
                            f"{first['load_pf']:g} pF, {first['input_edge']} input")
    except (GateError, KitError, NetlistError, caps.CapsError, characterise.CharError, devices.FitError,
            playback.PlaybackError, solver.SolverError, spice.SpiceError) as error:
        print(f"solve: {error}", file=sys.stderr)
        return 1
    return 0
