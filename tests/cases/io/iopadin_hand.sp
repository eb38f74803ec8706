* sg13g2_IOPadIn as one flat subcircuit, sub! on iovss
* -----------------------------------------------------------------------------
* iopadin_hand.sp
* Second netlist for the IO leakage check
* -----------------------------------------------------------------------------
* Written from sg13g2_IOPadIn, sg13g2_DCNDiode, sg13g2_DCPDiode,
* sg13g2_LevelDown and sg13g2_SecondaryProtection of the kit's sg13g2_io.spi
* without the project's flattener, with short names of its own. The guard
* ring subcircuits are empty and left out.
.subckt iopadin_hand vss vdd iovss iovdd p2c pad

* pad diodes
XDN0 iovss pad dantenna l=1.26um w=27.78um
XDN1 iovss pad dantenna l=1.26um w=27.78um
XDP0 pad iovdd dpantenna l=1.26um w=27.78um
XDP1 pad iovdd dpantenna l=1.26um w=27.78um

* secondary protection
XR  pad core iovss rppd l=2.0um w=1.0um
XD2 iovss core dantenna l=3.1um w=0.64um
XD3 core iovdd dpantenna l=0.64um w=4.98um

* level down
XN1 vss core core_n vss sg13_hv_nmos l=0.45um w=2.65um
XP1 vdd core core_n vdd sg13_hv_pmos l=0.45um w=4.65um
XN2 p2c core_n vss vss sg13_lv_nmos l=0.13um w=2.75um
XP2 p2c core_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends iopadin_hand
