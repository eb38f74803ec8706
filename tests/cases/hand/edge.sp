* hand-written edge run {title}
* -----------------------------------------------------------------------------
* edge.sp
* Hand-written testbench of one input edge
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
VVDD VDD 0 DC {vdd}
VVSS VSS 0 DC 0

* input ramp and side inputs
VIN {pin} 0 PWL(0 {v_from} {t_start} {v_from} {t_end} {v_to})
{side_sources}

* load and cell
CLOAD {output} 0 {load}
XDUT {ports} {cell}

.control
tran {step} {t_stop} 0 {step}

* charge through each supply over the whole window
meas tran supply_charge integ i(VVDD)
meas tran ground_charge integ i(VVSS)
meas tran quiet_current find i(VVDD) at={t_quiet}

* Average the supply current over the tail of the window, because trapezoidal
* integration leaves a ripple of a few nA on single points.
meas tran tail_current avg i(VVDD) from={t_tail} to={t_stop}

* output at both ends of the window
let start_level = v({output})[0]
let end_level = v({output})[length(time) - 1]
print start_level end_level
.endc
.end
