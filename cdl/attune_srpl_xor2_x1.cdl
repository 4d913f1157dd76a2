* written by attune cdl from the topology and sizes/attune_srpl_xor2_x1.toml
.SUBCKT attune_srpl_xor2_x1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MN0 L B_N A VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN1 L B A_N VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN2 L_N B_N A_N VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN3 L_N B A VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP4 L L_N VDD VDD sg13_lv_pmos w=250.00n l=130.00n ng=1
MN5 L L_N VSS VSS sg13_lv_nmos w=250.00n l=130.00n ng=1
MP6 L_N L VDD VDD sg13_lv_pmos w=250.00n l=130.00n ng=1
MN7 L_N L VSS VSS sg13_lv_nmos w=250.00n l=130.00n ng=1
MN8 Y L_N VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP9 Y L_N VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
MN10 Y_N L VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP11 Y_N L VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
.ENDS
