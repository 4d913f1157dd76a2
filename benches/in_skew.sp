in_skew bench of attune_srpl_in_x1, written by python -m attune.bench decks
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vsource_a source_a 0 pwl(
+ 0.000n 0 1.000n 0 1.050n {vdd} 5.000n {vdd} 5.050n 0)
xin source_a in_y in_y_n vdd vss attune_srpl_in_x1
xin_carry high vss vss high in_y in_y_n in_carry_s in_carry_s_n in_carry_co in_carry_co_n vdd vss attune_srpl_fa_x1
xin_control in_y in_y_n vss high vss high in_control_s in_control_s_n in_control_co in_control_co_n vdd vss attune_srpl_fa_x1
.tran 10p 9n 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata in_skew.txt v(vdd) v(source_a) v(in_y) v(in_y_n)
.endc
.end
