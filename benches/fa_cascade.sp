fa_cascade bench of attune_srpl_fa_x1, written by python -m attune.bench decks
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vsame_vdd same_vdd 0 {vdd}
vsame_c0 same_c0 0 pwl(
+ 0.000n 0 1.000n 0 1.030n {vdd} 21.000n {vdd} 21.030n 0)
vsame_c0_n same_c0_n 0 pwl(
+ 0.000n {vdd} 1.000n {vdd} 1.030n 0 21.000n 0 21.030n {vdd})
xsame_0 vss high vss high same_c0 same_c0_n same_c1 same_c1_n same_co0 same_co0_n vdd vss attune_srpl_fa_x1
xsame_side0 same_c1 same_c1_n vss high vss high same_side0_s same_side0_s_n same_side0_co same_side0_co_n vdd vss attune_srpl_fa_x1
xsame_1 vss high vss high same_c1 same_c1_n same_c2 same_c2_n same_co1 same_co1_n same_vdd vss attune_srpl_fa_x1
xsame_side1 same_c2 same_c2_n vss high vss high same_side1_s same_side1_s_n same_side1_co same_side1_co_n vdd vss attune_srpl_fa_x1
xsame_2 vss high vss high same_c2 same_c2_n same_c3 same_c3_n same_co2 same_co2_n same_vdd vss attune_srpl_fa_x1
xsame_side2 same_c3 same_c3_n vss high vss high same_side2_s same_side2_s_n same_side2_co same_side2_co_n vdd vss attune_srpl_fa_x1
xsame_3 vss high vss high same_c3 same_c3_n same_c4 same_c4_n same_co3 same_co3_n vdd vss attune_srpl_fa_x1
vdiffer_vdd differ_vdd 0 {vdd}
vdiffer_c0 differ_c0 0 pwl(
+ 0.000n 0 1.000n 0 1.030n {vdd} 21.000n {vdd} 21.030n 0)
vdiffer_c0_n differ_c0_n 0 pwl(
+ 0.000n {vdd} 1.000n {vdd} 1.030n 0 21.000n 0 21.030n {vdd})
xdiffer_0 high vss vss high differ_c0 differ_c0_n differ_c1 differ_c1_n differ_co0 differ_co0_n vdd vss attune_srpl_fa_x1
xdiffer_side0 differ_c1 differ_c1_n vss high vss high differ_side0_s differ_side0_s_n differ_side0_co differ_side0_co_n vdd vss attune_srpl_fa_x1
xdiffer_1 high vss vss high differ_c1 differ_c1_n differ_c2 differ_c2_n differ_co1 differ_co1_n differ_vdd vss attune_srpl_fa_x1
xdiffer_side1 differ_c2 differ_c2_n vss high vss high differ_side1_s differ_side1_s_n differ_side1_co differ_side1_co_n vdd vss attune_srpl_fa_x1
xdiffer_2 high vss vss high differ_c2 differ_c2_n differ_c3 differ_c3_n differ_co2 differ_co2_n differ_vdd vss attune_srpl_fa_x1
xdiffer_side2 differ_c3 differ_c3_n vss high vss high differ_side2_s differ_side2_s_n differ_side2_co differ_side2_co_n vdd vss attune_srpl_fa_x1
xdiffer_3 high vss vss high differ_c3 differ_c3_n differ_c4 differ_c4_n differ_co3 differ_co3_n vdd vss attune_srpl_fa_x1
.tran 10p 41n 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fa_cascade.txt v(vdd) v(same_c1) v(same_vdd) v(same_c2) v(same_c2_n) v(same_co1) v(same_co1_n) v(same_c3) v(same_c3_n) v(same_co2) v(same_co2_n) i(vsame_vdd) v(differ_c1) v(differ_vdd) v(differ_c2) v(differ_c2_n) v(differ_co1) v(differ_co1_n) v(differ_c3) v(differ_c3_n) v(differ_co2) v(differ_co2_n) i(vdiffer_vdd)
.endc
.end
