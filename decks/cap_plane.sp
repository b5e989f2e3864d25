* plumbdelay capacitance plane: two-port capacitances and DC output current of one stage
.lib cornerMOSlv.lib {section}
.temp {temp}

* the stage, with its device lines as the kit netlist gives them
{subckt}

vdd vdd 0 {vdd}
vss vss 0 0

* Shared input and output nodes carry the AC drive. The input is driven in quadrature with the
* output, so that the change of the port currents between two frequencies separates the four
* capacitances: the conductances stay the same, the output drive moves the imaginary part of a
* port current and the input drive moves its real part.
vi i 0 dc 0 ac 1 90
vo o 0 dc 0 ac 1

* Copies of the stage at a block of input levels each, so that one AC run gives a block of a row
* of the plane. Each port hangs from its shared node through its own source, which sets the
* input level and senses the port current.
{stages}

.control
set num_threads = 1
set numdgt = 15

* output levels, one row of the plane each, and the input levels of the copies, block by block
* Negative values are put in parentheses, because compose reads "-0.3 -0.25" as one difference.
compose out_axis values {out_axis}
compose in_levels values {in_levels}
compose sweep_levels values {sweep_levels}
let copies = {copies}
let blocks = {blocks}

* The port currents of every copy are written to a table, a line per frequency, because reading
* them one copy at a time in this loop costs more than the analyses. ngspice 45 runs a single
* frequency for "ac lin 2", so three are run.
set appendwrite
let b = 0
while b < blocks
  let k = 0
  while k < copies
    let index = b * copies + k
    let level = in_levels[index]
    alter vin$&k dc = $&level
    let k = k + 1
  end
  let j = 0
  while j < length(out_axis)
    let level = out_axis[j]
    alter vo dc = $&level
    ac lin {frequency_count} {frequency_low} {frequency_high}
    wrdata {rows} {ports}
    destroy $curplot
    echo RESULT row $&j $&level
    let j = j + 1
  end
  let b = b + 1
end
unset appendwrite

* DC current into every output, when asked for
* The copies are moved to input levels a sweep span apart, so that each covers its own part
* of the input range.
if {sweep}
  let k = 0
  while k < copies
    let level = sweep_levels[k]
    alter vin$&k dc = $&level
    let k = k + 1
  end
  dc vo {out_low} {out_high} {sweep_out_step} vi 0 {sweep_span} {sweep_in_step}
  wrdata {table} v(i) {currents}
  let points = length(v(o))
  echo RESULT points $&points
end
quit
.endc
.end
