* -----------------------------------------------------------------------------
* pin_power_point.spi
* One slew of an input-pin power run
* -----------------------------------------------------------------------------
* point {k}
alterparam slew = {slew}
reset
stop when time > {ramp_end} {settled}
tran {tmax} {tstop} 0 {tmax}
meas tran supply_{k} integ i({supply})
meas tran quiet_{k} find i({supply}) at={t_quiet}
meas tran charge_{k} integ i(VIN)
let end_time_{k} = time[length(time) - 1]
print end_time_{k}
delete all
