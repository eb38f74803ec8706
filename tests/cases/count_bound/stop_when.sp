* hence-aged count bound, a transient ended by its settled level
* -----------------------------------------------------------------------------
* stop_when.sp
* RC step stopped once the load passes half swing
* -----------------------------------------------------------------------------

* source and load
V1 a 0 PWL(0 0 100p 1)
R1 a b 1k
C1 b 0 1p

.control
stop when v(b) > 0.5 when time > 100p
tran 10p 2n 0 10p
let end_time = time[length(time) - 1]
let points = length(time)
print end_time points
.endc
.end
