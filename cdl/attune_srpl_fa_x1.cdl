* written by attune cdl from the topology and sizes/attune_srpl_fa_x1.toml
.SUBCKT attune_srpl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
MN0 H A_N B VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN1 H A B_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN2 H_N A_N B_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN3 H_N A B VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN4 SL H_N CI VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN5 SL H CI_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN6 SL_N H_N CI_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN7 SL_N H CI VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN8 CL H_N A VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN9 CL H CI VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN10 CL_N H_N A_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MN11 CL_N H CI_N VSS sg13_lv_nmos w=600.00n l=130.00n ng=1
MP12 H H_N VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN13 H H_N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP14 H_N H VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN15 H_N H VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP16 SL SL_N VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN17 SL SL_N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP18 SL_N SL VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN19 SL_N SL VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP20 CL CL_N VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN21 CL CL_N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP22 CL_N CL VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN23 CL_N CL VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN24 S SL_N VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP25 S SL_N VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
MN26 S_N SL VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP27 S_N SL VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
MN28 CO CL_N VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP29 CO CL_N VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
MN30 CO_N CL VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP31 CO_N CL VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
.ENDS
