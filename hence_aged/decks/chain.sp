* hence-aged chain {title}
* -----------------------------------------------------------------------------
* chain.sp
* Inverter chain against summed library delays
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.param slew={slew}

* supplies
V{vdd_port} {vdd_port} 0 {vdd}
V{vss_port} {vss_port} 0 0

* stimulus, a straight ramp whose {lower_pct}-{upper_pct}% time is the chain input slew
VIN {pin} 0 PWL(0 {v_from} {t_hold} {v_from} '{t_hold}+slew/{swing_share}' {v_to})

* chain and end load
{stages}
CLOAD {output} 0 {load}

.control
stop when v({output}) {stop_relation} {stop_level} when time > {ramp_end}
tran {tmax} {tstop} 0 {tmax}
meas tran delay trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_out_mid} {out_edge}=1
{stage_measures}
.endc
.end
