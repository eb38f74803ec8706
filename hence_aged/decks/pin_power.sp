* hence-aged input-pin power run {title}
* -----------------------------------------------------------------------------
* pin_power.sp
* Input-pin energy and charge testbench, output held
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.param slew={slew}

* supplies
V{vdd_port} {vdd_port} 0 {vdd}
V{vss_port} {vss_port} 0 0

* stimulus, a straight ramp whose {lower_pct}-{upper_pct}% time is the index slew
VIN {pin} 0 PWL(0 {v_from} {t_hold} {v_from} '{t_hold}+slew/{swing_share}' {v_to})
{side_sources}

* cell, every output unloaded
XDUT {ports} {cell}

.control
{points}
.endc
.end
