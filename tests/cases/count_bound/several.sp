* hence-aged count bound, three transients of one deck
* -----------------------------------------------------------------------------
* several.sp
* Three equal RC transients with a gap line between
* -----------------------------------------------------------------------------

* source and load
V1 a 0 PWL(0 0 100p 1)
R1 a b 1k
C1 b 0 1p

.control
tran 10p 2n 0 10p
let points_1 = length(time)
print points_1
{between}
tran 10p 2n 0 10p
let points_2 = length(time)
print points_2
{between}
tran 10p 2n 0 10p
let points_3 = length(time)
print points_3
.endc
.end
