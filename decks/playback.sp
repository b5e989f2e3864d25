* plumbdelay playback: an output pair's transistors and its fitted laws, one inverter each
.lib cornerMOSlv.lib {section}
.temp {temp}

* Run Newton to reltol 1e-6. At the default 1e-3 it stops up to 90 uV from the solution on the
* curve's shoulders, which would hide a fault in the laws below.
.options gmin=1e-15 reltol=1e-6

* fitted laws, in magnitudes for the pMOS
{functions}

* supply and the shared input
vvdd vdd 0 {vdd}
vin in 0 0

* the kit's transistors
xn ykit in 0 0 sg13_lv_nmos {nmos}
xp ykit in vdd vdd sg13_lv_pmos {pmos}

* the laws as current sources
bn ylaw 0 I = {nmos_current}
bp vdd ylaw I = {pmos_current}

.control
set num_threads = 1
dc vin 0 {vdd} {step}
wrdata {curves} v(ykit) v(ylaw)
let points = length(v(ylaw))
echo "RESULT points $&points"
.endc
.end
