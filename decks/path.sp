* {title}
{models}
.temp {temp}

* supply and the mapped netlist
Vdd vdd 0 {vdd}
{netlist}

* inputs held at their levels, and a load on every output
{held}
{loads}

* the start input rises at t0, settles, then falls
Vin {start} 0 PWL({pwl})

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1
tran {step} {stop} 0 {step}

* rising input
meas tran delay_1 trig v({start}) val={in_rise} rise=1 targ v({end}) val={out_1} {edge_1}=1
meas tran level_0 find v({end}) at={t0}
meas tran level_1 find v({end}) at={t2}

* falling input
meas tran delay_2 trig v({start}) val={in_fall} fall=1 targ v({end}) val={out_2} {edge_2}=1
meas tran level_2 find v({end}) at={t4}

echo RESULT rise $&delay_1 $&level_0 $&level_1
echo RESULT fall $&delay_2 $&level_1 $&level_2
quit
.endc
.end
