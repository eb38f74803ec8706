* hence-aged IO study {title}
* -----------------------------------------------------------------------------
* pad_study.sp
* One edge of an IO pad arc on the kit's netlist
* -----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
{options}

* supplies
{supplies}

* stimulus, a straight ramp whose 10-90% time is the index slew
{stimulus}

* load and cell
CLOAD {output} 0 {load}
XDUT {ports} {cell}
{initial}

.control
{prelude}
tran {tstep} {tstop} 0 {tmax}{uic}
meas tran delay trig v({pin}) val={pin_middle} {edge}=1 targ v({output}) val={output_middle} {edge}=1
let points = length(time)
let end_time = time[points - 1]
let end_level = v({output})[points - 1]
print points end_time end_level
.endc
.end
