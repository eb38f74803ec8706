* hence-aged leakage states {title}
* -----------------------------------------------------------------------------
* leakage_states.sp
* Operating point of every input state at once
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}

* Each state is a separate copy of the cell with its own supply and input
* sources, so one operating point solves every state without alter.
{copies}

.control
op
{probes}
print {names}
.endc
.end
