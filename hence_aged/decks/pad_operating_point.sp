* hence-aged pad operating points of {cell} at {corner}
* -----------------------------------------------------------------------------
* pad_operating_point.sp
* Operating points of an IO cell on two supplies
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {mos_section}
.lib cornerMOShv.lib {mos_section}
.lib cornerRES.lib {res_section}
.lib cornerDIO.lib {dio_section}
.include {netlist}
.temp {temp}

* The level shifters' cross-coupled pairs need more than the default 100
* Newton iterations from the zero start. Raising the limit keeps the plain
* operating point, where ngspice would otherwise fall back to gmin stepping.
.option itl1=500

* supplies
Vvdd   vdd   0 DC {vdd}
Viovdd iovdd 0 DC {iovdd}
Vvss   vss   0 DC 0
Viovss iovss 0 DC 0

* held pins, set per state by alter
{inputs}

* cell
XDUT {ports} {cell}

.control
{states}
.endc
.end
