* -----------------------------------------------------------------------------
* off_rule_perimeter.sp
* Made-up inverter whose PMOS perimeters break the kit rule
* -----------------------------------------------------------------------------
.subckt nokit_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=3.752e-06 ps=3.752e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
