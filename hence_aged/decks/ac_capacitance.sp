* hence-aged AC screen {title}
* -----------------------------------------------------------------------------
* ac_capacitance.sp
* Small-signal pin capacitance at one bias point
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
{supply} {vdd_port} 0 DC {vdd}
V{vss_port} {vss_port} 0 DC 0

* pin under test held low, side inputs at a sensitising state
VIN {pin} 0 DC 0 AC 1
{side_sources}

* cell, output unloaded
{dut}

.control
ac lin 1 {frequency} {frequency}
let current_imag = imag(i(VIN))
print current_imag
.endc
.end
