* hence-aged arc run {title}
* -----------------------------------------------------------------------------
* arc.sp
* Arc testbench of one pin, side state and edge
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

* load and cell
CLOAD {output} 0 'cload'
XDUT {ports} {cell}

.control
{points}
.endc
.end
