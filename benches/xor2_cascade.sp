xor2_cascade bench of attune_srpl_xor2_x1, written by python -m attune.bench decks
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vfollow_vdd follow_vdd 0 {vdd}
vfollow_c0 follow_c0 0 pwl(
+ 0.000n 0 1.000n 0 1.030n {vdd} 21.000n {vdd} 21.030n 0)
vfollow_c0_n follow_c0_n 0 pwl(
+ 0.000n {vdd} 1.000n {vdd} 1.030n 0 21.000n 0 21.030n {vdd})
xfollow_0 follow_c0 follow_c0_n vss high follow_c1 follow_c1_n vdd vss attune_srpl_xor2_x1
xfollow_side0 vss high follow_c1 follow_c1_n follow_side0_y follow_side0_y_n vdd vss attune_srpl_xor2_x1
xfollow_1 follow_c1 follow_c1_n vss high follow_c2 follow_c2_n follow_vdd vss attune_srpl_xor2_x1
xfollow_side1 vss high follow_c2 follow_c2_n follow_side1_y follow_side1_y_n vdd vss attune_srpl_xor2_x1
xfollow_2 follow_c2 follow_c2_n vss high follow_c3 follow_c3_n follow_vdd vss attune_srpl_xor2_x1
xfollow_side2 vss high follow_c3 follow_c3_n follow_side2_y follow_side2_y_n vdd vss attune_srpl_xor2_x1
xfollow_3 follow_c3 follow_c3_n vss high follow_c4 follow_c4_n vdd vss attune_srpl_xor2_x1
vinvert_vdd invert_vdd 0 {vdd}
vinvert_c0 invert_c0 0 pwl(
+ 0.000n 0 1.000n 0 1.030n {vdd} 21.000n {vdd} 21.030n 0)
vinvert_c0_n invert_c0_n 0 pwl(
+ 0.000n {vdd} 1.000n {vdd} 1.030n 0 21.000n 0 21.030n {vdd})
xinvert_0 invert_c0 invert_c0_n high vss invert_c1 invert_c1_n vdd vss attune_srpl_xor2_x1
xinvert_side0 vss high invert_c1 invert_c1_n invert_side0_y invert_side0_y_n vdd vss attune_srpl_xor2_x1
xinvert_1 invert_c1 invert_c1_n high vss invert_c2 invert_c2_n invert_vdd vss attune_srpl_xor2_x1
xinvert_side1 vss high invert_c2 invert_c2_n invert_side1_y invert_side1_y_n vdd vss attune_srpl_xor2_x1
xinvert_2 invert_c2 invert_c2_n high vss invert_c3 invert_c3_n invert_vdd vss attune_srpl_xor2_x1
xinvert_side2 vss high invert_c3 invert_c3_n invert_side2_y invert_side2_y_n vdd vss attune_srpl_xor2_x1
xinvert_3 invert_c3 invert_c3_n high vss invert_c4 invert_c4_n vdd vss attune_srpl_xor2_x1
.tran 10p 41n 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata xor2_cascade.txt v(vdd) v(follow_c1) v(follow_vdd) v(follow_c2) v(follow_c2_n) v(follow_c3) v(follow_c3_n) i(vfollow_vdd) v(invert_c1) v(invert_vdd) v(invert_c2) v(invert_c2_n) v(invert_c3) v(invert_c3_n) i(vinvert_vdd)
.endc
.end
