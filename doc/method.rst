The delay method
================

The bench evaluates the delay method of *Estimation of Propagation Delay Considering
Short-Circuit Current for Static CMOS Gates* (IEEE Transactions on Circuits and Systems I,
1998), Section II and Appendices A and B. The extracted text of the reference has lost its
equations, so the derivation below is written out from the node equation. Where it follows the
reference, the section is named. Where the reference's own equation could not be read, the
choice made here is stated.

Node equation
-------------

A rising input ramp of full-swing time :math:`t_T` drives an inverter. The nMOS is the
switching device and the pMOS the turning-off device. The output node obeys

.. math::

   C_L' \frac{dV_O}{dt} = C_{GD}\frac{dV_{IN}}{dt} - I_N(V_{IN}, V_O) + I_S(t),
   \qquad C_L' = C_L + C_{GD} + C_O

with :math:`V_{IN} = V_{DD}\,t/t_T` for :math:`0 \le t \le t_T`. :math:`C_{GD}` is the
gate-to-drain coupling between input and output and :math:`C_O` the output node's own
capacitance, both taken from the capacitance planes (see Capacitances). A falling input is the same
problem with the devices exchanged and the output measured from the rail it leaves, so one
model serves both edges.

The Liberty slew :math:`S` sets the ramp through the header's thresholds,
:math:`t_T = S \cdot d / ((u - l)/100)`, where :math:`d` is ``slew_derate_from_library`` and
:math:`u`, :math:`l` are the slew thresholds in percent. Delay is measured from the input
crossing its input threshold to the output crossing its output threshold. Output slew is the
time between the two slew thresholds, divided by :math:`d`.

Device law
----------

Each device follows the n-th power law of Sakurai and Newton as the reference uses it:

.. math::

   I_{D0} = B\,(V_{GS} - V_{TH})^n, \qquad V_{D0} = K\,(V_{GS} - V_{TH})^m

   I_D = I_{D0}(1 + \lambda V_{DS}) \;\; (V_{DS} \ge V_{D0}), \qquad
   I_D = I_{D0}\,(2 - V_{DS}/V_{D0})\,(V_{DS}/V_{D0})\,(1 + \lambda V_{DS}) \;\; (V_{DS} < V_{D0})

The parameters are fitted per device and corner to a two-dimensional ngspice DC sweep
(``python -m plumbdelay fit``) with :math:`V_{GS}` from 0 to :math:`V_{DD}` and
:math:`V_{DS}` from -0.3 V to :math:`V_{DD}` + 0.3 V on a 10 mV grid. This hard-threshold law
is fitted over the forward quadrant up to :math:`V_{DD}` and serves the form as published.

The extended form uses a smooth law fitted to the same sweep over its whole range. It keeps the
parameters above and changes three things:

* The overdrive is a softplus of width ``slope``, and the threshold is lowered by ``dibl``
  times :math:`V_{DS}`.
* The parabola between the linear and the saturation region is replaced by
  :math:`f(x) = 2x / (1 + (2x)^k)^{1/k}` of :math:`x = V_{DS}/V_{D0}`, which has the same slope
  at the origin and tends to 1 as sharply as the fitted ``knee`` :math:`k` sets.
* A negative :math:`V_{DS}` swaps drain and source, so the device conducts backwards with the
  gate taken from the other terminal, :math:`I_D(V_{GS}, -V) = -I_D(V_{GS} + V, V)`. The body
  effect of that swap is neglected. The output passes a rail in fast transients, so this region
  is visited.

The smooth law is fitted for every device size of the library's six cells, and again as a pair
for the two sizes that meet at each stage output. Stage outputs are the cell outputs and the
internal nets that devices of both polarities drive (buf_8's net1, mux2_1's Sb and net6), six
pairs in all. Besides each device's
current over the full sweep, and its local current, output conductance and transconductance
near the switching threshold, the pair is held to the DC transfer curve of the inverter they
form, swept in ngspice in 0.5 mV steps. V_M is found by interpolating that curve and must come
within 0.1 mV, the peak gain within 3 %, and the input level at 19 output levels between 5 and
95 % of :math:`V_{DD}` is held to a fraction of a millivolt. At slow inputs and small loads the
output follows this curve, and 1 mV of input costs 3.5 ps at tt (3.9 ps at ss), so a fit held
to the current alone misses those points. Residuals are reported per region (cut-off, linear,
saturation and reverse) relative to the full current, and the V_M and gain errors per pair.

