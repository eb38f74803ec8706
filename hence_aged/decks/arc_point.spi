* -----------------------------------------------------------------------------
* arc_point.spi
* One index point of an arc run
* -----------------------------------------------------------------------------
* point {k}
alterparam slew = {slew}
alterparam cload = {load}
reset
stop when v({output}) {stop_relation} {stop_level} when time > {ramp_end} {settled}
tran {tmax} {tstop} 0 {tmax}
meas tran delay_{k} trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_out_mid} {out_edge}=1
meas tran first_{k} when v({output})={v_first} {out_edge}=1
meas tran second_{k} when v({output})={v_second} {out_edge}=1
meas tran charge_{k} integ i(VIN)
meas tran supply_{k} integ i({supply})
meas tran quiet_{k} find i({supply}) at={t_quiet}
let end_time_{k} = time[length(time) - 1]
let end_level_{k} = v({output})[length(time) - 1]
print end_time_{k} end_level_{k}
delete all
