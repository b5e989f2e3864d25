Design review
=============

Before design work the plan went to a design review whose readers had only the requirements and
the plan (rows 1 to 12). After the first slice the capacitance, solver, left-out corner and budget
sections changed and went to a second review of the same kind (rows 13 to 17). A reading of the
plan and the specification added four cases (rows 18 to 21). The step rule, the interpolation
shares and the budget then changed and went to a third review of the same kind (rows 22 to 26).
signoff's on-grid items then showed the spice decks fast on the second edge, and the change to one
transient per edge went to a fourth review of the same kind (row 27 is the measurement, rows 28 to
30 the findings). The deck difference check, leakage, internal power and pin capacitance per state
then went to a fifth review of the same kind (rows 31 to 33). Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. "Exists" says
whether that test or run is in the repository now. Open rows also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Exists
   * - 1
     - At slow inputs and small loads the delay follows the switching threshold V_M (1 mV is
       3.5 ps at tt and 2.5 ns) and the slew the transfer curve's gain. A fit held to the full
       current holds neither.
     - high
     - The fit has a second, smooth-threshold form with DIBL, held to the local current and
       conductance near V_M, with bounds on V_M (0.1 mV) and the peak gain (3 %). The solver gate
       holds the result at the 1 fF column (174 ps to 2.5 ns) at tt, ss and ff, and the
       transient playback separates the fit's share there from the integrator's.
     - ``tests/test_devices.py`` for the fit; ``python -m plumbdelay solve`` at the 1 fF column
     - yes
   * - 2
     - CI cannot run every arc, state and corner with refinement probes inside 60 minutes on
       2 cores.
     - high
     - Probes only in ``make grids``, CI simulates committed grids, budgets in core-minutes. Both
       edges first ran in one transient. Each edge now runs in its own transient from its DC state
       (row 27), in 14 % fewer time points than the shared one (16.66 against 19.30 million over
       the three corners in the ``.ci/run`` of 3e21541 and c8723f4).
     - ``.ci/run`` timed with ``taskset -c 0,1``
     - yes
   * - 3
     - signoff samples one grid point and one point between per table, so a formula table 15 %
       off elsewhere could ship.
     - high
     - Every formula table is compared with SPICE at every committed grid point and an arc is
       accepted within 2.75 % or 1.1 ps (3.5 % or 1.4 ps until row 24 split the bound).
     - ``tests/test_liberty.py`` (limits both ways, missing table), ``liberty write``
     - yes
   * - 4
     - The published form drops lambda times V_O, so it has no finite gain and the slew at
       1 fF is short at slow inputs.
     - high
     - The extended form keeps the output voltage in both currents and integrates the node
       equation over the ramp. Both forms are reported, and the calibration of at most four
       effective parameters per arc, edge and corner is fitted at a 3 by 3 set of points off the
       grid.
     - ``python -m plumbdelay report`` (both forms over the grid)
     - yes
   * - 5
     - Interpolation and formula error share one bound, so a formula 3.5 % off at grid points
       shows more between them.
     - high
     - Interpolation gets 0.3 of the arc bound (refinement rule) and the formula 0.55 of it
       (acceptance), since row 24 gave 0.15 to the deck difference. Formula tables are refined on their own curvature. The plan's cap of 3
       added points per axis left inv_2 3.3 to 4 times over the interpolation share at every
       corner, so the cap is 10 and each round splits only the axis along which the worst cell
       bends. A formula arc whose refinement stops at the cap above its share leaves its cell out,
       and a characterised cell without a committed grid for every pin stops the stage.
     - ``tests/test_grids.py``, ``tests/test_variants.py``, ``tests/test_liberty.py``, signoff
       arcs between points
     - yes
   * - 6
     - Timed paths compare STA's slowest state with the state ngspice runs.
     - high
     - Side inputs constant, ``set_case_analysis`` and ``sta_cond_default_arcs_enabled 0``.
       The slice design's path from c through a21oi_1 B1 holds A1 and A2 low. OpenSTA 3.1.0
       still merged the transitions of the arcs that the constants disable into the output's
       slew. A scratch run of the paths stage put that path 12.3 % above ngspice at tt, 0.1 ns
       and a falling input, and 5.8 % above with those edges disabled, so ``sta/paths.tcl``
       disables them outright while a case holds.
     - ``tests/test_paths.py`` (with the other two B1 states three times as slow, or with three
       times the transition, STA's arrival equals that of a library whose states are alike);
       ``python -m plumbdelay paths`` on the spice library, which holds a21oi_1
     - yes
   * - 7
     - Mapping fails when the library lacks its only inverter or buffer.
     - high
     - A project techmap supplies NOT from nor2_2 with B tied low and BUF from two NOTs. ABC gets
       stand-in cells for them in a copy of the library, and the techmap replaces the stand-ins.
     - ``tests/test_paths.py`` (a mapping per library lacking one cell, and with {inv_2},
       {buf_8}, {inv_2, buf_8} and {nor2_2})
     - yes
   * - 8
     - A pending row keyed on the bare name has nothing failing under it in the other variant.
     - medium
     - Rows for left-out cells name the variant.
     - ``signoff run`` for both variants in CI
     - yes
   * - 9
     - mux2_1's S arc in state A0&!A1 has three stages.
     - medium
     - Stage chains come from the conducting paths per arc and state. A stage whose other input
       moves beside the driving one holds it at its level after the edge.
     - ``tests/test_chains.py`` (chains of the six cells, mux2_1's three-stage S state)
     - yes
   * - 10
     - The stage capacitances the formula needs are not produced (buf_8's net1 carries about
       23 fF of gate).
     - medium
     - A caps stage measures charge over swing. It covers one-input cells now.
     - ``tests/test_caps.py`` (inv_2's pin against gate width); net1 with the caps stage in full
     - inv_2: yes; net1: no
   * - 11
     - The cache key misses a model file included from inside a ``.subckt``.
     - medium
     - The key follows ``.lib`` and ``.include`` transitively.
     - ``tests/test_spice.py`` (edits ``sg13g2_moslv_parm.lib`` in a copy of the kit)
     - yes
   * - 12
     - Leakage and energy are claimed but never written.
     - medium
     - Both variants will carry them from the step 4 runs.
     - a hand check at inv_2, 18.6 ps, 1 fF
     - no (not built)
   * - 13
     - The spice variant's budget does not close. 18 arc states at three corners on refined grids
       are about 14,000 points, and at 0.4 s a point that is 86 to 98 core-minutes, 50 to 60
       minutes on 2 cores before anything else.
     - high
     - The step follows the predicted output slew above a floor of a fiftieth of the ramp, and
       the spice grids are refined to their own share (3 % or 1.2 ps), which left 63 to 121
       points a table. ``make bench-char`` on the tree of 93e39a8 (2026-12-21) ran all 5,258
       points of the six cells at tt, ss and ff from an empty cache in 26.6 core-minutes of
       ngspice against the plan's 28, at 0.30 s a point on average (0.10 s for inv_2 to 0.49 s
       for mux2_1) with other runs sharing the machine. Two runs of ``.ci/run`` pinned to two CPUs
       simulated the same points in the same 19,295,780 time points in 22.9 core-minutes
       (93e39a8, whole run 34 minutes) and 29.2 core-minutes (bfe2bdb, 42 minutes), 0.26 and 0.33 s
       a point against the plan's 0.22 s. The miss is listed.
     - ``make bench-char``, and ``.ci/run`` pinned with ``taskset -c 0,1``
     - yes
   * - 14
     - A corner whose accepted cells are inv_2 and buf_8 alone keeps a library that cannot map the
       small design, so the mapping and the timed-path gate fail.
     - high
     - A formula corner is written only when its accepted cells map the slice or the chain design,
       decided by running the mapping. The chain design is mapped by the techmap alone, so
       sg13g2_inv_2 alone, from which ABC builds no AND or OR, maps it and its paths are timed.
     - ``tests/test_paths.py`` (mappings with {inv_2}, {buf_8} and {inv_2, buf_8}),
       ``tests/test_config.py`` (a corner that maps neither design gets no lib)
     - yes
   * - 15
     - A table of a stage node over its own stage's input and output leaves out the driven stage,
       so buf_8's net1 is off by about 18 times C_GD2 near the output stage's switching point.
     - medium
     - Two-port matrices per stage (C_OO, C_OI, C_IO, C_II), chains integrated as coupled nodes.
       With ngspice's DC currents and the stage planes, buf_8 at tt came within 0.13 % of ngspice
       at 18.6 ps, 641 ps and 2.5 ns with 1 fF and 2.4 pF, both edges (``make doc`` at a4ddac5 on
       2026-12-21, in ``doc/solver_gate.md``). The test holds two of those points within 0.1 %
       (0.081 % worst, ``pytest tests/test_gate.py`` at b66436d on 2026-12-21).
     - ``tests/test_gate.py`` (buf_8 with the DC tables against ngspice), ``python -m plumbdelay
       solve --chain``
     - yes
   * - 16
     - The capacitance planes were not budgeted (about 560,000 AC analyses on a 25 mV grid).
     - medium
     - A 50 mV grid split to 25 mV where an entry changes by more than 2 %, stages shared by
       states tabulated once, and a budget of 3 core-minutes at three corners. One session per
       distinct stage circuit measures the whole 25 mV grid with four copies of the stage a run,
       and the split rule keeps the points it needs. mux2_1's net6 stage is symmetric, so four of
       its states take their twin's plane. Every stage state of the six cells took 103 s of
       ngspice at tt, ss and ff, against 354 s at ad5cd7f on two cores. The DC current
       planes stay with inv_2 at every corner and buf_8 at tt.
     - the caps stage's timing, printed per stage state; ``caps --compare`` against earlier planes
       (0.5 % an entry); ``make bench-solver``
     - yes
   * - 17
     - A V_M bound of 0.5 mV, which is also the sweep step, costs 1.9 of the 2 ps of the solver gate
       at ss, 2.5 ns and 1 fF.
     - medium
     - V_M is interpolated on a 0.5 mV sweep and held within 0.1 mV (0.4 ps at ss). The pair fit
       also holds the peak gain within 3 % and the input level over the output swing.
     - ``tests/test_devices.py`` (both bounds just inside and just past, both ways)
     - yes
   * - 18
     - A formula library with no accepted cell makes signoff's logic and arcs checks judge
       nothing. If exactly those items stand in ``signoff/pending``, CI passes with no usable
       method model at a locked corner.
     - high
     - Fixed. Those checks never stand in ``signoff/pending``. A corner with no accepted cell is
       left out by dropping its lib from ``signoff/formula.toml``, which ``make`` writes from the
       acceptance, and stands in the list as the corner's own row. sg13g2_inv_2 is now accepted at
       tt, ss and ff.
     - ``signoff run`` of the formula variant, ``tests/test_config.py``
     - yes
   * - 19
     - ``make check`` ran only pytest and signoff, so the solver, timed-path and regression
       gates would never run in CI.
     - high
     - ``make check`` now runs every stage first and stops on the first failure. The solver gate
       runs there at tt, ss and ff, and so does the timed-path gate on every library. The
       regression stage is not built and stands in ``signoff/pending``.
     - ``Makefile`` (``check: all``)
     - yes
   * - 20
     - Capacitances from rail-state charge curves miss the device states near V_M that decide
       the slow-input, small-load points.
     - high
     - Fixed for inv_2. The caps stage tabulates the two-port matrix over V_IN and V_O, past the
       rails. With ngspice's DC current table and these planes the node equation reproduces
       ngspice at 0.641 ns and 12.45 fF at tt within 0.0077 % (delay and slew, both edges), and
       the test held it within 0.01 % (``pytest tests/test_formula.py``, 2026-12-21 at b66436d).
       With step 4's step cap at 1 ps in place of 2 ps the falling input's slew lies 0.0107 %
       off, and the test stands as a listed miss.
       The transient playback runs the same planes as XSPICE table models in ngspice and meets
       the solver within 0.25 % or 0.1 ps.
     - ``tests/test_formula.py`` (reference integration with the DC table against ngspice),
       ``tests/test_playback.py`` (playback against the solver at one point)
     - yes
   * - 21
     - No published region covers a switching device that turns linear before the ramp ends,
       so the slew thresholds use region A's saturated current there.
     - high
     - Open for the form as published, which is kept as published. The extended form integrates
       the node equation over the ramp with the full currents, so it has no such case.
     - ``tests/test_formula.py`` listed miss at the falling output, 1.263 ns, 46.8 fF
     - yes (open)
   * - 22
     - The CI budget leaves out calibration, run one fit after another at 9.9 to 10.9 s, and the
       caps stage at 586 core-seconds at tt against a 2 core-minute row. Six cells at three
       corners then come to 50 to 64 minutes on 2 CPUs.
     - high
     - Calibration in the process pool (4 core-minutes for 108 fits), the caps stage at three
       corners within 3 core-minutes, and the CI row taken as the sum of the measured rows. Each
       fit's Jacobian now runs in one batch with the point it starts from, and the batch
       integrator takes a second-order predictor and stops Newton at an update below 10 uV. In
       the ``.ci/run`` of fcc2f2a pinned to two CPUs the 108 fits took 3.1 core-minutes and their
       486 training points 2.8 core-minutes of ngspice. The caps stage measures each distinct
       stage circuit once on the 25 mV grid with four copies a run. Every stage state at tt, ss
       and ff took 103 s of ngspice CPU time (86b5ead, ``taskset -c 0,1`` with two workers), with
       every entry within 0.044 % of the planes of ad5cd7f (``caps --compare``).
     - ``make bench-char`` (the spice characterisation's core-minutes), the caps stage's and the
       calibration's printed core-seconds, ``.ci/run`` pinned with ``taskset -c 0,1``
     - yes
   * - 23
     - At a21oi_1 B1, tt, 1 fF and a falling output, the states A1&!A2 and !A1&!A2 tie in delay
       while their transitions differ by 29 to 32 %, so a default group taken from the slowest
       delay's state steps in transition.
     - high
     - The default group takes each table's pointwise maximum over the states and is refined
       with them. signoff's arcs check on a library of a21oi_1 whose tables span 1.263 and
       2.5074 ns and 1 and 1.5 fF (``doc/default_group_probe.py``) compared the default group
       with the range over the side states, for the slew too. At 1.263 ns and 1.5 fF the
       default's fall transition of 199.1 ps stood against ngspice's 155.8 to 200 ps, and at the
       point between against 201.3 to 259 ps, and every item passed. The default group is
       written.
     - ``tests/test_timing_groups.py`` (unequal states in both orders), ``tests/test_grids.py``
       (refinement on the default), signoff's arcs check
     - yes
   * - 24
     - Every spice slew read 0.55 to 0.65 % below signoff's runs at e58bb73, so a formula slew
       accepted at -3.5 % reads -4.1 % at a grid point and -5.6 % at a cell centre.
     - medium
     - The deck difference gets 0.15 of the bound, read from signoff's on-grid items in every CI
       run, and the formula acceptance becomes 2.75 % or 1.1 ps, which holds inv_2 at tt out
       (fall transition +3.1 %, +1.5 ps, at 174 ps and 9.6 fF).
     - a check on signoff's on-grid items, the acceptance test at the new limits
       (``tests/test_liberty.py``, ``tests/test_variants.py`` for a pin of three states)
     - yes (``plumbdelay/deckdiff.py``, ``tests/test_deckdiff.py``); two slews stand in
       ``signoff/pending`` (row 31)
   * - 25
     - The step rule's test sat where the step has no effect, and the state with least margin
       (a21oi_1 B1 with A1 and A2 low) took its scale from a path that does not conduct.
     - medium
     - The scale comes from the network that turns on at the output in that arc and state (since
       row 30 in each input edge). The test runs 18.6 ps with 129.6 fF and 174 ps with 0.6 pF on
       a21oi_1 B1 (!A1&!A2), mux2_1 A0 and mux2_1 S (A0&!A1) at tt and ff. ``make bench-char``
       showed the floor's 2 ps cap 1.0 % (0.12 ps) off on buf_8's rising transition at ff,
       96.6 ps and 4 fF, so the cap is 1 ps. With it every delay and transition of the 24 arc-states lay within
       0.48 of the bound (a21oi_1 B1 with A1 and A2 low, ff, 18.6 ps and 0.6 pF, -0.144 %), at
       2,390 to 4,256 time points a point against 23,906 to 93,487 at the fine step (``make
       bench-char`` on the tree of 93e39a8, 2026-12-21).
     - ``tests/test_step.py``, ``make bench-char``
     - yes
   * - 26
     - The tight regression configuration loosened the step to a tenth of the ramp, which puts
       the 2.5 ns, 1 fF slew about 75 % high.
     - medium
     - Tight keeps step 4's step and settle window and tightens only reltol, abstol and vntol.
     - the tight regression's baseline against the typical one
     - no (``project:step6:regression``)
   * - 27
     - The second edge of a shared transient reads a stack's inner node where the first edge left
       it. At sg13g2_a21oi_1 A2 to Y rise (A1 high, B1 low), ss, 640.8 ps and 6.6 fF the table
       of c8723f4 gave 320.3 ps against 328.1 ps from signoff's run, 0.48 of the arc bound
       against the deck difference's share of 0.15.
     - high
     - One transient per input edge in the same looping session, each from the DC operating point
       of the inputs before its edge, and the path deck the same way. The table now gives
       328.2 ps there.
     - ``tests/test_dc_start.py`` (that point and mux2_1 A0 to X fall at tt, 2.5074 ns and 1 fF
       against a deck of the test's own, which must read both at least 1.5 % fast when the
       falling input follows a rising one); the deck difference from signoff's on-grid items
     - yes
   * - 28
     - The plan's budget rows still quoted the caps stage at 586 core-seconds for tt alone and
       calibration at 10 s a fit, so they summed past the 45-minute trigger while CI measured
       32.3 minutes.
     - high
     - The rows carry the figures measured at c8723f4, and the README gives the figures of the
       latest ``.ci/run``.
     - ``.ci/run`` pinned with ``taskset -c 0,1``
     - yes
   * - 29
     - The per-point budget averaged the six cells equally, while points follow the tables, so a
       point costs 0.239 s weighted by tables.
     - medium
     - The row is the characterisation's total ngspice CPU over its points, which the
       characterise stage prints per cell and corner.
     - the characterise stage's printed figures in CI
     - yes
   * - 30
     - With each edge from its DC state nothing after the output's rail check is read, so the
       settle window no longer has to cover the inner nodes.
     - medium
     - Each transient ends 0.35 ns plus 15 predicted output slews after its ramp, sized from a
       scratch run of every arc-state at three corners that came no closer than 1.5 times the
       time its output took to enter the 2 % band. The step and the window of each transient
       follow the network that turns on in its own edge, no longer the smaller scale of the two
       (sg13g2_nand3_1's rising input falls through a stack of 6.0 times inv_2's L/W, its falling
       input rises through 2.0).
     - ``make bench-char``, ``tests/test_step.py``, the rail check in ``tests/test_characterise.py``
     - yes
   * - 31
     - signoff's own runs take a largest step of ten times (10 ps plus a hundredth of the ramp) with
       ``method=gear trtol=0.15`` and measure between 78 to 224 time points, so they read slews
       0.4 % above converged runs of the same netlist, and up to 0.81 % (sg13g2_a21oi_1 B1 to Y
       rise at ff), past the deck difference's 0.75 %. Taking that step control into the decks
       would move the tables 0.47 to 0.73 % from runs at a quarter of the fine step.
     - medium
     - The decks keep their converged step. ``deckdiff`` fails on every item past the bound that
       ``signoff/pending`` does not list with a ``tool:`` reason and on every such row with no item
       past the bound under it, and the step rule's check against the fine step stands in.
     - ``tests/test_deckdiff.py``, ``tests/test_step.py``, ``make bench-char``, the runs in
       ``doc/method.rst`` (Characterisation decks)
     - yes
   * - 32
     - Leakage taken from the VDD source alone leaves out the gate current that a high input's
       source drives through the cell to VSS, 502 of 515 pW for sg13g2_nor2_2 A&B at ff, where
       signoff's runs and the kit's Liberty count every source.
     - medium
     - Leakage is the power of every source at the state's operating point: the supply's current
       times VDD plus each high input's current times VDD.
     - ``tests/test_leakage.py`` (inv_2 at tt against the off device's current from the fit's DC
       sweep plus the on device's gate current), signoff's leakage items
     - yes
   * - 33
     - The supply current read in the transient just before the ramp rings by some hundred pA at
       the first time steps (sg13g2_nand3_1 at ff: +38 pA against -242 pA at the operating point),
       so the leakage taken off the internal energy had the wrong sign.
     - low
     - The arc deck reads the supply current of the operating point (the transient's first
       point), and a supply that takes current there is refused.
     - ``tests/test_power.py``
     - yes