The node equation integrates the net current only where the output moves, so the pair is also held
to the currents that its stages conduct while they switch (``plumbdelay/trajectory.py``). The caps
stage measures the DC current plane (5 mV steps) of every plain inverter stage, one nMOS and one
pMOS: inv_2's Y, buf_8's net1 and X, and mux2_1's Sb and X, at every corner. For each such stage
state the node equation is integrated with that current plane and the stage's capacitance plane at
every slew and load of the cell's committed grid, for both input edges; a stage that drives another
stage takes the grid's slews with the following stage's input capacitance as its load. A trajectory
runs from where the output has moved 1 % of :math:`V_{DD}` until it passes the last threshold that
the tables measure, the time spent is binned on a 10 mV grid over (:math:`V_{IN}`, :math:`V_O`), and
every trajectory weighs the same. Each bin adds the square root of its weight times the relative
error of the pair's net current to the residual, relative to the plane's current there and floored
at 2 % of its full current, over a tolerance of 0.05 %. The law's form and parameters stay as
they are, and so does the hard law of the method as published. With this weight the V_M and gain
tolerances were halved (0.025 mV and 0.5 %), so that every pair keeps its bounds at every corner.
No transient ngspice value enters the fit: the trajectories come from the integration with
ngspice's DC current plane, at the grid's slews and loads.

The time-weighted RMS error of the pair's net current along its trajectories fell from 2.0 to
3.1 % to 0.93 to 1.25 % over the five plain stages at tt, ss and ff, and the worst residual of
inv_2's pair laws at tt from 3.88 % (nMOS saturation) and 2.98 % (pMOS linear) to 1.07 and 1.03 %
(``doc/fit_summary.md``). At inv_2's worst point at tt (fall transition, 174 ps, 9.59 fF) the law's
share fell from +3.33 % to +0.89 %. The RMS error along the trajectories stops falling near 1 %
however strongly it is weighted, which is as close as this law family comes to the DC table there.

The weighting reaches the pairs of plain stages only. A stage with a series stack takes the stack's
law fitted to the stack's own DC sweep and a lone device's own smooth law, and neither is held to
the stage's current. At the worst points of the stack cells in ``doc/formula_misses.md`` the law's
share is still +4.0, +5.7 and +1.7 % for nand3_1 (tt, ss, ff) and +1.2 % for a21oi_1 (ff), and
mux2_1's -1.6 to -2.2 % lies almost wholly in its net6 stage (the chain with only that stage's laws
in place of ngspice's DC plane gives -2.3 % at tt and -2.2 % at ff, the plain X stage +0.3 and
-0.4 %). ``doc/law_reach_probe.py`` asks what weighting could do there: it refits both laws of the
stage to the stage's DC current plane along the trajectories of every grid slew and load, both
edges, every trajectory weighing the same, with nothing else in the residual. Run after ``make
doc`` at commit 7143c5f on 2026-12-22, the law's share against ngspice's DC table at each point:

.. list-table::
   :header-rows: 1

   * - Point
     - As fitted
     - Refitted to the grid's trajectories
     - Refitted to the point's own trajectory
   * - nand3_1 C to Y when A&B, fall transition, tt, 0.3294 ns, 1 fF
     - +3.40 %
     - +3.75 % (RMS 9.64 to 2.09 %)
     - -0.21 %
   * - the same at ss, 0.6408 ns
     - +4.92 %
     - +1.38 % (RMS 10.32 to 1.80 %)
     - -0.35 %
   * - the same at ff, 0.174 ns
     - +1.50 %
     - +5.89 % (RMS 11.47 to 2.46 %)
     - -0.08 %
   * - a21oi_1 A1 to Y when A2&!B1, rise transition, ff, 0.174 ns, 1 fF
     - +1.10 %
     - +3.04 % (RMS 18.89 to 2.18 %)
     - -0.23 %

(The split's shares are of the SPICE value, these of the DC table's, which lies 12 to 17 % above
it at these points.) Held to the point's own trajectory the law family comes within 0.35 %; held to
every trajectory of the grid at once it leaves 1.4 to 5.9 %, and at two of the four points more
than as fitted. With one pair of laws per stage state and corner, the law family cannot follow these
stages' current over the whole grid closely enough at these points, so time-weighting the stacks'
laws as the pairs' are would not bring these shares to 1 %. The probe fits the stage's current
alone, without the stack's sweep or a transfer curve, so it is the weighting's best case.

