* {title}
{models}
.temp {temp}

* supply, cell and load
Vdd vdd 0 {vdd}
{dut}
Cload out 0 {load}

* input rises at t0, settles, then falls
Vin in 0 PWL({pwl})

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1

* points of this session
compose ramps_rise values {ramps_rise}
compose ramps_fall values {ramps_fall}
compose loads values {loads}
compose windows values {windows}
compose steps values {steps}
compose tails values {tails}

let k = 0
while k < {count}
  * times of the ramp pair, load and step
  let t0 = {lead}
  let t1 = t0 + ramps_rise[k]
  let t2 = t1 + windows[k]
  let t3 = t2 + ramps_fall[k]
  let t4 = t3 + windows[k]
  let load = loads[k]
  let step = steps[k]

  * End the run 0.618034 of a step after t4, a fraction that no round window or step lines
  * up with. A stop time a whole number of steps after the last breakpoint is reached a few
  * hundred ulps short, and ngspice 45 then aborts with "timestep too small" or loops on the rest.
  * Below a 0.5 ps step the tail is 0.618034 of 0.5 ps, because ngspice ended a run at 0.07 ps
  * steps short of t4 with 0.04 ps to go.
  let stop = t4 + tails[k]

  * apply the point and run
  alter @vin[pwl] = [ 0 0 $&t0 0 $&t1 {vdd} $&t2 {vdd} $&t3 0 ]
  alter cload = $&load
  tran $&step $&stop 0 $&step

  * rising input
  meas tran delay_1 trig v(in) val={in_rise} rise=1 targ v(out) val={out_1} {edge_1}=1
  meas tran slew_1 trig v(out) val={slew_1_from} {edge_1}=1 targ v(out) val={slew_1_to} {edge_1}=1
  meas tran level_0 find v(out) at=$&t0
  meas tran level_1 find v(out) at=$&t2

  * falling input
  meas tran delay_2 trig v(in) val={in_fall} fall=1 targ v(out) val={out_2} {edge_2}=1
  meas tran slew_2 trig v(out) val={slew_2_from} {edge_2}=1 targ v(out) val={slew_2_to} {edge_2}=1
  meas tran level_2 find v(out) at=$&t4

  * input charge over each ramp, for the pin capacitance, and the time points
  meas tran charge_1 integ i(vin) from=$&t0 to=$&t1
  meas tran charge_2 integ i(vin) from=$&t2 to=$&t3
  let points = length(time)

  echo RESULT rise$&k $&delay_1 $&slew_1 $&level_0 $&level_1
  echo RESULT fall$&k $&delay_2 $&slew_2 $&level_1 $&level_2
  echo RESULT pin$&k $&charge_1 $&charge_2 $&points
  destroy $curplot
  let k = k + 1
end
quit
.endc
.end
