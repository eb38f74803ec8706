* hence-aged path run {title}
* -----------------------------------------------------------------------------
* path.sp
* Transistor-level testbench of one timed path
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
{includes}
.temp {temp}
.param slew={slew}

* supplies
V{vdd_port} {vdd_port} 0 {vdd}
V{vss_port} {vss_port} 0 0

* stimulus, a straight ramp whose {lower_pct}-{upper_pct}% time is the input transition
VIN {start} 0 PWL(0 {v_from} {t_hold} {v_from} '{t_hold}+slew/{swing_share}' {v_to})

* path stages, side inputs tied to the chosen state
{stages}

* fanout cells of the path nets and their output loads
{fanouts}

* primary output loads
{port_loads}

.control
tran {tmax} {tstop} 0 {tmax}
{measures}
.endc
.end