``python -m plumbdelay playback`` writes the fitted smooth laws of every pair as ngspice B sources
and sweeps the inverter they form beside the pair's own transistors. The playback must agree with
the Python law within 1 uV of output over the whole sweep (it did within 21 nV at tt, ss and ff for
inv_2's pair), so it checks the law's equations in a second simulator. Its distance from the
transistors is the fit's own error. The deck runs at ``reltol=1e-6``, because at the default the
Newton error alone reached 80 uV.

Series stacks
-------------

A series stack is replaced by one equivalent device of the same law, as the reference does for
NAND and NOR gates after Sakurai and Newton's analysis of series-connected MOSFETs, whose closed
forms are not among the references here. In an arc's sensitising state the stack runs from the
stage output to its rail. Position 1 is the device whose drain is the output. The switching device
sits at position p and every other device of the stack is fully on. Devices that are on side by
side form one level, and their currents add.

The upper devices' sources sit above the rail, which raises their threshold:

.. math::

   V_{TH}(V_{SB}) = V_{TH} + \gamma\left(\sqrt{2\phi + V_{SB}} - \sqrt{2\phi}\right)

``python -m plumbdelay stacks`` sweeps each stack device size with its source at seven levels
from 0 to :math:`V_{DD}/2` and its bulk at the rail, refits the hard law's threshold at each level
with the other parameters held, and fits :math:`\gamma` and :math:`2\phi` to the shifts.

With the stack's top at :math:`V_D` and the switching gate at :math:`V_G`, level :math:`k` between
nodes :math:`V_{k-1}` and :math:`V_k` (:math:`V_0 = V_D`, :math:`V_N = 0`) carries

.. math::

   I = \sum_j I_j\left(V_{G,k} - V_k - \Delta V_{TH,j}(V_k),\; V_{k-1} - V_k\right)

and every level carries the same current. The on devices below the switching device raise its
source (source degeneration), and the ones above it take part of the drain voltage. The node
voltages are solved level by level with a bracketing search. The series solution is evaluated on
the single-device sweep grid, and the hard and smooth laws are fitted to it as a device is fitted
to its sweep. A stack of one device returns that device's law.

The reduction makes these approximations:

* Each device follows its single-device law at every operating point the stack gives it, so a
  law's miss at small VDS in the linear region, where the on devices sit, passes to the stack.
* The body effect shifts the threshold only, and one :math:`\gamma` and :math:`2\phi` per size
  (from the hard law) serve both forms.
* A device that conducts backwards has no body effect, as in the laws.
* The equivalent has the single device's form, so its fit to the series solution leaves a
  residual, largest about the stack's knee.
* Devices that are off carry no current.

The same ngspice session sweeps every stack in every state an arc needs, with the switching gate
and the top terminal swept like one device and the other gates on, and both laws are fitted to
that sweep directly. The stage fails when the reduction's current at VGS = VDS = VDD lies more
than 16 % from the direct fit's. Both are fits of the same law, and one device's hard law already
misses its own sweep by up to 8 % in saturation, so two misses of opposite sign give 16 %. All
gates are at VDD at that point, so the switching position shows only at VGS = VDS = VDD/2, which
is reported and not bounded.

Stage chains
------------

Every cell is evaluated arc by arc and state by state as a chain of inverting stages. The chain
of an arc's input edge comes from the netlist's conducting paths: the stages whose output the
edge switches, from the pin to the cell output, each driven by the gate of the one device that
switches in its network that turns on. buf_8 has two stages. mux2_1's data arcs have two (net6,
then X), and its S arc has two in state !A0&A1, where S drives net6 itself, but three in state
A0&!A1, where S reaches net6 only through the select inverter. Another input of a stage that
moves beside the driving one (S or Sb at net6) has its devices in branches that stay off, so it
is held at its level after the edge.

Each stage is an inverter whose networks are a single device, the pair's own laws for a plain
inverter stage, or a series stack replaced by its equivalent device (see Series stacks). Its
capacitances come from the plane of its stage state. The stages are evaluated in turn, each
with a ramp of the previous stage's output slew and a load equal to the next stage's input
capacitance, :math:`(\Delta Q_I)/V_{DD}` along the next stage's fast-input path, so the coupling
to that stage's output adds to its :math:`C_{II}`. The delays add, and the last stage gives the
output slew. Approximation 5 is this passing on of a ramp between stages, and approximation 6 is
the quasi-static stack plane (see Capacitances).

``python -m plumbdelay classes`` holds both forms against ngspice at three slews by three loads
of each kit index (both ends and the middle of each axis) for every arc, state and input edge,
and summarises the error per cell class (inverter, NAND stack, NOR stack, AOI, mux, buffer).
CI runs it at tt. ``doc/method_error.md`` holds the summary at tt, ss and ff from ``make doc``.

Form as published
-----------------

Region A (:math:`t_{INV} \le t_T`, switching device saturated). Integrating the node equation
with :math:`\lambda V_O` neglected, as the reference does in Section II, gives

