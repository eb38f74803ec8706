* hence-aged operating points of {cell} at {corner}
* -----------------------------------------------------------------------------
* operating_point.sp
* Operating points of every input vector
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
V{vdd_port} {vdd_port} 0 DC {vdd}
V{vss_port} {vss_port} 0 DC 0

* inputs, set per vector by alter
{inputs}

* cell
XDUT {ports} {cell}

.control
{vectors}
.endc
.end
