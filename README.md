# plumbdelay

plumbdelay tests an analytic gate-delay method against ngspice on the IHP SG13G2 kit and writes
the results as NLDM Liberty. The method under test is the one of *Estimation of Propagation Delay
Considering Short-Circuit Current for Static CMOS Gates* (IEEE Transactions on Circuits and
Systems I, 1998): n-th power law devices, a piecewise-linear short-circuit pulse, coupling
through the gate-to-drain capacitance and a three-region solution for the time the output
crosses a level. `doc/method.rst` writes the method out.

Each cell is characterised twice. The spice variant holds direct ngspice runs of the kit's
transistor netlist at every point of the index grid, driven by a driver waveform (below). The
formula variant holds the method, evaluated from device laws and capacitance planes that the bench
fits and measures in ngspice itself, with four effective parameters per arc calibrated at nine
points off the grid. The method takes a straight input ramp, so the formula variant is held to
direct runs of the same grid under that ramp, and its difference from them is the method's error.
Both are written with the same Liberty writer. No
table value is taken from the kit's shipped Liberty, whose header, thresholds and index grids are
read and matched.

## Setting up and running

You need the machine's tools on `PATH` (`ngspice`, `sta`, `yosys` and `signoff`) and the kit in
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Two commands do everything else:

| Command | What it does |
|---|---|
| `make` | installs the Python packages into `.venv` if they are missing, then runs every stage and writes the libraries and the report |
| `make check` | runs `make`, then the tests (`pytest`, in two shares) and `signoff run` for both variants side by side (`make test` runs the tests alone) |

