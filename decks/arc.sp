* {title}
{models}
.temp {temp}

* supply, cell and load
Vdd vdd 0 {vdd}
{dut}
Cload out 0 {load}

* input ramp, one edge a transient
Vin in 0 PWL({pwl})

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1

* points of this session
compose ramps_rise values {ramps_rise}
compose ramps_fall values {ramps_fall}
compose loads values {loads}
compose windows_rise values {windows_rise}
compose windows_fall values {windows_fall}
compose steps_rise values {steps_rise}
compose steps_fall values {steps_fall}
compose tails_rise values {tails_rise}
compose tails_fall values {tails_fall}{shape_vectors}

let k = 0
while k < {count}
  let t0 = {lead}
  let load = loads[k]
  alter cload = $&load

  * Run each edge from the DC operating point with the input at its level before the edge. A
  * second edge in the same transient finds a stack's inner node where the first edge left it,
  * and only leakage moves that node on.

  * End each run 0.618034 of a step after its window, a fraction that no round window or step
  * lines up with. A stop time a whole number of steps after the last breakpoint is reached a
  * few hundred ulps short, and ngspice 45 then aborts with "timestep too small" or loops on the
  * rest. Below a 0.5 ps step the tail is 0.618034 of 0.5 ps, because ngspice ended a run at
  * 0.07 ps steps short of its end with 0.04 ps to go.

  * rising input
{rise_input}
  tran $&step $&stop 0 $&step
  meas tran delay_1 trig v(in) val={in_rise} rise=1 targ v(out) val={out_1} {edge_1}=1
  meas tran slew_1 trig v(out) val={slew_1_from} {edge_1}=1 targ v(out) val={slew_1_to} {edge_1}=1
  meas tran level_0 find v(out) at=$&t0
  meas tran level_1 find v(out) at=$&t2
  meas tran charge_1 integ i(vin) from=$&t0 to={rise_charge_to}
  meas tran supply_1 integ i(vdd) from=$&t0 to=$&t2
  let idle_1 = i(vdd)[0]
  let points_1 = length(time)
  echo RESULT rise$&k $&delay_1 $&slew_1 $&level_0 $&level_1

  * Keep what the later lines need in variables, because destroying the plot drops its vectors.
  set charge_rise = $&charge_1
  set supply_rise = $&supply_1
  set idle_rise = $&idle_1
  set points_rise = $&points_1
  destroy $curplot

  * falling input
{fall_input}
  tran $&step $&stop 0 $&step
  meas tran delay_2 trig v(in) val={in_fall} fall=1 targ v(out) val={out_2} {edge_2}=1
  meas tran slew_2 trig v(out) val={slew_2_from} {edge_2}=1 targ v(out) val={slew_2_to} {edge_2}=1
  meas tran level_2 find v(out) at=$&t0
  meas tran level_3 find v(out) at=$&t2
  meas tran charge_2 integ i(vin) from=$&t0 to={fall_charge_to}
  meas tran supply_2 integ i(vdd) from=$&t0 to=$&t2
  let idle_2 = i(vdd)[0]
  let points = $points_rise + length(time)
  echo RESULT fall$&k $&delay_2 $&slew_2 $&level_2 $&level_3

  * input charge over each ramp, and the time points of both runs
  echo RESULT pin$&k $charge_rise $&charge_2 $&points

  * Give the supply charge from the ramp's start to the window's end, and the supply current of the
  * operating point. The transient's current before the ramp rings by some hundred pA at the first
  * steps, as large as a cold corner's leakage, so the leakage is read at the operating point.
  echo RESULT supply$&k $supply_rise $idle_rise $&supply_2 $&idle_2
  destroy $curplot
  let k = k + 1
end
quit
.endc
.end
