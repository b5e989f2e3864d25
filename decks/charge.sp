* plumbdelay charge over swing: input pin, gate-to-drain and output charge of one stage
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temp}
.options reltol=1e-5 abstol=1e-14 chgtol=1e-18

vdd vdd 0 {vdd}
vss vss 0 0

* input pin: the input swings, the output is free
vinf inf 0 pwl({input_wave})
{instance_free}

* input held low and high, the output swung by a source
vinl inl 0 0
voutl outl 0 pwl({output_wave})
{instance_low}
vinh inh 0 {vdd}
vouth outh 0 pwl({output_wave})
{instance_high}

.control
set num_threads = 1
tran {step} {stop}
{measures}
.endc
.end
