* hand-written edge run to the settling {title}
* -----------------------------------------------------------------------------
* edge_stop.sp
* Hand-written testbench ending where output and currents settle
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* supplies
VVDD VDD 0 DC {vdd}
VVSS VSS 0 DC 0

* input ramp
VIN {pin} 0 PWL(0 {v_from} {t_start} {v_from} {t_end} {v_to})

* load and cell
CLOAD {output} 0 {load}
XDUT {ports} {cell}

.control
stop when v({output}) {relation} {level} when time > {t_end} when vvdd#branch > -{current} when vvdd#branch < {current} when vin#branch > -{current} when vin#branch < {current}
tran {step} {t_stop} 0 {step}

* charge through each supply up to the stop
meas tran supply_charge integ i(VVDD)
meas tran ground_charge integ i(VVSS)

* output at both ends of the window
let start_level = v({output})[0]
let end_level = v({output})[length(time) - 1]
print start_level end_level
.endc
.end
