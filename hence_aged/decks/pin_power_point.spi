* -----------------------------------------------------------------------------
* pin_power_point.spi
* One slew of an input-pin power run
* -----------------------------------------------------------------------------
* point {k}
alterparam slew = {slew}
reset

* pin charge at the settled stop
stop when time > {ramp_end} {settled}
tran {tmax} {tstop}
meas tran quiet_{k} find i({supply}) at={t_quiet}
meas tran charge_{k} integ i(VIN)
let settle_time_{k} = time[length(time) - 1]
delete all

* energy window, as in arc_point.spi
if settle_time_{k} < {window_end}
  set nostepsizelimit
  stop when time ge {window_end}
  resume
  unset nostepsizelimit
end
let samples_{k} = length(time)
let steps_{k} = time[1, samples_{k} - 1] - time[0, samples_{k} - 2]
let drawn_{k} = i({supply})
let supply_{k} = mean(steps_{k} * (drawn_{k}[1, samples_{k} - 1] + drawn_{k}[0, samples_{k} - 2])) * (samples_{k} - 1) / 2
let end_time_{k} = time[length(time) - 1]
print supply_{k} end_time_{k}
delete all
