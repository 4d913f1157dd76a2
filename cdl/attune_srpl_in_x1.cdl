* written by attune cdl from the topology and sizes/attune_srpl_in_x1.toml
.SUBCKT attune_srpl_in_x1 A Y Y_N VDD VSS
*.PININFO A:I Y:O Y_N:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP1 X A VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1
MN2 T VDD A VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP3 T VSS A VDD sg13_lv_pmos w=450.00n l=130.00n ng=1
MN4 Y X VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP5 Y X VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
MN6 Y_N T VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP7 Y_N T VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
.ENDS
