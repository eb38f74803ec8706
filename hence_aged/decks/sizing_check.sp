* hence-aged sizing check {title}
* -----------------------------------------------------------------------------
* sizing_check.sp
* Sized and aged cell by alter on the kit netlist
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.param slew={slew} cload={load}

* supplies
V{vdd_port} {vdd_port} 0 {vdd}
V{vss_port} {vss_port} 0 0

* stimulus, a straight ramp whose {lower_pct}-{upper_pct}% time is the index slew
VIN {pin} 0 PWL(0 {v_from} {t_hold} {v_from} '{t_hold}+slew/{swing_share}' {v_to})
{side_sources}

* load and fresh kit cell
CLOAD {output} 0 'cload'
XDUT {ports} {cell}

.control
* PMOS widths and junction areas times the factor, perimeters at the wider
* finger, NBTI shift as delvto
{alters}
stop when v({output}) {stop_relation} {stop_level} when time > {ramp_end}
tran {tmax} {tstop} 0 {tmax}
meas tran delay trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_out_mid} {out_edge}=1

* instance values that the run used
{probes}
.endc
.end
