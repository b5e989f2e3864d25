* {title}
{models}
.temp {temp}

* supply, cell and input levels
Vdd vdd 0 {vdd}
{sources}
{dut}

.control
* ngspice built with OpenMP starts two threads unless told otherwise
set num_threads = 1

* input levels of every state
{levels}

let k = 0
while k < {count}
{alters}
  op

  * current out of the supply, then out of each input source
  let supply = -i(vdd)
{currents}
  echo RESULT state$&k $&supply{echoes}
  destroy $curplot
  let k = k + 1
end
quit
.endc
.end
