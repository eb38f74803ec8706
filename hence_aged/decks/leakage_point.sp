* hence-aged leakage point {title}
* -----------------------------------------------------------------------------
* leakage_point.sp
* Operating point of one input state
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
{supply} {vdd_port} 0 DC {vdd}
V{vss_port} {vss_port} 0 DC 0

* inputs at the state's levels
{input_sources}

* cell
XDUT {ports} {cell}

.control
op
{probes}
print {names}
.endc
.end
