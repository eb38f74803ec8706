* -----------------------------------------------------------------------------
* nokit_nand2_1.sp
* Made-up two-input NAND with unequal PMOS
* -----------------------------------------------------------------------------
.subckt nokit_nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=2.00u l=130.00n ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
