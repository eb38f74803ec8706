* hence-aged IO study darea_ramp gate rising
* -----------------------------------------------------------------------------
* darea_ramp.sp
* Smallest deck that stalls on darea
* -----------------------------------------------------------------------------
* Written by python -m hence_aged.pads.study --write-case
.lib cornerDIO.lib dio_tt
.temp 25

VG ngate 0 PWL(0 0 1e-09 0 1.1e-09 3.3)
D1 0 ngate darea area=0.3072

.control
tran 1e-11 8e-09 0 1e-11
let points = length(time)
let end_time = time[points - 1]
print points end_time
.endc
.end
