* {title}
{models}
.temp {temp}

* supply and the mapped netlist
Vdd vdd 0 {vdd}
{netlist}

* inputs held at their levels, and a load on every output
{held}
{loads}

* the start input, one edge a transient
Vin {start} 0 PWL({pwl_rise})

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1

* Each edge starts from the DC operating point with the start input at its level before the
* edge, as the characterisation's decks do.

* rising input
tran {step} {stop_rise} 0 {step}
meas tran delay_1 trig v({start}) val={in_rise} rise=1 targ v({end}) val={out_1} {edge_1}=1
meas tran level_0 find v({end}) at={t0}
meas tran level_1 find v({end}) at={end_rise}
echo RESULT rise $&delay_1 $&level_0 $&level_1
destroy $curplot

* falling input
alter @vin[pwl] = [ {pwl_fall} ]
tran {step} {stop_fall} 0 {step}
meas tran delay_2 trig v({start}) val={in_fall} fall=1 targ v({end}) val={out_2} {edge_2}=1
meas tran level_2 find v({end}) at={t0}
meas tran level_3 find v({end}) at={end_fall}
echo RESULT fall $&delay_2 $&level_2 $&level_3
quit
.endc
.end
