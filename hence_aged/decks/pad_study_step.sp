* hence-aged IO study {title}
* -----------------------------------------------------------------------------
* pad_study_step.sp
* One step in reducing the stalled IO pad deck
* -----------------------------------------------------------------------------
{origin}{models}
{includes}.temp {temp}

{circuit}

.control
tran {tmax} {tstop} 0 {tmax}
let points = length(time)
let end_time = time[points - 1]
print points end_time
.endc
.end
