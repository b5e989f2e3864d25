* plumbdelay device sweep: drain current over VGS and VDS, every device size of the cells
.lib cornerMOSlv.lib {section}
.temp {temp}
.options gmin=1e-15

* sweep sources, shared by every device; pMOS nodes follow them in magnitude
vgs gn 0 0
vds dn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

* supply and input of the output pairs' own inverters
vtvdd tvdd 0 {vdd}
vtin tin 0 0

{devices}

.control
set num_threads = 1

* VDS runs past both rails, so the laws hold where the output overshoots
dc vds {low} {high} {step} vgs 0 {vdd} {step}
wrdata {table} {vectors}
let points = length(v(dn))
echo "RESULT points $&points"

* Transfer curves of the output pairs. A tighter reltol keeps Newton's error on the curve's
* shoulders well below the fit's curve tolerance (it reached 90 uV at the default).
option reltol=1e-6
{curves}
.endc
.end
