* hand-written leakage run {title}
* -----------------------------------------------------------------------------
* leakage.sp
* Hand-written testbench of one static input vector
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
VVDD VDD 0 DC {vdd}
VVSS VSS 0 DC 0

* inputs
{inputs}

* cell
XDUT {ports} {cell}

.control
op
let supply_current = i(VVDD)
print supply_current
.endc
.end
