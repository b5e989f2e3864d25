# Switching trajectories of the plain inverter stages over their cell's grid
#
# The pair fit holds the laws to the DC current that each stage conducts where its output moves. The
# region is found by integrating the node equation with the stage's own DC current plane and
# capacitance plane at every grid slew and load of the cell, for both input edges, and binning the
# time spent over (V_IN, V_OUT). Every trajectory weighs the same, so the slow inputs, whose
# trajectories last longest, do not drown the fast ones.
from dataclasses import dataclass

import numpy as np

from plumbdelay import caps, chains, devices, formula, indexes, solver, states

# Fixed steps of the batch integrator over the ramp. The region only needs where the output runs,
# not its crossing times to a tenth of a picosecond, so fewer steps than the solver's own serve.
RAMP_STEPS = 400

# A trajectory starts where the output has moved this share of VDD from its rail: before that the
# stage sits at its DC level, where both currents are tiny and the time spent tells nothing of the
# switching.
START_SHARE = 0.01

# Bin width in volts on both axes
BIN = 0.01

# An error is relative to the table's current, or to this share of the plane's full current where the
# current is smaller, so the region near the output's rails, where the net current passes zero, does
# not dominate the residual.
FLOOR_SHARE = 0.02

class TrajectoryError(RuntimeError):
    pass


def pair_label(stage):
    """The label of a plain stage's device pair, as the fit stage names it (nMOS+pMOS)."""
    if not caps.plain(stage):
        raise TrajectoryError(f"stage {stage.output} of {stage.cell} is not one nMOS and one pMOS")
    sizes = {device.kind: devices.Size(device.kind, device.w, device.l, device.ng, ()) for device in stage.devices}
    return devices.Pair(sizes["nmos"], sizes["pmos"]).label


def samples(node, loads, ramps, rising, last_level, steps=RAMP_STEPS):
    """Points (V_IN, V_OUT) that the output passes, the time spent at each and the trajectory it
    belongs to, from where the output has moved START_SHARE of VDD until it passes last_level.

    Over the ramp the batch integrator gives the output at fixed shares of each ramp, and each step
    spends ramp / steps. After the ramp the input is still, and the settle integral's nodes give the
    time spent on each part of the remaining swing.
    """
    loads = np.asarray(loads, dtype=float)
    ramps = np.asarray(ramps, dtype=float)
    vdd = node.vdd
    batch = solver.ramp_batch(node, loads, ramps, rising, steps)
    sign = -1.0 if rising else 1.0
    vin = solver.input_level(vdd, batch.shares, 1.0, rising)

    # over the ramp: midpoints of each step, from the start share to the last level
    volts = 0.5 * (batch.volts[1:] + batch.volts[:-1])
    levels = 0.5 * (vin[1:] + vin[:-1])
    moved = sign * (volts - batch.volts[0]) >= START_SHARE * vdd
    before = sign * (volts - last_level) <= 0
    keep = moved & before
    count = volts.shape[1]
    point = np.broadcast_to(np.arange(count), volts.shape)
    found_vin = [np.broadcast_to(levels[:, None], volts.shape)[keep]]
    found_vout = [volts[keep]]
    found_dt = [np.broadcast_to(ramps / steps, volts.shape)[keep]]
    found_point = [point[keep]]

    # after the ramp, the points that have not yet passed the last level, at the settle integral's nodes
    end = batch.volts[-1]
    rest = sign * (end - last_level) < 0
    if rest.any():
        first = batch.volts[0][rest] + sign * START_SHARE * vdd
        start = np.minimum(end[rest], first) if rising else np.maximum(end[rest], first)
        settle, half, terms = solver.settle_terms(node, loads[rest], start, last_level, rising)
        found_vin.append(np.full(settle.size, vdd if rising else 0.0))
        found_vout.append(settle.ravel())
        found_dt.append((half[None, :] * terms).ravel())
        found_point.append(np.broadcast_to(np.nonzero(rest)[0][None, :], settle.shape).ravel())
    return (np.concatenate(found_vin), np.concatenate(found_vout), np.concatenate(found_dt),
            np.concatenate(found_point))


def point_weights(dt, point, count):
    """Weights that sum to one over each trajectory's samples and weigh every trajectory the same."""
    dt, point = np.asarray(dt, dtype=float), np.asarray(point)
    totals = np.bincount(point, weights=dt, minlength=count)
    if np.any(totals <= 0) or totals.size != count:
        empty = np.nonzero(totals <= 0)[0]
        raise TrajectoryError(f"trajectories {empty.tolist()} hold no sample")
    return dt / totals[point] / count


def binned(vin, vout, weight, step=BIN):
    """Weights summed into bins of step volts on both axes, as the bins' centres and their weights."""
    i = np.floor(np.asarray(vin) / step).astype(int)
    j = np.floor(np.asarray(vout) / step).astype(int)
    keys, inverse = np.unique(np.stack([i, j]), axis=1, return_inverse=True)
    sums = np.bincount(inverse.ravel(), weights=weight)
    return (keys[0] + 0.5) * step, (keys[1] + 0.5) * step, sums


