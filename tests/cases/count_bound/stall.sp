* hence-aged count bound, RC forced to 1 fs steps over 1 ms
* -----------------------------------------------------------------------------
* stall.sp
* Transient that stalls for days without the bound
* -----------------------------------------------------------------------------

* Without the bound, ngspice 45 reached 54.2 ns of the 1 ms window in 300 s of
* wall time and 858 MB (timeout 300 ngspice -b stall.sp), about 64 days for the
* whole window. Stopped at 200000 points, the same run ends in about 2 s.

* source and load
V1 a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 10f

.control
save b
tran 1f 1m 0 1f
let end_time = time[length(time) - 1]
print end_time
.endc
.end
