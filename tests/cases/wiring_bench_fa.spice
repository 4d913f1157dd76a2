* The cells of bench fa_wiring
* attune_srpl_fa_x1, extracted by Magic
.subckt attune_srpl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
X0 VDD h h_n VDD sg13_lv_pmos ad=0.111p pd=1.34u as=0.111p ps=1.34u w=0.3u l=0.13u pre_layout=0
X1 sl_n h_n CI_N VSS sg13_lv_nmos ad=0.132p pd=1.04u as=0.132p ps=1.04u w=0.6u l=0.13u pre_layout=0
X2 S_N sl VSS VSS sg13_lv_nmos ad=0.185p pd=1.74u as=0.103p ps=0.94u w=0.5u l=0.13u pre_layout=0
Cw0 A A_N 1.1835e-16
Cw1 A VSS 4.0127e-16
Cw2 VDD VSS 5.08e-18
Cw3 h h_n 2e-15
Cw4 sl sl_n 2.5699e-16
.ends attune_srpl_fa_x1