@dataclass
class Region:
    """The bins that one stage state's trajectories cross, with their weights (summing to one), the
    stage's DC current there and the scale each error is taken relative to."""
    cell: str
    key: str
    pair: str
    vin: np.ndarray
    vout: np.ndarray
    weight: np.ndarray
    current: np.ndarray
    scale: np.ndarray
    trajectories: int

    def errors(self, net):
        """Relative error of a net current law (vin, vout) -> A into the output at every bin."""
        return (np.asarray(net(self.vin, self.vout)) - self.current) / self.scale

    def weighted_rms(self, net):
        return float(np.sqrt(np.sum(self.weight * self.errors(net) ** 2)))

    def worst(self, net):
        return float(np.max(np.abs(self.errors(net))))


def gather(cell, key, pair, table, vin, vout, weight, trajectories, floor_share=FLOOR_SHARE):
    """A region from weighted samples and the stage's DC current plane."""
    centre_in, centre_out, sums = binned(vin, vout, weight)
    full = float(np.max(np.abs(table.values)))
    if not np.isfinite(full) or full <= 0:
        raise TrajectoryError(f"{cell} {key}: the DC current plane holds no current")
    current = np.asarray(table(centre_in, centre_out), dtype=float)
    scale = np.maximum(np.abs(current), floor_share * full)
    return Region(cell, key, pair, centre_in, centre_out, sums / sums.sum(), current, scale, trajectories)


def _uses(kit, cell, corner, build):
    """Each plain stage state of a cell with its (input edge, slews, loads) sets: the grid's slews and
    loads of the arc's pin where the stage drives the output, and the grid's slews with the input
    capacitance of the following stage where it drives another stage."""
    found = {}
    planes = {}

    def plane(key):
        if key not in planes:
            planes[key] = caps.load_plane(corner.name, cell, build, corner.vdd, stage=key)
        return planes[key]

    header = kit.header(corner)
    for arc in states.arcs(kit, cell):
        grid = indexes.grid_for(kit, cell, corner.name, arc.pin)
        slews = np.array(grid.slews) * header.time_unit
        for input_edge in ("rise", "fall"):
            links = chains.chain(kit, cell, arc, input_edge)
            for number, link in enumerate(links):
                if not caps.plain(link.stage):
                    continue
                if number + 1 < len(links):
                    following = links[number + 1]
                    loads = (caps.input_capacitance(plane(following.key), following.input_edge),)
                else:
                    loads = tuple(np.array(grid.loads) * header.cap_unit)
                uses = found.setdefault(link.key, (link, set()))[1]
                uses.update((link.input_edge, float(slew), float(load)) for slew in slews for load in loads)
    return found, plane


def cell_regions(kit, corner, cell, build):
    """The region of every plain stage state of a cell at one corner; a missing or garbled current
    or capacitance plane raises an error naming the cell and the stage state."""
    header = kit.header(corner)
    found, plane = _uses(kit, cell, corner, build)
    regions = []
    for key, (link, uses) in found.items():
        try:
            table = caps.load_current(corner.name, cell, build, corner.vdd, stage=key)
            stage_plane = plane(key)
        except caps.CapsError as error:
            raise TrajectoryError(f"{cell} {key}: {error}") from None
        node = solver.Node(corner.vdd, table, stage_plane.coo, stage_plane.coi)
        parts = []
        count = 0
        for input_edge in ("rise", "fall"):
            picked = sorted(use for use in uses if use[0] == input_edge)
            if not picked:
                continue
            shares = formula.shares(header, input_edge)
            rising = input_edge == "rise"
            levels = formula.output_levels(corner.vdd, shares, rising)
            last = min(levels) if rising else max(levels)
            ramps = np.array([slew for _, slew, _ in picked]) * shares["derate"] / shares["span_in"]
            loads = np.array([load for _, _, load in picked])
            try:
                vin, vout, dt, point = samples(node, loads, ramps, rising, last)
            except (TrajectoryError, solver.SolverError) as error:
                raise TrajectoryError(f"{cell} {key} {input_edge} input: {error}") from None
            parts.append((vin, vout, dt, point + count))
            count += len(picked)
        vin, vout, dt, point = (np.concatenate(values) for values in zip(*parts))
        weight = point_weights(dt, point, count)
        regions.append(gather(cell, key, pair_label(link.stage), table, vin, vout, weight, count))
    return regions


def pair_regions(kit, corner, cells, build):
    """Regions of every plain stage state of the cells, by pair label."""
    by_pair = {}
    for cell in cells:
        for region in cell_regions(kit, corner, cell, build):
            by_pair.setdefault(region.pair, []).append(region)
    return by_pair
