* hence-aged count bound, one transient of a known point count
* -----------------------------------------------------------------------------
* counted.sp
* RC step at a fixed 10 ps step
* -----------------------------------------------------------------------------

* source and load
V1 a 0 PWL(0 0 100p 1)
R1 a b 1k
C1 b 0 1p

.control
tran 10p 2n 0 10p
let points = length(time)
print points
.endc
.end