`.ci/run` installs the system packages it needs (Debian's `python3-venv` among them when `python3 -m
venv` cannot run) and calls `make check`. On a clean clone pinned to two CPUs with `taskset -c 0,1`
and an empty `HOME`, it passed in 49.5 minutes at commit 943aaf2 on 2026-12-23, with both variants
over all six cells at three corners; `make bench-char` ran on the other six CPUs for its first 18
minutes. Its two test shares took 4.6 and 5.0 minutes side by side with signoff. In that run the
characterisation took 21.1 core-minutes of ngspice under the straight ramp (5,230 points,
16,660,530 time points) and 27.3 under the driver waveform (the same points, 21,242,110 time
points). Before the driver waveform, 449613e passed in 32.4 minutes earlier that day with nothing
else running, and 77879b2 in 50.8 minutes on 2026-12-22 with 30.1 core-minutes for the ramp's time
points alone. Run times vary by up to 2 times from day to day on these machines (89e56b2 took 61.9
minutes on 2026-12-22, past the specification's 60, with its characterisation 26 % slower for the
same time points), so compare time points or runs of one day. The caps stage's planes of every
stage state at three corners take about 103 s of ngspice CPU time (86b5ead, pinned to two CPUs with
two workers). The Python packages are pinned in `pyproject.toml` to the versions that `make`
installed on 2026-12-20 (numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, matplotlib 3.11.2, lmfit 1.3.4,
liberty-parser 0.0.29, pytest 9.2.0). Change a pin on purpose and run `make check` after it.

The Makefile takes `CORNERS` (default `tt ss ff`) and `CELLS` (default all six cells) for the
characterisation, the calibration and both variants. The fit, the series stacks and the capacitance
planes always cover every device and stage of the library's six cells, and the class report covers
all six at `CLASS_CORNERS` (default `tt`). Four targets are never part of CI. `make grids` probes
the centre of every grid cell of the cells in `GRID_CELLS` and rewrites their committed grids in
`grids/`. `make doc` rewrites the committed summaries `doc/fit_summary.md`, `doc/method_error.md`,
`doc/solver_gate.md` and `doc/formula_misses.md` (the split of every left-out formula cell's worst
point) from your build at every corner. `make bench-solver` prints the solver's speed and the
ngspice time of a gate point and of the caps stage. `make bench-char` holds the characterisation's
time step against a fine one and prints the ngspice cost of the whole spice characterisation.

## Stages

Each stage is a module with a command, `python -m plumbdelay STAGE`, and writes under `build/`.

| Stage | Writes | What it does |
|---|---|---|
| `kit` | `build/kit/` | corners from `cornerMOSlv.lib` and the specification, the kit Liberty header, index grids, LEF areas and netlist topology |
| `fit` | `build/fit/CORNER/devices.csv`, `pairs.csv` | one ngspice DC session per corner for every device of the library's cells, the hard-threshold law per device, the smooth law per stage pair held to its transfer curve and to the DC current planes of its plain stages along the switching trajectories of the cells' grids, residuals per region and along those trajectories, V_M and gain errors, the core-minutes of the fits, and a plot of each pair's transfer curves in `build/report/` |
| `playback` | `build/report/playback_CORNER.csv` | every stage pair's inverter with the fitted laws as B sources, against its transistors and the Python law |
| `stacks` | `build/stack/CORNER/laws.csv`, `build/report/stacks_CORNER.csv` | every series stack of the cells in every state an arc needs, reduced to one equivalent device from the fitted laws with body effect, against a fit to the stack's own DC sweep; fails past 16 % at VGS = VDS = VDD |
| `caps` | `build/cap/CORNER/CELL.csv`, `CELL.KEY.plane.csv`, `CELL.KEY.current.npz` | pin capacitance by charge over swing, and for every stage state (KEY names the stage output, the moving input and the static inputs, for example `Y.A.B_C`) the two-port capacitance plane over V_IN and V_O, checked against charge over swing where the stage has no internal net; with `--plain-current` (as `make` runs it) the DC current plane of every plain inverter stage (one nMOS and one pMOS), which the fit reads, and without it of every stage state; `--compare FOLDER` holds the planes to an earlier build within 0.5 % an entry |
| `solve` | `build/report/solver_CORNER.csv`, `chain_tt.csv` | the node equation with the fitted laws against ngspice at nine points of sg13g2_inv_2's template, both edges, which enter no fit's residuals (the fits are made to DC sweeps and DC current planes alone, the latter along trajectories at the grid's slews and loads, which include these points, and the pair fit's V_M and gain bounds were set from this gate's result at ss, 2.5 ns and 1 fF), failing past 5 % or 2 ps; the same equation played back in ngspice (laws as B sources, planes as table models), which the solver must meet within 0.25 % or 0.1 ps; with `--chain` also sg13g2_buf_8 as two coupled stages, reported |
| `characterise` | `build/char/CORNER/CELL.csv`, with `--shape driver` `build/char-driver/CORNER/CELL.csv` | direct ngspice runs of every arc and sensitising state over the committed grid, one transient per input edge from its DC state, under the straight ramp or (`--shape driver`) the driver waveform, with the input's charge (over the ramp, or to the input's delay threshold under the driver waveform) and the internal energy of each edge, cached under `build/cache/` with the output's rail levels, so a cache hit meets the same rail and slew checks as a new run; prints the ngspice core-minutes and time points per cell; `make` runs both shapes |
| `leakage` | `build/char/CORNER/CELL.leakage.csv` | one ngspice session per cell with an operating point for every input state, the power that the supply and the high inputs' sources give, in the kit's `leakage_power_unit` |
| `pins` | `build/char/CORNER/CELL.pins.csv`, with `--shape driver` `build/char-driver/CORNER/CELL.pins.csv` | the pin capacitance in every state of the other inputs, by the definition of the shape (below): a state that switches no output runs at the first, middle and last slew of the pin's grid with its smallest load, and a sensitising state takes the median of the characterisation of the same shape |
| `calibrate` | `build/cal/CORNER/CELL.csv` | four effective parameters per arc, state and input edge, fitted to ngspice at nine training points off the grid, one fit a task in the process pool; prints the core-minutes of the fits and of ngspice |
| `liberty` | `build/lib/VARIANT/CORNER/` | `CELL.lib`, one Liberty library per cell and corner (library `plumbdelay_VARIANT_CORNER_CELL`: the corner's header with the templates of that cell's tables, then the cell), the header `header.lib.part`, and the merged library `plumbdelay_VARIANT_CORNER.lib`, which holds the same cell groups under one header; `liberty read` then reads every one of these files in OpenSTA on its own and fails on a crash, an error or a warning |
| `paths` | `build/timing/VARIANT/CORNER/`, `build/report/paths_VARIANT_CORNER.csv`, `mapping_VARIANT_CORNER.csv` | the four designs in `synth/` mapped onto every merged library with Yosys, the paths of `sta/paths.toml` timed in OpenSTA from the tables and again from the SDF it writes, and each path's fan-out cone of the mapped netlist run in ngspice; fails past 10 % on any path delay (15 % on the gate-loaded class), on any OpenSTA warning and on an SDF that reads back differently |
| `config` | `signoff/formula.toml` | a lib for each corner whose formula library holds an accepted cell and maps a design |
| `classes` | `build/report/classes_CORNER.csv`, `classes_summary.md` | both forms against ngspice at a three by three sample of every arc, state and edge of the six cells, summarised per cell class |
| `report` | `build/report/` | fit residuals, transfer curves, the three forms against the direct runs at every grid point of every cell, by cell class in `formula_classes_CORNER.md`, the split of the one-stage cells' worst points into law and form, the calibration; with `--split FILE`, the split of every left-out formula cell's worst point |
| `energy` | `build/report/energy_inv_2_CORNER.csv` | sg13g2_inv_2 at every grid point: the published form's short-circuit energy P_S of each input edge and its cycle energy (both P_S plus (C_O + 2 C_GD) V² from the planes) beside the internal energy of the direct runs under the straight ramp, reported and never a pass mark |
| `deckdiff` | `build/report/deck_difference.csv` | signoff's on-grid delay and slew items of the spice library against the tables, failing past 0.15 of the arc bound (0.75 % or 0.3 ps) unless `signoff/pending` lists the item with a `tool:` reason |
| `report --reference FOLDER` | `build/report/reference_VARIANT_CORNER.csv`, `reference_cells_VARIANT_CORNER.csv` | from signoff's `models/reference.CORNER.csv`, the median error against the kit's tables per cell and corner, and every arc (one table of one timing group) whose median is above 25 % |
| `formula` | (prints) | delay and slew of one point, for example `--slew 0.6408 --load 0.0648 --form extended` |

Sensitising states come from the netlist's conducting paths. Delay and slew are measured at the
header's thresholds. The input edge takes one of two shapes (`characterise.SHAPES`), each
stretched so that it passes the slew thresholds in the table slew times `slew_derate_from_library`:

- the straight ramp, which the method takes and the formula variant is held to;
- the driver waveform, with which the spice library is made and timed. It is a fixed shape, in
  units of its 20 to 80 % time: 2 % at 0.2, 10 % at 0.39, 50 % at 1.0, 80 % at 1.57, 95 % at 2.12
  and the rail at 3.0 (`characterise.DRIVER`, 15 points). It was rounded from the recorded edges of
  the nets along the six-stage path of `loaded` (Timed paths, below) at tt, ss and ff. Its first
  half is steeper than a ramp's and its tail after 80 % longer, as the edge of a net that drives
  gates is. The spice library writes it as its `normalized_driver_waveform`, and
  `signoff/spice.toml` gives it to signoff as `[models] waveform`.

## The spice library

Each arc and sensitising state runs in one ngspice session per worker, which loops over its share
of the grid points with `alter`, so the models load once. Each point runs two transients, one for
the rising and one for the falling input, and each starts from the DC operating point with the
input at its level before the edge. A falling input run right after a rising one in the same
transient finds a stack's inner node where the rising edge left it, because the device that passes
the far rail stops near its threshold and only leakage moves the node on. At sg13g2_a21oi_1 A2 to Y
rise (A1 high, B1 low), ss, 640.8 ps and 6.6 fF that read the delay 2.3 % fast, and at
sg13g2_mux2_1 A0 to X fall (A1 and S low), tt, 2.5074 ns and 1 fF the transition 8.1 % fast
(`tests/test_dc_start.py`, against a deck of the test's own). From the DC state the first point
reads 328.2 ps, where signoff's own run read 328.1 ps and the shared transient 320.3 ps.

Each transient ends a settle window after its input has settled, at the ramp's end or where the
driver waveform is within 2 % of its rail: 0.35 ns plus 15 predicted output slews of the
network that turns on at the output for that edge (the predicted slew is given below). A window
from the driver waveform's end ran 15 % more time points in a scratch run of sg13g2_inv_2 at tt and
moved the internal energy by 0.5 % at most. The output
must then be within 2 % of its rail, and before the edge too, or the point is refused and nothing
is cached. The window was sized from a scratch run of every arc-state at tt, ss and ff at the
corners and centre of its committed grid, which measured when the output last entered the 2 % band.
The slowest was sg13g2_a21oi_1's rising output at ss, 18.6 ps and 0.3 pF, 8.65 ns after the ramp
against a window of 12.95 ns, and no point came closer than 1.5 times its need. At the largest
loads the measured slew lies 1.5 to 5 times above the prediction, which the factor of 15 covers.

The largest time step of a transient is a fiftieth of the ramp of its slew (under either shape), capped at 1 ps, or a fortieth of
the predicted output slew where that is larger, times 0.927051 to keep steps off the ramp's
corners. The predicted slew is 0.7 ns/pF times the load times the path scale, which is the L/W of
the network that turns on at the output in that arc, state and input edge against sg13g2_inv_2's,
so each of the two transients of a point has its own step and window. sg13g2_a21oi_1 B1 with A1
and A2 low falls through XN0 alone, so its rising input's scale is 2.0 although the cell's weakest
path has 4.0, and sg13g2_nand3_1's rising input falls through a stack of 6.0 while its falling
input rises through 2.0. `make bench-char` runs the
first arc-state of every cell and the states a21oi_1 B1 (!A1&!A2) and mux2_1 S (A0&!A1) at a
spread of 20 points from 18.6 ps to 2.5 ns and 1 fF to 0.6 pF (2.4 pF for buf_8), with this step
and with a four-hundredth of the ramp capped at 0.5 ps. It fails past 0.3 % or 0.1 ps on any delay
or transition, and `tests/test_step.py` holds a21oi_1 B1, mux2_1 A0 and mux2_1 S at 18.6 ps with
129.6 fF and 174 ps with 0.6 pF, at tt and ff, to the same bound. `python -m plumbdelay bench-char
--no-full --shape driver` at commit 943aaf2 (2026-12-23) held the same step under the driver
waveform within 0.43 of that bound on all 24 arc-states at tt, ss and ff (mux2_1 S, tt, 96.6 ps
and 1 fF, +0.223 %), at 3,102 to 3,823 time points a point against 29,596 to 84,391 at the fine
step; `tests/test_step.py` runs the ramp alone.

Each pin pair with one sensitising state gets one timing group without `when`, as the kit writes
it. A pin pair with several gets a group per state with `when` and `sdf_cond`, and a default group
whose four tables are each the pointwise maximum over the states, so the default has no step where
two states swap rank. Its `timing_sense` is the states' own, or `non_unate` where they differ
(mux2_1 S). Pin `capacitance` is written with `rise_capacitance` and `fall_capacitance` beside
it. For each edge it is the mean over every state of the other inputs. A sensitising state gives
the median over the points of the committed grid in the arc runs, and a state that switches no
output (sg13g2_nand3_1 A with B low) the median of the `pins` stage's runs at three slews. A pin of
a multi-input cell reads 2 to 22 % less than the mean over its sensitising states alone, because
the output does not move and the Miller charge is absent.

In the spice library the capacitance of an edge is the charge that the source gives until the
input passes its delay threshold (50 %), over the voltage it has moved by then: the load that a
driver sees up to its own delay threshold, since most of a switching gate's Miller charge arrives
after it. sg13g2_inv_2 A at tt reads 5.09 fF rising and 4.87 fF falling, against 6.66 and 6.48 fF
as the charge over the whole ramp. `tests/test_shapes.py` holds this figure to a second
simulation: sg13g2_inv_2 driving the A pins of four sg13g2_inv_2 at 96.6 ps, against a copy
driving a linear capacitor of four times the pin capacitance at that point, agree within 0.6 %
in delay (5 % allowed); a capacitor of the charge over the whole swing read the delay 16 % long.
signoff compares pin capacitance with the charge over the whole swing, so `signoff/spice.toml`
names the definition in `[models] differs` and signoff does not compare it.

The formula library, which is made with the straight ramp, writes the charge over the ramp, over
the swing. It is taken over the ramp alone, because at a fast input the driven cell switches after
the ramp. At a slow ramp it matches the caps stage's charge to the settled state within 0.03 % for
sg13g2_inv_2 (`tests/test_characterise.py`), and at 18.6 ps with 0.3 pF it is about 28 % lower.

Each transient integrates the current of the one supply source from the start of the input edge to the
end of the settle window. The arc deck ties the cell's VDD and every side input held high to that
source, as the leakage does. On an arc whose stack has internal nodes, the charge that those nodes
exchange with the gates of the high side inputs is therefore booked to the edges: the falling
output's energy takes it and the rising output's gives it back, so only the sum of the two edges is
the cell's own (sg13g2_nand3_1 C to Y with A&B at tt, 18.6 ps and 1 fF under the driver waveform:
4.608 fJ falling and 5.307 fJ rising, 9.915 fJ for both, in `build/char-driver/tt/sg13g2_nand3_1.csv`
of the characterise stage run by hand at commit 943aaf2 on 2026-12-23), and `rise_power` or `fall_power` of a stacked arc alone is not the energy that the
cell's own supply gives in that edge. The internal energy of an edge is that energy, less the
leakage of the state before
the edge until the output crosses and of the state after it from then, less C V² of the load when
the output rises, since that charge comes from the supply and STA counts it as switching power.
It is written in `internal_power` groups per related pin, `rise_power` for the rising output and
`fall_power` for the falling one, in the energy unit of the header (capacitance unit times voltage
unit squared, 1 pJ), laid out as the timing groups: one group where the pin pair has one state, else
one per state with `when` and a default group of the mean over the states. The energy of a
falling output is often negative at fast inputs (sg13g2_inv_2 at 18.6 ps and 1 fF: -2.87 fJ),
because the input's edge pushes the pMOS gate's charge back into the supply. The leakage current
is read at the transient's operating point, because the current just before the ramp rings by some
hundred pA in the first time steps. `tests/test_power.py` holds sg13g2_inv_2 at tt, 18.6 ps and
1 fF under the ramp against one transient of both edges of its own deck (7.302 against 7.302 fJ rising, -2.872
against -2.872 fJ falling) and recomputes one entry from the supply charge in its cache entry.

Leakage is the power that every source gives at the operating point of each input state, the
supply's current times VDD plus each high input's current times VDD, written as one
`leakage_power` group per state with `when` over the inputs. A high input's gate current flows to
VSS through the cell and comes from the driving cell's supply, and at ff it is most of some states
(sg13g2_nor2_2 A&B, 502 of 515 pW), so it is counted as signoff's runs and the kit's Liberty count
it. `cell_leakage_power` is the mean over the states, as the kit's Liberty gives it (sg13g2_inv_2
at tt: 126.0 pW, the mean of 164.8 and 87.1). `tests/test_leakage.py` holds sg13g2_inv_2 at tt
against the off device's current from the fit's DC sweep plus the on device's gate current.

The formula variant evaluates the extended form (the node equation over the ramp with the fitted
laws and the capacitance planes, then the integral of C dV / I after it) with each arc's
calibration. `doc/method.rst` gives the forms and what each neglects. An arc is evaluated stage by
stage along the chain that its input edge switches (`chains`), each stage's output slew passed on
as the next stage's input slew and the next stage's input capacitance as its load. A series stack
is one equivalent device reduced from the fitted devices (`stacks`). The calibration of an arc,
state and input edge applies to every stage of its chain: the drive and threshold of the device
that each stage's edge turns on, its output conductance, and each stage's capacitance plane. The
formula cells take the same timing groups, `when`, `sdf_cond` and default group as the spice
cells, and the same leakage; their pin capacitance and internal power are the direct runs' under
the straight ramp, because the method under test is a delay method and takes a ramp.

A formula cell is written only when every entry of its tables lies within 2.75 % or 1.1 ps of the
direct run under the straight ramp at the same grid point. These figures are 0.55 of the specification's arc bound (5 % or
2 ps). Interpolation between grid points gets 0.3 of it (1.5 % or 0.6 ps), and the difference
between these decks and signoff's own runs the remaining 0.15. The acceptance is taken on the
committed grid first. A cell that passes is then refined on the formula's own curvature, one index
per pin over its states and default group as the spice grids are, at most 10 added points per
axis, and must meet the interpolation share at every cell centre. A cell is left out and listed in
`build/report/left_out_formula_CORNER.csv` with its reason and worst point when any arc misses the
acceptance, ends its calibration at a range edge, keeps an interpolation miss above the share after
refinement, or lacks a characterisation point of its committed grid.

Every characterised cell needs a committed grid in `grids/CORNER/CELL.toml` for each input pin.
`make grids` refines one index per cell, input pin and corner, starting from the kit's grid, until
bilinear interpolation of every table of the pin's states and of its default group meets 0.6 of the
arc bound (3 % or 1.2 ps) at every cell centre. sg13g2_inv_2's grids were refined to the formula's
tighter share and are kept. A missing file or pin, a file refined to a looser share than 3 % or
1.2 ps, or a pin whose remaining miss is above its share stops the stage with the file and pin
named. Only `make grids` starts from the kit's own grid.

## Timed paths

Four small designs are mapped onto every library that `make` writes, and OpenSTA's path delays
through them are held to ngspice runs of the same mapped netlist: within the specification's 10 %
for `slice` and `chain`, and within 15 % for the class of paths through gate-loaded nets, `loaded`
and `fanout` (`gate_loaded` in `sta/paths.toml`; the measured reason for the wider bound is in
`doc/method.rst`, Timed paths through gate-loaded nets).

| Design | Source | Mapped by | Paths |
|---|---|---|---|
| `slice` | `synth/slice.v`, a half adder with a carry in, a two-bit equality, a select and a three-input NAND | `synth/map_slice.tcl`: `synth`, then `abc -liberty` | c to carry through sg13g2_a21oi_1 B1 with A1 and A2 low, s to sel through sg13g2_mux2_1 S, a0 to nz through sg13g2_nand3_1, a0 to sum0 through sg13g2_nor2_2, b1 to eq |
| `chain` | `synth/chain.v`, inverters with a fanout of three and buffers | `synth/map_chain.tcl`: the techmap alone | a to y, a to w, b to z |
| `loaded` | `synth/loaded.v`, in the kit's cells: five two-stage paths (sg13g2_inv_2 into one pin of the cell, whose output drives three fan-out gates), a six-stage path and a five-inverter path into sg13g2_buf_8 | `synth/map_netlist.tcl`: flatten, no mapping | i1 to y1 through sg13g2_a21oi_1 B1 (A1 low, A2 high), i2 to y2 through sg13g2_nand3_1 A (B, C high), i3 to y3 through sg13g2_inv_2, i4 to y4 through sg13g2_nor2_2 A (B low), i7 to y7 through sg13g2_mux2_1 S (A0 low, A1 high); i5 to y5 through sg13g2_buf_8, sg13g2_mux2_1 A0 (S low, A1 high), sg13g2_a21oi_1 B1 (A1 low, A2 high), sg13g2_nand3_1 C (A, B high), sg13g2_nor2_2 A (B low) and sg13g2_inv_2, each net between them with three fan-out gates; i6 to y6 through five sg13g2_inv_2 at a fan-out of four and sg13g2_buf_8 |
| `fanout` | `synth/fanout.v`: six sg13g2_inv_2 at a fan-out of four | `synth/map_netlist.tcl` | a to y |

ABC refuses a library without an inverter and a buffer, and a library of one cell class such as
sg13g2_inv_2 alone. Where a library lacks sg13g2_inv_2 or sg13g2_buf_8, the mapping library in
`build/timing/` is a copy of it with stand-in cells for ABC, and `synth/supply.v` then replaces the
stand-ins with sg13g2_nor2_2 with B tied low for NOT and two such NOTs, or two sg13g2_inv_2, for
BUF. The chain design is written in the stand-in cells and mapped by the same techmap, because ABC
would remove its buffers. Whether a library maps a design is decided by running Yosys, and
`build/report/mapping_VARIANT_CORNER.csv` gives Yosys's reason where it does not. Only a failure in
ABC, or a cell left in the netlist that the library lacks, counts as a design the library cannot
map. Any other Yosys error stops the stage. Without
sg13g2_nor2_2 the slice does not map, because ABC builds no two-input AND or OR from the other
cells without tying their spare inputs.

Each path runs from one input to one output with every other input held at the level that
`sta/paths.toml` gives. OpenSTA is told the same with `set_case_analysis`, and
`sta_cond_default_arcs_enabled 0` leaves only the `when` arcs of the held state (`sta/paths.tcl`).
OpenSTA 3.1.0 still merges the transitions of the arcs that the held inputs disable into the
output's slew, so sg13g2_a21oi_1 B1 with A1 and A2 low passed the A1&!A2 group's transition to
the next stage. `sta/paths.tcl` therefore also disables, with `set_disable_timing`, every edge
that OpenSTA reports as disabled by a constant while a case holds. That leaves every delay as it was.
Every path is timed at input slews of 0.1 and 1 ns, for both input edges. The loads:

| Design | Every output port | Every net | Fan-out gates |
|---|---|---|---|
| `slice` | 10 fF | none | as mapped |
| `chain` | 50 fF | none | as written (n2 drives three inverters) |
| `loaded` | none, except y5 10 fF and y6 300 fF | 3 fF of wire | a fan-out gate is an sg13g2_inv_2 that drives one more sg13g2_inv_2, so that no gate switches unloaded |
| `fanout` | none | 3 fF of wire | y drives four fan-out gates, every other net three beside the next stage |

The 3 fF of wire is the kit's smallest wire-load model after "Zero", "0_1k" (6.43 um at a fan-out
of one, 38.56 um at five, 0.1 fF a um in `sg13g2_stdcell_typ_1p20V_25C.lib`), at a fan-out of four:
30.5 um and 3.05 fF. STA gets the
wire with `set_load` on every net and the port loads with `set_load` on the ports. The ngspice run
simulates the start input's fan-out cone and the cells that drive its side inputs, with the same
wire as a capacitor on each of its nets and the same port loads. It drives the start input with the
input shape of the library under test (the driver waveform for the spice library, the straight
ramp for the formula library) and measures the 50 % delay at the output, which must
sit within 2 % of its rails before and after each edge. A spice library that maps no design stops
the stage. A formula library that maps none is left out of `signoff/formula.toml` at that corner.
`loaded` is written in all six cells, so only the spice library maps it.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not reimplement.
`make check` runs it on both variants (`signoff/plumbdelay.toml`, with `-D variant=spice`
or `formula`). It reads every library in OpenSTA and Yosys, runs ngspice again on and between
grid points and compares the tables with the kit's. Its reports are in `build/signoff/NAME/`.
It does not map designs, time whole paths or read SDF, so the `paths` stage above is the project's
own check of those. The last line decides: only `SIGNOFF PASS` is signed off. After both runs, `make check` holds the
spice tables to signoff's own runs at the grid points (`deckdiff`) and lists the arcs whose median
error against the kit's tables is above 25 % (`report --reference`). `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, a row each with its reason, and no release is cut while
that list holds a row.

`make` writes `signoff/formula.toml` from the acceptance and the mapping: a corner at which the
formula library holds no accepted cell, or maps neither design, gets no lib and stands in `signoff/pending` as
`plumbdelay-formula:liberty:CORNER/present`. CI fails when the committed file differs from the
one that `make` writes, so commit it after a change that moves a cell in or out.

The same file lists the planted faults, each a patch in `tests/faults/` that signoff applies to a
copy of the project and its build:

| Fault | Caught by | Named arc |
|---|---|---|
| `short_circuit_dropped.patch`: the short-circuit current dropped from the extended form | `python -m plumbdelay solve --corner tt --form-only` (the form against the solver within 0.1 ps) | sg13g2_inv_2 A to Y, 2.5074 ns, 1 fF |
| `nor2_pmos_length.patch`: the pMOS length doubled in sg13g2_nor2_2's stack reduction | `python -m plumbdelay stacks --corner tt --cell sg13g2_nor2_2` | sg13g2_nor2_2 A to Y and B to Y rise |

`signoff/plumbdelay.limits.toml` is a locked copy of the specification's limits and must not be
edited.

## Results

The spice library, its power figures and its comparison with the kit's tables come from the
stages of `make` and `make signoff` run by hand at commit 943aaf2 on 2026-12-23. The formula
library, the solver and the class figures come from `make doc` at commit 7143c5f on 2026-12-22, and
the formula library's medians against the kit's tables from `make signoff` on that build; the
formula library's tables, calibration and acceptance were not changed since. The timed paths of
both libraries come from the paths stage at commit 943aaf2 on 2026-12-23.
`build/report/` holds the full tables of your own run.

The spice library holds all six cells at tt, ss and ff, 18 arc-states each, on committed grids of
63 to 272 points a table (5,230 points over the three corners), made with the driver waveform.
signoff's arcs check re-simulated all 607 of its items with that waveform and signed the library
off: every delay and slew within 5 % or 2 ps, and every leakage state and pin energy within its
factor of 1.35. It did not compare pin capacitance, whose definition `[models] differs` names
(the spice library above). Every leakage state it ran matched the library to four figures, and the
rise plus fall energy of one pin a cell at 18.6 ps and 1 fF came within 0.4 % of its runs for
sg13g2_inv_2, sg13g2_nor2_2 and sg13g2_buf_8, within 2.1 % for sg13g2_a21oi_1 and sg13g2_mux2_1,
and within 4.4 % for sg13g2_nand3_1 (pin C at tt). Its reference check put the median error
against the kit's tables at 1.6 % (tt), 1.4 % (ss) and 1.8 % (ff), where the tables made with the
straight ramp read 3.5, 2.9 and 3.7 % (`.ci/run` of fcd8478), and no arc of any cell has a median
above 25 % (`report --reference`):

| Cell | tt | ss | ff |
|---|---|---|---|
| sg13g2_inv_2 | 2.9 % | 2.6 % | 2.6 % |
| sg13g2_nand3_1 | 1.3 % | 2.0 % | 1.0 % |
| sg13g2_nor2_2 | 1.9 % | 1.4 % | 2.1 % |
| sg13g2_a21oi_1 | 1.4 % | 1.2 % | 1.5 % |
| sg13g2_mux2_1 | 1.5 % | 1.1 % | 1.8 % |
| sg13g2_buf_8 | 6.4 % | 5.7 % | 6.3 % |

sg13g2_buf_8's signed median lies below the kit's tables at every corner (-6.4, -5.7 and -6.3 %),
sg13g2_nor2_2's and sg13g2_mux2_1's a little below, the other cells' a little above. The worst arc
is sg13g2_mux2_1 A0 to X (A1 high, S low), fall transition at ff, 8.6 %. At the grid points that
signoff simulates, the tables' delays lie a median of 0.00 to -0.02 % and at most 0.44 % from
signoff's own runs, and their slews a median of 0.29 to 0.33 % and at most 0.77 % (0.28 ps) below them, at most 0.93 of the deck
difference's 0.75 % or 0.3 ps (`deckdiff`).

The formula library holds sg13g2_inv_2 at tt, ss and ff, with medians of 7.8, 6.2 and 7.2 %
against the kit's tables. Its worst point against ngspice takes 0.31 (tt), 0.35 (ss) and 0.53 (ff)
of the 2.75 % or 1.1 ps acceptance (+0.86 % at tt, 1.885 ns and 216 fF). At tt it had been left out:
its falling-output slew at 174 ps and 9.6 fF lay +3.05 % (+1.48 ps) from ngspice, +3.33 % of it the
fitted law's share, and lies +0.56 % since the pair's laws are held to the stage's DC current along
its switching trajectories (`doc/method.rst`, Device law), with the law's share there +0.89 % of
the DC table's value. Every other cell is left out at every corner, because the calibration of at
least one of its arcs ends at the range edge of the output conductance. `doc/formula_misses.md`
splits each left-out cell's worst point:

| Cell | Worst point (tt) | Error at tt, ss, ff (%) | Largest share |
|---|---|---|---|
| sg13g2_nand3_1 | C to Y when A&B, fall transition, 1 fF | +24.7, +28.5, +19.5 | capacitance, +12.7 to +16.8 |
| sg13g2_nor2_2 | A to Y when !B, rise transition, 1 fF | +22.1, +21.1, +10.8 | capacitance, +5.6 to +18.0 |
| sg13g2_a21oi_1 | A1 to Y when A2&!B1, rise transition, 1 fF | +21.0, +18.5, +18.5 | capacitance, +11.8 to +17.6 |
| sg13g2_mux2_1 | A1 to X when !A0&S, fall transition, 2.5 ns, 1 fF | -28.4, +25.5, -25.8 | capacitance and form, -22.5 and -12.7 at tt |
| sg13g2_buf_8 | A to X, fall transition, 2.5 ns, 1 fF | -37.2, -29.9, -42.9 | form, -39.9 to -49.4 |

The form's share is what evaluating the stages in turn adds to the chain integrated as coupled
nodes with the same laws and planes. The capacitances' share is what that coupled integration with
ngspice's own DC currents leaves against ngspice, which for a stack means its plane, measured in
the quasi-static limit, misses the charge of the internal node at a fast edge. The equivalent
device and the law each take under 6 % at these points. The law's share stays above 1 % for
nand3_1 (+4.0, +5.7, +1.7 %), a21oi_1 at ff (+1.2 %) and mux2_1 at tt and ff (-1.6, -2.2 %, in its
net6 stage), whose stack and lone-device laws are not held to the stages' switching currents;
`doc/method.rst` (Device law) gives the probe that shows time-weighting them would not bring the
stack cells' shares to 1 %. Since each edge runs from its DC state,
the rising outputs of the nor2_2 and a21oi_1 stacks at 1 fF read up to 7 % later and 8 % sharper
in the spice tables than with the shared transient. The capacitances' share of nor2_2's worst point
grew with them, from +8.5, +9.9 and +2.7 % to +15.9, +18.0 and +5.6 % at tt, ss and ff.

By cell class, the calibrated form's median error over every grid point lies between 0.08 and
0.32 % in delay and 0.19 and 0.41 % in transition for the inverter, and between 0.78 and 3.24 %
for the other classes, whose worst points are listed above. The form as published has medians of
20 to 42 % in delay, well above the reference's stated 8 %, which is compared here and never used
as a pass mark (`build/report/formula_classes_CORNER.md`). The formula library cost 162 ngspice
training points a corner against about 1,700 grid points for the spice library.

`python -m plumbdelay bench-char --no-full` on the tree of 136c048 (2026-12-21) held the step rule
of the per-edge decks within 0.48 of its 0.3 % or 0.1 ps bound on all 24 arc-states at tt, ss and ff
(a21oi_1 B1 with A1 and A2 low, ff, 18.6 ps and 0.6 pF, -0.144 %), at 2,510 to 3,003 time points a
point against 27,111 to 81,906 at the fine step.

At a21oi_1 B1, tt and a falling output, where the states A1&!A2 and !A1&!A2 tie in delay and
differ by about 30 % in transition, signoff compares a default group with the range over the side
states, for the slew too. `doc/default_group_probe.py` writes a library whose tables span 1.263
and 2.5074 ns and 1 and 1.5 fF and runs the arcs check on it. At 1.263 ns and 1.5 fF the default
group's fall transition of 199.1 ps stood against ngspice's 155.8 to 200 ps, and every item passed.

All four designs map onto every spice library, and the chain and fanout onto the formula
libraries. The path delays of STA against ngspice (`python -m plumbdelay paths` at commit 943aaf2
on 2026-12-23, on libraries built in that tree by the stages of `make` run by hand), against the
10 % bound (slice, chain) and the 15 % bound of the gate-loaded class (loaded, fanout):

| Library and design | tt | ss | ff |
|---|---|---|---|
| spice, slice, input slew 0.1 ns | -4.1 to +3.8 % | -4.3 to +3.1 % | -3.8 to +4.0 % |
| spice, slice, input slew 1 ns | -5.0 to +3.9 % | -3.1 to +5.5 % | -6.1 to +2.6 % |
| spice, chain, input slew 0.1 ns | -2.1 to +0.9 % | -2.6 to +0.2 % | -1.5 to +1.1 % |
| spice, chain, input slew 1 ns | -0.6 to +1.9 % | +0.3 to +2.5 % | -0.4 to +0.6 % |
| spice, loaded, input slew 0.1 ns | -10.3 to +4.8 % | -10.4 to +4.3 % | -10.3 to +4.4 % |
| spice, loaded, input slew 1 ns | -9.1 to +5.3 % | -9.1 to +4.9 % | -9.2 to +5.1 % |
| spice, fanout, input slew 0.1 ns | -8.3 to -7.4 % | -8.9 to -8.2 % | -7.7 to -7.1 % |
| spice, fanout, input slew 1 ns | -7.0 to -5.8 % | -5.6 to -5.0 % | -8.0 to -7.1 % |
| formula, chain, input slew 0.1 ns | +0.6 to +4.7 % | -4.3 to -1.3 % | +2.2 to +6.0 % |
| formula, chain, input slew 1 ns | +4.6 to +8.3 % | -0.2 to +2.4 % | +4.3 to +8.8 % |
| formula, fanout, input slew 0.1 ns | -1.9 to -0.9 % | -11.5 to -10.6 % | +0.6 to +1.2 % |
| formula, fanout, input slew 1 ns | +2.4 to +2.9 % | -5.0 to -4.8 % | +3.1 to +3.8 % |

In the spice library the worst path of slice and chain is a0 to sum0 through sg13g2_nor2_2 at 1 ns
(-6.1 % at ff). Its gate-loaded two-stage paths lie within -0.2 to +5.3 % and its many-stage paths
(i5 to y5, i6 to y6 and fanout) read fast, -4.6 to -10.4 %, the worst i5 to y5 at 0.1 ns with a
falling input at every corner (-10.3, -10.4 and -10.3 %). The driver waveform and the pin
capacitance to the delay threshold give each stage's delay into gates, but the edge of a net that
drives gates takes the Miller charge after its 50 % point, so its 20 to 80 % time is longer than
the table's slew into that capacitance, and each next stage reads a little fast; one capacitance
per pin and edge cannot give both (`doc/method.rst`, Timed paths through gate-loaded nets). The
formula library keeps the straight ramp and the charge over it (6.66 and 6.48 fF for inv_2 A at tt),
so in chain at 1 ns the first stages, loaded by the next inverter's gate, read slow (+8.8 % at ff),
and fanout at ss reads fast (-11.5 %) because the net's edge is longer than the table's slew.

The solver gate (`python -m plumbdelay solve`, the fitted laws in the node equation at nine points
of sg13g2_inv_2's template, both edges; `make doc` at commit 7143c5f on 2026-12-22, summarised
in `doc/solver_gate.md`) came within 1.19 % (tt), 1.24 % (ss) and 1.35 % (ff) of ngspice against
the 5 % or 2 ps bound, where the laws before the pair fit was held to the switching currents came
within 2.7 %, 3.3 % or 1.2 ps and 2.5 % (136c048). The transient playback of the same equation in
ngspice came within 0.05 ps of the solver at tt, 0.07 ps at ss and 0.03 ps at ff, so the
integrators add nearly nothing, and the playback against the transistors (the fit's share) is
within 1.2, 1.2 and 1.5 %. With ngspice's own DC current planes in place of the laws the
integration lands within about 0.1 % of ngspice, and sg13g2_buf_8 as two coupled stages within
0.13 % at 1 fF and 2.4 pF (1.2 % with the laws).

The method over all six cells (`python -m plumbdelay classes` at tt, ss and ff, from `make doc` at
commit 7143c5f, summarised in `doc/method_error.md`) at a three by three sample of every kit index, every
arc, state and edge. Each entry is the median absolute error and, after the slash, the worst error
in percent, at tt, ss and ff:

| Class | Extended delay | Extended slew | Published delay | Published slew |
|---|---|---|---|---|
| inverter | 0.2/+1, 0.2/+1, 0.5/-2 | 0.5/+1, 0.5/+1, 0.5/+1 | 35/+581, 38/+224, 37/+2311 | 22/-79, 24/-60, 22/-91 |
| NAND stack | 1.6/+15, 3.2/-18, 1.7/+36 | 3.3/+22, 5.0/+21, 4.0/+18 | 23/+194, 23/+79, 23/+1816 | 12/-53, 12/+49, 12/-74 |
| NOR stack | 1.8/+11, 1.8/+14, 1.6/-12 | 4.1/+17, 2.3/+20, 2.6/-12 | 24/+242, 23/+119, 24/+816 | 13/-67, 15/-50, 16/-84 |
| AOI | 1.8/+17, 2.5/+16, 1.8/+16 | 4.3/+20, 5.4/+23, 4.1/+13 | 20/+182, 21/+87, 22/+522 | 15/-58, 16/-47, 13/-80 |
| mux | 2.8/+10, 2.7/+10, 2.4/+9 | 1.8/-37, 2.5/-31, 2.3/-35 | 35/+74, 34/+49, 37/+204 | 23/-61, 22/-52, 22/-69 |
| buffer | 5.0/+12, 4.7/+13, 3.9/+11 | 2.5/-46, 1.5/-39, 2.9/-50 | 44/+81, 40/+67, 45/+209 | 26/-71, 26/-62, 24/-81 |

The extended form's worst points lie at the smallest load. For the stacks most of them are at the
fastest slew, where their quasi-static capacitance planes were measured 2 to 150 % above the
charge that a 10 to 20 ps output ramp moves. For the buffer and the mux they are at the slowest
slew, where each stage is given a ramp of the previous stage's 20 to 80 % slew in place of its
real waveform. `doc/formula_misses.md` separates the two at the worst point of each left-out
cell, where the calibrated form is split against the coupled-node integration. The series-stack reductions came
within 16 % of a fit to each stack's own DC sweep at VGS = VDS = VDD at every corner
(`python -m plumbdelay stacks`).

