* {title}
{models}
.temp {temp}

* supply, cell and load
Vdd vdd 0 {vdd}
{dut}
Cload out 0 {load}

* input ramp and the levels of the other inputs
Vin in 0 PWL({pwl})
{sources}

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1

* points of this session
compose ramps_rise values {ramps_rise}
compose ramps_fall values {ramps_fall}
compose steps_rise values {steps_rise}
compose steps_fall values {steps_fall}
compose tails_rise values {tails_rise}
compose tails_fall values {tails_fall}
{levels}{shape_vectors}

let k = 0
while k < {count}
  let t0 = {lead}
{alters}

  * Run each edge from the DC operating point with the input at its level before the edge, and
  * end it just after the ramp, because only the charge over the ramp is kept.

  * rising input
{rise_input}
  tran $&step $&stop 0 $&step
  meas tran charge_1 integ i(vin) from=$&t0 to={rise_charge_to}
  meas tran level_1 find v(out) at=$&t0
  meas tran low_1 min v(out) from=$&t0 to=$&stop
  meas tran high_1 max v(out) from=$&t0 to=$&stop
  set charge_rise = $&charge_1
  set level_rise = $&level_1
  set low_rise = $&low_1
  set high_rise = $&high_1
  destroy $curplot

  * falling input
{fall_input}
  tran $&step $&stop 0 $&step
  meas tran charge_2 integ i(vin) from=$&t0 to={fall_charge_to}
  meas tran level_2 find v(out) at=$&t0
  meas tran low_2 min v(out) from=$&t0 to=$&stop
  meas tran high_2 max v(out) from=$&t0 to=$&stop

  * charge over each ramp, then the output before each edge and its least and greatest level during it
  echo RESULT pin$&k $charge_rise $&charge_2 $level_rise $&level_2 $low_rise $&low_2 $high_rise $&high_2
  destroy $curplot
  let k = k + 1
end
quit
.endc
.end
