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
meas tran delay trig v(in) val={input_half} fall=1 targ v(out) val={output_half} {edge}=1
meas tran slew trig v(out) val={lower} {edge}=1 targ v(out) val={upper} {edge}=1
echo RESULT edge $&delay $&slew
quit
.endc
.end
