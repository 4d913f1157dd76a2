* written by attune cdl from the topology and sizes/attune_srpl_xor2_x1.toml
.SUBCKT attune_srpl_xor2_x1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y B_N A VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN1 Y B A_N VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN2 Y_N B_N A_N VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN3 Y_N B A VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP4 Y Y_N VDD VDD sg13_lv_pmos w=250.00n l=130.00n ng=1
MN5 Y Y_N VSS VSS sg13_lv_nmos w=250.00n l=130.00n ng=1
MP6 Y_N Y VDD VDD sg13_lv_pmos w=250.00n l=130.00n ng=1
MN7 Y_N Y VSS VSS sg13_lv_nmos w=250.00n l=130.00n ng=1
.ENDS
