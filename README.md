# plumbdelay

plumbdelay tests an analytic gate-delay method against ngspice on the IHP SG13G2 kit and writes
the results as NLDM Liberty. The method under test is the one of *Estimation of Propagation Delay
Considering Short-Circuit Current for Static CMOS Gates* (IEEE Transactions on Circuits and
Systems I, 1998): n-th power law devices, a piecewise-linear short-circuit pulse, coupling
through the gate-to-drain capacitance and a three-region solution for the time the output
crosses a level. `doc/method.rst` writes the method out.

Each cell is characterised twice. The spice variant holds direct ngspice runs of the kit's
transistor netlist at every point of the index grid. The formula variant holds the closed form,
evaluated from device laws and capacitances that the bench fits and measures in ngspice itself.
Both are written with the same Liberty writer, and the difference between them is the method's
error. No table value is taken from the kit's shipped Liberty, whose header, thresholds and index
grids are read and matched.

## Setting up and running

You need the machine's tools on `PATH` (`ngspice`, `sta`, `yosys` and `signoff`) and the kit in
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Two commands do everything else:

| Command | What it does |
|---|---|
| `make` | installs the Python packages into `.venv` if they are missing, then runs every stage and writes the libraries and the report |
| `make check` | runs `make`, then the tests (`pytest`) and `signoff run` for both variants |

`.ci/run` installs the system packages it needs and calls `make check`. The Makefile takes
`CORNERS` and `CELLS` (default `tt` and `sg13g2_inv_2`). `make grids` probes the centre of every
grid cell and rewrites the committed grids in `grids/`. It is never part of CI.

## Stages

Each stage is a module with a command, `python -m plumbdelay STAGE`, and writes under `build/`.

| Stage | Writes | What it does |
|---|---|---|
| `kit` | `build/kit/` | corners from `cornerMOSlv.lib` and the specification, the kit Liberty header, index grids, LEF areas and netlist topology |
| `fit` | `build/fit/CORNER/devices.csv` | one ngspice DC session per corner, the hard-threshold and the smooth-threshold n-th power law per device, residuals per region |
| `caps` | `build/cap/CORNER/CELL.csv` | input pin capacitance, C_GD and C_O by charge over swing |
| `characterise` | `build/char/CORNER/CELL.csv` | direct ngspice runs over the grid, both edges per transient, cached under `build/cache/` |
| `liberty` | `build/lib/VARIANT/CORNER/` | one file per cell, the header and the merged library `plumbdelay_VARIANT_CORNER.lib` |
| `report` | `build/report/` | fit residuals and the closed form's error against the direct runs, as published and extended |
| `formula` | (prints) | delay and slew of one point, for example `--slew 0.6408 --load 0.0648` |

Sensitising states come from the netlist's conducting paths. The input ramp is straight, and its
full swing is the table slew times `slew_derate_from_library` over the span of the slew
thresholds. Delay and slew are measured at the header's thresholds.

A formula cell is written only when every entry of its tables lies within 3.5 % or 1.4 ps of the
direct run at the same grid point. These figures are 0.7 of the specification's arc bound (5 % or
2 ps), which leaves 0.3 of it for interpolation between grid points. A cell that misses is left
out and listed in `build/report/left_out_formula_CORNER.csv` with its worst point.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not reimplement.
`make check` runs it on both variants (`signoff/plumbdelay.toml`, with `-D variant=spice`
or `formula`). It reads every library in OpenSTA and Yosys, runs ngspice again on and between
grid points and compares the tables with the kit's. Its reports are in `build/signoff/NAME/`.
The last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, a row each with its reason, and no release is cut while
that list holds a row.

`signoff/plumbdelay.limits.toml` is a locked copy of the specification's limits and must not be
edited.

## Results

The figures below come from `make` and `make signoff` at commit 6922e52 (2026-12-20, corners tt,
ss and ff, cell sg13g2_inv_2). `build/report/` holds the full tables of your own run.

The spice variant is written at every corner. signoff's arcs check re-simulated all 27 of its
sampled points within 5 % or 2 ps, and its reference check put the median error against the kit's
tables at 7.6 % (tt), 6.3 % (ss) and 7.4 % (ff), against the 25 % bound for plain netlists. The
committed grids gained 8 to 10 slews and loads each, most of them below 47 fF, where the delay
bends at slow slews. The largest interpolation miss left between grid points is 0.98 to 0.99 of
the 1.5 % or 0.6 ps share.

The closed form against the direct runs over every point of the refined grid:

| Corner | Form | Delay median (%) | Delay worst (%) | Slew median (%) | Slew worst (%) |
|---|---|---|---|---|---|
| tt | as published | 24.9 to 34.3 | +598 | 16.7 to 18.3 | -79 |
| tt | extended | 2.8 to 2.9 | +21.1 | 4.0 to 4.1 | -14.5 |
| ss | as published | 26.7 to 33.7 | +232 | 20.7 to 21.9 | -61 |
| ss | extended | 1.8 | +17.6 | 2.3 to 2.6 | -14.0 |
| ff | as published | 28.1 to 36.5 | +2338 | 17.5 to 19.7 | -91 |
| ff | extended | 4.9 to 5.2 | +30.1 | 5.2 to 6.8 | -16.3 |

Each range spans the two output edges. Every worst point lies at the slowest slew (2.5074 ns) and
the smallest loads, where the output follows the transfer curve and the method's short-circuit
and output-conductance terms decide the result. The inverter's median delay error as published
sits well above the reference's stated 8 %, which is compared here and never used as a pass mark.

sg13g2_inv_2 is left out of the formula library at every corner, because the extended form misses
the 3.5 % or 1.4 ps acceptance at the slow-slew, small-load points. The formula library therefore
holds no cell, signoff's logic and arcs checks judge nothing, and those items stand open in
`signoff/pending` with that reason.
