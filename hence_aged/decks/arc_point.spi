* -----------------------------------------------------------------------------
* arc_point.spi
* One index point of an arc run
* -----------------------------------------------------------------------------
* point {k}
alterparam slew = {slew}
alterparam cload = {load}
reset

* No largest step is given, so ngspice holds every step to tmax until
* nostepsizelimit is set
stop when v({output}) {stop_relation} {stop_level} when time > {ramp_end} {settled}
tran {tmax} {tstop}

* delay, slew and pin charge at the settled stop
meas tran delay_{k} trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_out_mid} {out_edge}=1
meas tran first_{k} when v({output})={v_first} {out_edge}=1
meas tran second_{k} when v({output})={v_second} {out_edge}=1
meas tran charge_{k} integ i(VIN)
meas tran quiet_{k} find i({supply}) at={t_quiet}
let settle_time_{k} = time[length(time) - 1]
delete all

* Stack nodes charge on in subthreshold long after the output settles, so the
* run resumes to the end of the energy window. With nostepsizelimit set the
* resumed steps may grow to a fiftieth of tstop. The stop on time ge lands on
* the breakpoint at the window's end, before a first-order step.
if settle_time_{k} < {window_end}
  set nostepsizelimit
  stop when time ge {window_end}
  resume
  unset nostepsizelimit
end

* Supply charge by the trapezoidal rule. meas integ takes Simpson's rule over
* equal steps, which on the ringing currents of trapezoidal integration leaves
* an error of the ringing times the step.
let samples_{k} = length(time)
let steps_{k} = time[1, samples_{k} - 1] - time[0, samples_{k} - 2]
let drawn_{k} = i({supply})
let supply_{k} = mean(steps_{k} * (drawn_{k}[1, samples_{k} - 1] + drawn_{k}[0, samples_{k} - 2])) * (samples_{k} - 1) / 2
let end_time_{k} = time[length(time) - 1]
let end_level_{k} = v({output})[length(time) - 1]
print supply_{k} end_time_{k} end_level_{k}
delete all
