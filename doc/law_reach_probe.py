"""How close the smooth law family can come to a one-stage cell's DC current table at one point.

Run from the repository after `make doc` (which measures every stage state's DC current plane):

    .venv/bin/python doc/law_reach_probe.py CELL "ARC" TABLE SLEW_NS LOAD_PF CORNER

for example `sg13g2_nand3_1 "C to Y when A&B" fall_transition 0.3294 0.001 tt`. It takes the laws
that the split in doc/formula_misses.md uses for the stage (the stack's law fitted to its own DC
sweep, a lone device's smooth law), and prints the law's share at the point (the node equation
with the laws against the same equation with ngspice's DC current plane, on the same capacitance
plane) three ways:

1. with the laws as fitted;
2. with both laws refitted to the stage's DC current plane along the trajectories of every grid
   slew and load of the arc's pin, both input edges, every trajectory weighing the same (the
   weighting of plumbdelay/trajectory.py), with nothing else in the residual;
3. with both laws refitted to the point's own trajectory alone.

The second is the best that one pair of laws per stage state and corner can do at the point while
it serves the whole grid with this weighting; the third is the best at the point alone. This is a
probe for the method's documentation and never part of CI.
"""
import sys
from pathlib import Path

import lmfit
import numpy as np

from plumbdelay import devices, formula, indexes, report, solver, states, trajectory
from plumbdelay.kit import Kit

BUILD = Path("build")


def main(cell, arc_label, table_name, slew_ns, load_pf, corner_name):
    slew_ns, load_pf = float(slew_ns), float(load_pf)
    kit = Kit()
    corner = kit.corner(corner_name)
    header = kit.header(corner)
    vdd = corner.vdd
    arc = next(a for a in states.arcs(kit, cell) if a.label == arc_label)
    output_edge = "rise" if "rise" in table_name else "fall"
    input_edge = "rise" if arc.edges[0] == output_edge else "fall"
    model = formula.ChainModel(kit, corner, cell, BUILD)
    links = model.links(arc, input_edge)
    if len(links) != 1:
        raise SystemExit(f"{cell} {arc_label}: {len(links)} stages, the probe takes one")
    link = links[0]
    table = report._table_current(kit, corner, cell, link.key, BUILD)
    plane = model.plane(link.key)
    on = model.network_law(link, link.turning_on, "extended", "direct")
    off = model.network_law(link, link.turning_off, "extended", "direct")
    nmos, pmos = (on, off) if link.turning_on.kind == "nmos" else (off, on)
    node = solver.Node(vdd, table, plane.coo, plane.coi)

    def last_level(edge):
        levels = formula.output_levels(vdd, formula.shares(header, edge), edge == "rise")
        return min(levels) if edge == "rise" else max(levels)

    def region(points):
        """The stage's region over (input edge, slews in s, loads in F) sets."""
        parts, count = [], 0
        for edge, slews, loads in points:
            shares = formula.shares(header, edge)
            ramps = np.asarray(slews) * shares["derate"] / shares["span_in"]
            vin, vout, dt, point = trajectory.samples(node, loads, ramps, edge == "rise", last_level(edge))
            parts.append((vin, vout, dt, point + count))
            count += ramps.size
        vin, vout, dt, point = (np.concatenate(values) for values in zip(*parts))
        return trajectory.gather(cell, link.key, "", table, vin, vout, trajectory.point_weights(dt, point, count),
                                 count)

    def share(n, p):
        law_node = solver.Node(vdd, solver.LawCurrent(n, p, vdd), plane.coo, plane.coi)
        shares = formula.shares(header, input_edge)
        ramp = slew_ns * header.time_unit * shares["derate"] / shares["span_in"]
        rising = input_edge == "rise"
        levels = list(formula.output_levels(vdd, shares, rising))
        found = {}
        for name, where in (("table", node), ("law", law_node)):
            times = solver.transient(where, load_pf * header.cap_unit, ramp, rising, levels)
            found[name] = (times[levels[2]] - shares["delay_in"] * ramp if table_name.startswith("cell_")
                           else abs(times[levels[1]] - times[levels[0]]))
        return 100 * (found["law"] - found["table"]) / found["table"]

    def refit(target):
        params = lmfit.Parameters()
        devices._smooth_parameters(params, "nmos_", nmos, vdd)
        devices._smooth_parameters(params, "pmos_", pmos, vdd)

        def residual(p):
            values = p.valuesdict()
            net = devices._net(devices._law(values, "nmos_"), devices._law(values, "pmos_"), vdd)
            return np.sqrt(target.weight) * target.errors(net)
        values = lmfit.minimize(residual, params, method="least_squares").params.valuesdict()
        return devices._law(values, "nmos_"), devices._law(values, "pmos_")

    grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
    slews, loads = np.meshgrid(np.array(grid.slews) * header.time_unit, np.array(grid.loads) * header.cap_unit,
                               indexing="ij")
    whole = region([(edge, slews.ravel(), loads.ravel()) for edge in ("rise", "fall")])
    own = region([(input_edge, [slew_ns * header.time_unit], [load_pf * header.cap_unit])])
    label = f"{cell} {link.key} {corner.name} {table_name} at {slew_ns:g} ns, {load_pf:g} pF"
    net = devices._net(nmos, pmos, vdd)
    print(f"{label}: laws as fitted: RMS along the grid's trajectories {100 * whole.weighted_rms(net):.2f} %, "
          f"along the point's own {100 * own.weighted_rms(net):.2f} %, law's share {share(nmos, pmos):+.2f} %")
    n, p = refit(whole)
    net = devices._net(n, p, vdd)
    print(f"{label}: refitted to the grid's trajectories: RMS {100 * whole.weighted_rms(net):.2f} % (worst "
          f"{100 * whole.worst(net):.2f} %), law's share {share(n, p):+.2f} %")
    n, p = refit(own)
    net = devices._net(n, p, vdd)
    print(f"{label}: refitted to the point's own trajectory: RMS {100 * own.weighted_rms(net):.2f} %, law's share "
          f"{share(n, p):+.2f} %")


if __name__ == "__main__":
    main(*sys.argv[1:])
