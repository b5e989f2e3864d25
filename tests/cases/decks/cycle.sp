* {title}
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temp}

Vdd vdd 0 {vdd}
Xdut {nets} {cell}
Cload out 0 {load}
Vin in 0 PWL({pwl})

.control
set num_threads = 1
tran {step} {stop} 0 {step}
meas tran supply_rise integ i(vdd) from={start} to={middle}
meas tran supply_fall integ i(vdd) from={middle} to={end}
echo RESULT cycle $&supply_rise $&supply_fall
quit
.endc
.end
