* plumbdelay stack sweep: the series stacks of the cells, and their device sizes with the source raised
.lib cornerMOSlv.lib {section}
.temp {temp}
.options gmin=1e-15

* sweep sources, shared by every instance; pMOS nodes follow them in magnitude
vgs gn 0 0
vds dn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

* gate level of the devices that a stack holds on
von onn 0 {vdd}
eop onp 0 onn 0 -1

* each stack with its rail at 0, its top on the VDS source and its switching gate on the VGS source
{stacks}

* Each size at every source level, bulk at 0. The gate and drain sources are referred to the
* raised source, so VGS and VDS mean the same as in the stacks.
{raised}

.control
set num_threads = 1
dc vds {low} {high} {step} vgs 0 {vdd} {step}
wrdata {stack_table} {stack_vectors}
wrdata {body_table} {body_vectors}
let points = length(v(dn))
echo "RESULT points $&points"
.endc
.end
