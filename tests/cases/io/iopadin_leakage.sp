* IOPadIn leakage at typ_1p2V_3p3V_25C with the pad low and high
* -----------------------------------------------------------------------------
* iopadin_leakage.sp
* Second simulation of IOPadIn supply currents
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include {netlist}
.temp 25
.option itl1=500

Vdd   vdd   0 DC 1.2
Vio   iovdd 0 DC 3.3
Vss   vss   0 DC 0
Vios  iovss 0 DC 0
Vpad  pad   0 DC 0
X1 vss vdd iovss iovdd p2c pad iopadin_hand

.control
op
let low_vdd = -1.2 * i(Vdd)
let low_iovdd = -3.3 * i(Vio)
print low_vdd low_iovdd
alter Vpad dc = 3.3
op
let high_vdd = -1.2 * i(Vdd)
let high_iovdd = -3.3 * i(Vio)
print high_vdd high_iovdd
.endc
.end