.. math::

   V_O(t) = V_{DD} + \frac{C_{GD} V_{DD}}{C_L'}\frac{t}{t_T}
            - \frac{B_n V_{DD}^{n} t_T}{(n+1)\,C_L'}\left(\frac{t}{t_T} - v_{Tn}\right)^{n+1}
            + \frac{Q_S(t)}{C_L'}

with :math:`v_{Tn} = V_{THn}/V_{DD}` and :math:`Q_S(t)` the charge of the short-circuit pulse
up to :math:`t`. Approximation 1 is this neglect of :math:`\lambda V_O` during the ramp.

Short-circuit pulse (Appendix B). :math:`I_S` is a triangle that starts at
:math:`v_{Tn} t_T`, when the switching device turns on, and ends at
:math:`(1 - v_{Tp}) t_T`, when the turning-off device turns off. Its peak is placed at the
largest current of the turning-off device's law along the output of region A computed without
the pulse, sampled at 65 points. Approximation 2 is the triangle shape, and approximation 3 is
this placement of the peak, since the reference's own expression for the peak is not legible in
the extracted text. The energy is :math:`P_{Sfall} = V_{DD} Q_S(t_T)`.

:math:`V_{TT}` is the output at :math:`t = t_T`:

.. math::

   V_{TT} = V_{DD} + \frac{C_{GD} V_{DD}}{C_L'}
            - \frac{B_n V_{DD}^{n} t_T (1 - v_{Tn})^{n+1}}{(n+1)\,C_L'}
            + \frac{P_{Sfall}}{V_{DD} C_L'}

The second term is the coupling through :math:`C_{GD}` and the last the short-circuit charge.

Region B (:math:`t_{INV} > t_T`, switching device saturated at the crossing). The input has
reached :math:`V_{DD}`, the pulse has ended and the output falls at the constant current
:math:`I_{D0} = B_n (V_{DD} - V_{THn})^n`:

.. math::

   t(V) = t_T + C_L' (V_{TT} - V) / I_{D0}

Region C (:math:`t_{INV} > t_T`, switching device linear at the crossing). The output falls as
in region B down to :math:`V_{D0}` and then follows the linear-region current, whose integral
gives

.. math::

   t(V) = t_{sat} + \frac{C_L' V_{D0}}{2 I_{D0}} \ln\frac{2V_{D0} - V}{V}

where :math:`t_{sat}` is the time the output reaches :math:`V_{D0}`.

The same crossing function gives the time of any output level. A level below :math:`V_{D0}`
reached before :math:`t_T` is taken with the saturated expression of region A, which
overstates the discharge current (approximation 4). This case is listed as open in the design
review table.

Extended form
-------------

The fitted :math:`\lambda` of the SG13G2 low-voltage devices is about 0.4 to 0.5 per volt for
the hard law, so approximation 1 does not hold and the published form has no finite
transfer-curve gain. The extended form therefore keeps the output voltage in both currents and
the capacitances as they are. During the ramp (region A) it integrates the node equation

.. math::

   (C_L + C_{OO}(V_{IN}, V_O)) \frac{dV_O}{dt} = I_P(V_{IN}, V_O) - I_N(V_{IN}, V_O)
   - C_{OI}(V_{IN}, V_O) \frac{dV_{IN}}{dt}

with both devices' smooth laws and the capacitance planes below. The integration uses second
order backward differences on 1000 steps of the ramp, shared by every point of a table, and
stays within 0.1 ps of an adaptive ``solve_ivp`` (Radau) run of the same equation. After the
ramp the input is still, so the time from :math:`V_{TT}` to a level :math:`V` is

.. math::

   t(V) = t_T + \int_V^{V_{TT}} \frac{C_L + C_{OO}(V_{DD}, V')}{I_N(V_{DD}, V') - I_P(0, V')}\,dV'

which covers regions B and C with the output conductance kept. The remaining approximations are
the smooth law itself (its fit to the DC currents) and quasi-static charges.

Solver
------

``python -m plumbdelay solve`` integrates the node equation above with scipy's ``solve_ivp``
(Radau, ``rtol`` 1e-8, the step held to a two-hundredth of the ramp while the input moves) once
with the fitted smooth laws and once with ngspice's own DC current plane, on the same capacitance
planes. Delay and slew are taken at the Liberty header's thresholds. The gate compares the run
with the fitted laws against ngspice at nine points of sg13g2_inv_2's template (the four corners
of the range, the 1 fF column at 174 ps, 641 ps, 1.263 ns and 2.507 ns, and two points inside),
both edges, at tt, ss and ff, and fails past the specification's 5 % or 2 ps, whichever is
larger. The fits are made to DC sweeps alone, so no transient point enters any fit's residuals.
The points are not unseen by the choice of the fit's targets, though. The bounds on V_M (0.1 mV)
and on the peak gain (3 %) were set from this gate's own result at ss, 2.5 ns and 1 fF (design
review rows 1 and 17). The pair fit is also held to ngspice's DC current plane along trajectories
at the grid's slews and loads, which include the gate's points; those trajectories are integrated
with the DC plane, not taken from a transient, so the gate's ngspice transients still enter no fit.
The run with the DC plane shows how much of a miss is the law's.

The transient playback puts the same equation into ngspice. The fitted laws are B sources, and
:math:`C_{OO}` and :math:`C_{OI}` are XSPICE ``table2d`` models of the capacitance planes, whose
value is the same bilinear lookup as the solver's (each axis carried on by 1 mV with its edge
values: without it the model refused an input that the solution had put just past the rail). The time derivatives of the
output and the input are the currents of 1 fF capacitors fed with copies of the two voltages, and
a B source draws :math:`C_{OO}\,dV_O/dt + C_{OI}\,dV_{IN}/dt` from the output. The kit's arc
deck runs it with the kit run's ramps, windows, steps and load, at ``reltol=1e-6`` (the table
model's derivatives come from another interpolation than its value, so at the default 1e-3
Newton stopped up to 0.1 % from the bilinear value in a DC sweep of a test table). The solver
must come within a twentieth of the gate's bound of the playback (0.25 % or 0.1 ps), which
separates the integrators from the fit: the playback against the transistors is the fit's share
alone. ``doc/solver_gate.md`` gives the split per corner and edge.

A chain of stages (buf_8) is integrated as coupled nodes. The charge on a node is the output charge
of the stage that drives it plus the input charge of every stage it drives, so each step solves a
small linear system in the nodes' slopes.

Capacitances
------------

``python -m plumbdelay caps`` splits each cell into stages, the channel-connected groups of its
devices (buf_8 has two, mux2_1 three, the others one), and measures the two-port capacitance matrix
of every stage state over the plane of its moving input and its output:

.. math::

   C_{OO} = \frac{\partial Q_O}{\partial V_O}, \quad C_{OI} = \frac{\partial Q_O}{\partial V_{IN}},
   \quad C_{IO} = \frac{\partial Q_I}{\partial V_O}, \quad C_{II} = \frac{\partial Q_I}{\partial V_{IN}}

A stage state is a stage, its moving input and the levels of its other inputs in an arc's
sensitising state. The deck holds the stage's own devices as a subcircuit, so a plane never
contains the charge of the stage it drives. MOSFET transcapacitances are not reciprocal, so
:math:`C_{IO}` is measured and never taken as :math:`C_{OI}`. The plane runs over :math:`V_{IN}`
from 0 to :math:`V_{DD}` and :math:`V_O` from -0.3 V to :math:`V_{DD}` + 0.3 V, on a 50 mV grid
split to 25 mV where an entry changes by more than 2 % between neighbours. One looping ngspice
session per stage circuit and corner measures the whole 25 mV grid with four copies of the stage,
which take the input levels block by block, and runs AC analyses at three frequencies with the
input driven in quadrature with the output. The split rule then keeps the 25 mV points it needs.
The change of the port currents between the frequencies gives the four entries. mux2_1's net6
stage is symmetric, so four of its states are another state's circuit with the nets renamed and
take that state's plane. Stages without internal nets
run at 1 to 2 MHz. Stacks run at 100 to 200 Hz, because at 1 MHz an internal net behind a weakly
conducting channel has not settled. Their planes are therefore the quasi-static limit, and
against 10 to 20 ps output ramps they came out 2 to 150 % high, so they are not held to the
charge-over-swing check. Where asked, the same session sweeps the stage's DC output current on a
5 mV grid, which the reference integration can use in place of the fitted laws.

Integrating :math:`C_{OO}` over a rail-to-rail output swing at a fixed input, and
:math:`C_{IO}` likewise, gives the charge-over-swing values that a transient measures. The caps
stage measures those too and fails when the two differ by more than 2 %. At tt, ss and ff the
largest difference was 0.94 % (:math:`C_{OO}` at the high input level, ff).

The form as published needs two constants. :math:`C_{GD} = -C_{OI}` and
:math:`C_O = C_{OO} + C_{OI}` are averaged along the fast-input path of the arc: the input
swings rail to rail with the output at its starting rail, then the output swings with the input
at its final rail.

The input pin capacitance that the formula variant writes to Liberty is the input source's charge
over the input ramp in the arc runs, over the swing, for the rising and the falling input and their
mean, each the mean over the pin's states of the median over the grid points. The spice variant,
made with the driver waveform, takes the charge until the input passes its delay threshold, over
the voltage moved by then, in the same way (Timed paths through gate-loaded nets).

Characterisation decks
----------------------

The spice variant's tables are direct ngspice runs of ``decks/arc.sp``, which ``characterise``
fills for each arc, sensitising state and corner. Each grid point runs one transient per input edge
from its DC state with the driver waveform as its input (``--shape driver``; the same deck with a
straight ramp makes the reference that the formula variant is held to), and ``meas`` takes delay and
slew at the header's thresholds. The tables have converged at the step rule. At the six on-grid slew points of
sg13g2_inv_2 in the table below, runs at the fine step of ``make bench-char`` (a four-hundredth of
the ramp, at most 0.5 ps) and at a quarter of it came within 0.05 % of the table.

``python -m plumbdelay deckdiff build/signoff/plumbdelay-spice/report.json`` holds these decks to
signoff's own runs at the same grid points. It reads every on-grid delay and slew item of the
report and compares ``table_ps`` with the largest value in ``ngspice_ps``. Signoff lists one value
per side state that the arc's ``when`` allows, and both a delay and our default group's tables are
those of the slowest state. The bound is 0.15 of the arc bound (0.75 % or 0.3 ps, whichever is
larger). The command prints the count, median and worst difference per corner and kind, and every
item beyond the bound with both values. It writes ``build/report/deck_difference.csv`` and exits
with 1 when any item is beyond the bound, unless ``signoff/pending`` lists that item under
``project:deck-difference:ITEM`` with a reason that starts with ``tool:``. Such an item is printed
as pending, and a row under which no item is beyond the bound fails the check. A formula report is refused, because its ``table_ps``
holds the formula's values. In the ``.ci/run`` of commit fcd8478, as on the build of 42d614a, when
the spice library was made with the straight ramp, the spice report read as follows
(ours less signoff's, worst as a share of the bound):

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay median
     - Delay worst
     - Slew median
     - Slew worst
   * - tt
     - -0.01 %
     - +0.30 % (0.40)
     - -0.44 %
     - -0.78 % (1.03)
   * - ss
     - 0.00 %
     - +0.33 % (0.44)
     - -0.36 %
     - -0.72 % (0.96)
   * - ff
     - -0.01 %
     - -0.49 % (0.65)
     - -0.43 %
     - -0.81 % (1.08)

Two slews were beyond the bound. They are sg13g2_mux2_1 S to X
rise at tt (81.35 ps against 81.99 ps) and sg13g2_a21oi_1 B1 to Y rise with A1 and A2 low at ff
(586.35 ps against 591.14 ps). With the driver waveform (``make signoff`` on the build of commit
943aaf2, run by hand on 2026-12-23) the delays lie a median of 0.00 to -0.02 % and at most -0.44 %
(0.58 of the bound, ff) from signoff's runs, and the slews a median of -0.29 to -0.33 % and at most
-0.77 % (-0.28 ps, sg13g2_mux2_1 A0 to X fall with A1 high and S low at ff); the largest share of
the bound is 0.93 (sg13g2_mux2_1 S to X rise at tt, -0.69 %, -0.57 ps), so no item is beyond it. The offset below was measured under the straight ramp.

The slew offset comes from the time points of signoff's runs. Its decks in
``build/signoff/plumbdelay-spice/models/`` run the same netlist and device models with
``.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and ``abstol`` of 1e-9 times VDD,
and a largest step of ten times (10 ps plus a hundredth of the ramp), of which a tenth is the
``tran`` command's own step. Their logs show 78 to 224 time points a transient (median 137). The
table gives runs of our deck with one change at a time at sg13g2_inv_2's six on-grid slew points at
tt, ss and ff. The decks were filled by ``characterise.deck_text`` and run through
``characterise._session`` from a scratch script at commit 42d614a on 2026-12-22. Where signoff's
options were used, ``abstol`` was 1.2e-9 at every corner.

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Time points a transient
     - Slew against signoff
   * - none (the step rule)
     - 700 to 3,460
     - -0.70 to -0.55 %
   * - the fine step
     - 1,390 to 37,600
     - -0.73 to -0.55 %
   * - a quarter of the fine step
     - 5,510 to 150,300
     - -0.74 to -0.55 %
   * - ``method=gear``
     - 700 to 3,460
     - -0.66 to -0.55 %
   * - ``reltol=1e-4``
     - 700 to 3,460
     - -0.69 to -0.55 %
   * - ``abstol=1e-15 vntol=1e-9 chgtol=1e-17``
     - 700 to 3,460
     - -0.70 to -0.55 %
   * - ``trtol=0.15``
     - 700 to 3,460
     - -0.70 to -0.55 %
   * - signoff's options at our step
     - 700 to 3,460
     - -0.67 to -0.55 %
   * - signoff's largest step, our options
     - 25 to 46
     - +2.1 to +183 %
   * - signoff's largest step with ``method=gear trtol=0.15``
     - 48 to 79
     - +0.24 to +4.7 %
   * - signoff's options and largest step
     - 106 to 133
     - -0.17 to +0.04 %

Only signoff's step control as a whole moved the slews onto its values. With its options, its
largest step and its lead before the ramp (40 ps plus half the ramp), the 60 single-state on-grid
slews of sg13g2_nand3_1, sg13g2_mux2_1 and sg13g2_buf_8 at the three corners moved from a median of
-0.39 % (-0.82 to -0.16 %) to -0.02 % (-0.29 to +0.19 %), and their delays from -0.02 % to 0.00 %.
A sixth to two fifths of the offset is signoff's measure between sparse points. Our finest
waveform, sampled at the time points of the run with signoff's step control and interpolated
linearly, read 0.09 to 0.29 % longer than at its own points, out of the 0.46 to 0.73 % between the
two runs. The rest is the waveform that the integration at the large step gives. The decks keep
their converged step. Signoff's step control would remove the offset, but it would put the tables
0.47 to 0.73 % from the runs at a quarter of the fine step, past the 0.3 % or 0.1 ps that
``make bench-char`` holds the step rule to. The two slews beyond the bound therefore stand in
``signoff/pending`` with reasons that start with ``tool:``, and the step rule's own check against
the fine step (``tests/test_step.py`` in CI, ``make bench-char`` in full) stands in for them.

Calibration
-----------

The formula variant evaluates the extended form with four effective parameters per arc, state,
input edge and corner. In a chain of stages the same four act on every stage: on the device that
each stage's edge turns on and on each stage's plane. Each has a physical range, and a calibration
that ends within a thousandth of the range of an edge has failed, which leaves the cell out of
the formula library.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Acts on
     - Range
   * - drive
     - :math:`B` of the switching device
     - 0.7 to 1.4
   * - shift
     - :math:`V_{TH}` of the switching device
     - -0.1 to 0.1 V
   * - capacitance
     - :math:`C_{OO}` and :math:`C_{OI}`
     - 0.7 to 1.4
   * - conductance
     - :math:`\lambda` and ``dibl`` of the switching device
     - 0.7 to 1.4

They are fitted by least squares to ngspice at nine training points, three slews by three
loads, each a third of the way into the first, middle and last interval of the committed index
grid, so no training point is a grid point or a cell centre. Each training error is divided by
its allowed error (2.75 % or 1.1 ps), and a weak pull towards the nominal values keeps a
parameter that the points do not decide where it is. The forward differences of the Jacobian are
evaluated in one batch with the point they start from, the parameters held per point, and each
fit is a task of the process pool. The report gives the form as published,
the extended form and the calibrated one side by side, so the calibration never hides the
method's own error.

Short-circuit energy
--------------------

``python -m plumbdelay energy`` sets the method's energy of a full cycle of sg13g2_inv_2 beside the
spice variant's ``rise_power`` plus ``fall_power`` at every point of the committed grid. The
method's cycle is :math:`P_S` of both input edges from the form as published with the hard law,
plus :math:`(C_O + 2 C_{GD}) V_{DD}^2` with the mean of the two edges' trajectory constants. The
table is from the ``energy`` stage of ``make`` (``python -m plumbdelay energy --corner tt --corner ss
--corner ff``) in the ``.ci/run`` of commit fcd8478 on 2026-12-22, each difference taken against the
magnitude of the spice figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Cycle, median
     - Cycle, range
     - Points with :math:`P_S = 0` at both edges
     - Rising input's :math:`P_S` against ``fall_power`` at 2.5074 ns, 1 fF
   * - tt
     - 240
     - +7.8 %
     - -29.1 to +63.2 %
     - 80
     - 19.21 against 17.51 fJ (+9.7 %)
   * - ss
     - 272
     - +12.9 %
     - -24.4 to +59.7 %
     - 128
     - 5.693 against 5.805 fJ (-1.9 %)
   * - ff
     - 255
     - +8.7 %
     - -29.5 to +67.2 %
     - 51
     - 100.8 against 58.35 fJ (+72.8 %)

At fast inputs the coupling holds the form's output at or above :math:`V_{DD}` through the whole
short-circuit window, so :math:`P_S` is zero and the cycle is the capacitive term alone, 57 % above
spice at 18.6 ps and 1 fF and 2.9 % above at 18.6 ps and 0.6 pF (tt). At the slowest slew and
smallest load the rising input's :math:`P_S` comes within 10 % of ``fall_power`` at tt and ss and
73 % above it at ff, so the 15 % that the reference states for its earlier short-circuit formula
is met there at two corners of three. The falling input's spice energy also holds the capacitive
charge, so only the cycle compares the whole energy, and the comparison is never a pass mark.

Timed paths through gate-loaded nets
------------------------------------

The designs ``loaded`` and ``fanout`` of ``sta/paths.toml`` put 3 fF of wire on every net and end
their paths in switching gates rather than in a linear load (README, Timed paths). With tables
made under the straight ramp and the charge over the ramp as pin capacitance, STA read their
two-stage paths slow at tt and ff (up to +14.6 %, sg13g2_a21oi_1 B1) and their many-stage paths fast
at ss (down to -11.5 %); the formula library still does (fanout at ss, -11.5 %). Two effects of a
gate load pull the two kinds of path in opposite senses:

- most of a gate's Miller charge reaches it after its driver's 50 % crossing, so a driver is faster
  into gates than into a linear capacitor of their whole charge, which the two-stage paths show;
- the late charge stretches the net's edge, whose 20 to 80 % time is longer than the table's slew
  into that capacitor and whose tail is longer than a ramp's, so the next stage is slower than its
  table, which adds up along the many-stage paths.

``doc/path_nldm_probe.py`` (``.venv/bin/python doc/path_nldm_probe.py --shape ramp`` and ``--shape driver``, run after
``make`` in the tree of commit 9b3de5b on 2026-12-23) measures how far
the table model itself can go. For every path and slew of the two designs it sums the stages run
alone in ngspice, each at the exact slew the stage before gave and into a linear capacitor of the
wire and the receivers' pin capacitance, which is what STA reads from tables with no interpolation
error, and holds the sum to the whole path's run. With the spice library's own capacitances this
exact sum lands within 0.2 points of STA's reading. The pin capacitance takes four definitions,
each the median over a sweep of slews and loads of the pin in the path's state: the library's
(the charge over the input ramp), the charge to the input's 50 % point over half the swing (q50),
to its 80 % point (q80), and over the whole edge (full). The input is either the straight ramp of
the characterisation or a driver waveform, a fixed shape rounded from the recorded edges of the
nets along ``loaded``'s six-stage path at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Input
     - Capacitance
     - Corner
     - Two-stage paths
     - Many-stage paths
     - Worst
   * - ramp
     - library
     - tt
     - +5.8 to +14.7 %
     - -5.2 to +3.3 %
     - +14.7 %
   * - ramp
     - library
     - ss
     - +1.9 to +7.2 %
     - -11.5 to -4.4 %
     - -11.5 %
   * - ramp
     - library
     - ff
     - +5.5 to +14.7 %
     - -4.0 to +4.2 %
     - +14.7 %
   * - ramp
     - q50
     - tt
     - -1.3 to +2.1 %
     - -18.4 to -10.5 %
     - -18.4 %
   * - ramp
     - q50
     - ss
     - -2.2 to +1.9 %
     - -20.1 to -10.8 %
     - -20.1 %
   * - ramp
     - q50
     - ff
     - -0.9 to +2.6 %
     - -16.2 to -10.4 %
     - -16.2 %
   * - ramp
     - q80
     - tt
     - +2.8 to +7.7 %
     - -10.7 to -4.0 %
     - -10.7 %
   * - ramp
     - q80
     - ss
     - -0.1 to +4.1 %
     - -15.9 to -7.7 %
     - -15.9 %
   * - ramp
     - q80
     - ff
     - +5.9 to +12.5 %
     - -5.7 to +1.1 %
     - +12.5 %
   * - ramp
     - full
     - tt
     - +7.6 to +17.7 %
     - -3.0 to +4.9 %
     - +17.7 %
   * - ramp
     - full
     - ss
     - +8.0 to +18.3 %
     - -3.3 to +4.3 %
     - +18.3 %
   * - ramp
     - full
     - ff
     - +7.0 to +17.2 %
     - -2.7 to +4.5 %
     - +17.2 %
   * - driver waveform
     - library
     - tt
     - +7.7 to +17.1 %
     - +2.8 to +11.6 %
     - +17.1 %
   * - driver waveform
     - library
     - ss
     - +5.5 to +10.7 %
     - -3.3 to +4.2 %
     - +10.7 %
   * - driver waveform
     - library
     - ff
     - +7.0 to +17.7 %
     - +3.3 to +12.4 %
     - +17.7 %
   * - driver waveform
     - q50
     - tt
     - +0.6 to +6.9 %
     - -10.5 to -5.5 %
     - -10.5 %
   * - driver waveform
     - q50
     - ss
     - +0.5 to +6.9 %
     - -10.5 to -4.4 %
     - -10.5 %
   * - driver waveform
     - q50
     - ff
     - +0.1 to +6.0 %
     - -10.2 to -6.3 %
     - -10.2 %
   * - driver waveform
     - q80
     - tt
     - +6.6 to +12.7 %
     - -1.4 to +5.2 %
     - +12.7 %
   * - driver waveform
     - q80
     - ss
     - +4.4 to +9.6 %
     - -5.3 to +1.0 %
     - +9.6 %
   * - driver waveform
     - q80
     - ff
     - +8.0 to +16.6 %
     - +2.6 to +10.6 %
     - +16.6 %
   * - driver waveform
     - full
     - tt
     - +9.6 to +21.0 %
     - +5.3 to +13.3 %
     - +21.0 %
   * - driver waveform
     - full
     - ss
     - +9.9 to +20.6 %
     - +6.0 to +14.7 %
     - +20.6 %
   * - driver waveform
     - full
     - ff
     - +8.6 to +21.1 %
     - +4.6 to +12.8 %
     - +21.1 %

With the straight ramp the highest two-stage error lies 18 to 22 points above the lowest
many-stage error for every definition at every corner, so no one of them holds both kinds of path
within 10 %: q50 brings the two-stage paths within 2.6 % and takes the many-stage ones to -20.1 %,
full does the reverse, and the library's own definition has the least worst error, +14.7 %. The
driver waveform narrows that gap to 14 to 17 points; with q50 it comes nearest, -10.5 % at worst,
and with q80 it holds 10 % at ss alone. None of the eight holds the class within 10 % at tt, ss
and ff: one capacitance per pin and edge and one slew per net have to describe an edge whose first
half follows the charge to 50 % and whose second half the charge after it.

The spice library is therefore made with the driver waveform and writes q50 as its pin capacitance
(``characterise.DRIVER``, ``characterise.pin_capacitance``); the formula library keeps the straight
ramp, which the method takes, and the charge over it. With these libraries STA reads the spice
library's gate-loaded two-stage paths within -0.2 to +5.3 % and its many-stage paths 4.6 to 10.4 %
fast, the worst i5 to y5 at 0.1 ns (-10.3 % at tt and ff, -10.4 % at ss), close to the probe's
-10.5 %.
The class of gate-loaded paths keeps one wider bound, 15 % (``bounds.GATE_LOADED_PATH_ERROR_PCT``),
for both libraries: the spice library's many-stage paths reach -10.4 %, and the formula library's
fanout at ss -11.5 %, for the reason above. slice and chain keep the specification's 10 %.
