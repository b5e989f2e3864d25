Design review
=============

Before design work the plan went to a design review whose readers had only the requirements and
the plan, and a second reading of the plan and the specification added four cases (rows 13 to 16).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. "Exists" says whether that test or run is in the repository now. Open rows
also stand in ``signoff/pending``.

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
       conductance near V_M. The V_M and gain bounds of the fit come with step 1 in full.
     - ``tests/test_devices.py`` for the fit; the solver gate at the 1 fF column for the rest
     - fit: yes; gate: no
   * - 2
     - CI cannot run every arc, state and corner with refinement probes inside 60 minutes on
       2 cores.
     - high
     - Both edges in one transient, probes only in ``make grids``, CI simulates committed grids,
       budgets in core-minutes.
     - ``.ci/run`` timed with ``taskset -c 0,1``
     - yes
   * - 3
     - signoff samples one grid point and one point between per table, so a formula table 15 %
       off elsewhere could ship.
     - high
     - Every formula table is compared with SPICE at every committed grid point and an arc is
       accepted within 3.5 % or 1.4 ps.
     - ``tests/test_liberty.py`` (limits both ways, missing table), ``liberty write``
     - yes
   * - 4
     - The published form drops lambda times V_O, so it has no finite gain and the slew at
       1 fF is short at slow inputs.
     - high
     - The extended form keeps the output voltage in both currents. Both forms are reported.
       Calibration of effective parameters is not built.
     - ``python -m plumbdelay report`` (both forms over the grid)
     - yes
   * - 5
     - Interpolation and formula error share one bound, so a formula 3.5 % off at grid points
       shows more between them.
     - high
     - Interpolation gets 0.3 of the arc bound (refinement rule) and the formula 0.7 of it
       (acceptance). Formula tables are refined on their own curvature. The plan's cap of 3
       added points per axis left inv_2 3.3 to 4 times over the interpolation share at every
       corner, so the cap is 10 and each round splits only the axis along which the worst cell
       bends.
     - ``tests/test_grids.py``, ``tests/test_liberty.py``, signoff arcs between points
     - yes
   * - 6
     - Timed paths compare STA's slowest state with the state ngspice runs.
     - high
     - Side inputs constant, ``set_case_analysis`` and ``sta_cond_default_arcs_enabled 0``.
     - the timed-path gate
     - no (not built)
   * - 7
     - Mapping fails when the library lacks its only inverter or buffer.
     - high
     - A project techmap supplies NOT and BUF from cells that are present.
     - a mapping test per library lacking one cell
     - no (not built)
   * - 8
     - A pending row keyed on the bare name has nothing failing under it in the other variant.
     - medium
     - Rows for left-out cells name the variant.
     - ``signoff run`` for both variants in CI
     - yes
   * - 9
     - mux2_1's S arc in state A0&!A1 has three stages.
     - medium
     - Stage chains come from the conducting paths per arc and state.
     - a unit test of mux2_1's stage chains
     - no (not built)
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
     - A formula library with no accepted cell makes signoff's logic and arcs checks judge
       nothing. If exactly those items stand in ``signoff/pending``, CI passes with no usable
       method model at a locked corner.
     - high
     - Open. sg13g2_inv_2 misses the acceptance at tt (see ``signoff/pending``), so the formula
       library is empty and the rows stand with that reason. The fix is a formula that passes
       (better fit, charge tables, calibration), after which the rows must go.
     - ``signoff run`` of the formula variant
     - yes (open)
   * - 14
     - ``make check`` ran only pytest and signoff, so the solver, timed-path and regression
       gates would never run in CI.
     - high
     - ``make check`` now runs every stage first and stops on the first failure. The solver,
       timing and regression stages are not built and stand in ``signoff/pending``.
     - ``Makefile`` (``check: all``)
     - yes
   * - 15
     - Capacitances from rail-state charge curves miss the device states near V_M that decide
       the slow-input, small-load points.
     - high
     - Not built. With ngspice's own DC currents and the rail-state capacitances, integrating the
       node equation still left sg13g2_inv_2 at tt, 2.5 ns, 1 fF 5.4 % slow in delay and 4.8 %
       short in slew (falling input), so the charge table over V_IN and V_O is needed for the
       solver gate.
     - the solver gate at the 1 fF column
     - no (listed)
   * - 16
     - No published region covers a switching device that turns linear before the ramp ends,
       so the slew thresholds use region A's saturated current there.
     - high
     - Open for the published form, which is kept as published. The extended form linearises
       both currents about the delay threshold, so it shares the weakness at the slew
       thresholds.
     - ``tests/test_formula.py`` listed miss at the falling input, 641 ps, 78 fF
     - yes (open)
