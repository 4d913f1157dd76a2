* written by attune cdl from the topology and sizes/attune_inv_x1.toml
.SUBCKT attune_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
.ENDS
