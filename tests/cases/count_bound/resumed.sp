* hence-aged count bound, a transient stopped and resumed
* -----------------------------------------------------------------------------
* resumed.sp
* RC step paused at 1 ns and run on to its end
* -----------------------------------------------------------------------------

* source and load
V1 a 0 PWL(0 0 100p 1)
R1 a b 1k
C1 b 0 1p

.control
stop when time > 1n
tran 10p 2n
let paused = length(time)
print paused
delete all
resume
let points = length(time)
print points
.endc
.end
