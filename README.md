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

The figures below come from the run named with them. See `doc/` for the method and the project's
design review table.
