fa_truth bench of attune_srpl_fa_x1, written by python -m attune.bench decks
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vsource_a source_a 0 pwl(
+ 0.000n 0 4.000n 0 4.050n 0 8.000n 0 8.050n {vdd} 12.000n {vdd} 12.050n 0 16.000n 0
+ 16.050n 0 20.000n 0 20.050n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0 32.000n 0
+ 32.050n 0 36.000n 0 36.050n 0 40.000n 0 40.050n {vdd} 44.000n {vdd} 44.050n 0 48.000n 0
+ 48.050n 0 52.000n 0 52.050n 0 56.000n 0 56.050n {vdd} 60.000n {vdd} 60.050n {vdd} 64.000n {vdd}
+ 64.050n {vdd} 68.000n {vdd} 68.050n 0 72.000n 0 72.050n {vdd} 76.000n {vdd} 76.050n {vdd} 80.000n {vdd}
+ 80.050n {vdd} 84.000n {vdd} 84.050n 0 88.000n 0 88.050n {vdd} 92.000n {vdd} 92.050n {vdd} 96.000n {vdd}
+ 96.050n {vdd} 100.000n {vdd} 100.050n 0 104.000n 0 104.050n {vdd} 108.000n {vdd} 108.050n {vdd} 112.000n {vdd}
+ 112.050n 0 116.000n 0 116.050n 0 120.000n 0 120.050n {vdd} 124.000n {vdd} 124.050n 0 128.000n 0
+ 128.050n 0 132.000n 0 132.050n 0 136.000n 0 136.050n {vdd} 140.000n {vdd} 140.050n 0 144.000n 0
+ 144.050n 0 148.000n 0 148.050n 0 152.000n 0 152.050n {vdd} 156.000n {vdd} 156.050n {vdd} 160.000n {vdd}
+ 160.050n {vdd} 164.000n {vdd} 164.050n 0 168.000n 0 168.050n {vdd} 172.000n {vdd} 172.050n {vdd} 176.000n {vdd}
+ 176.050n {vdd} 180.000n {vdd} 180.050n 0 184.000n 0 184.050n {vdd} 188.000n {vdd} 188.050n {vdd} 192.000n {vdd}
+ 192.050n 0 196.000n 0 196.050n 0 200.000n 0 200.050n {vdd} 204.000n {vdd} 204.050n 0 208.000n 0
+ 208.050n 0 212.000n 0 212.050n 0 216.000n 0 216.050n {vdd} 220.000n {vdd} 220.050n {vdd} 224.000n {vdd}
+ 224.050n {vdd} 228.000n {vdd} 228.050n 0 232.000n 0 232.050n {vdd} 236.000n {vdd} 236.050n {vdd} 240.000n {vdd}
+ 240.050n 0 244.000n 0 244.050n 0 248.000n 0 248.050n {vdd} 252.000n {vdd} 252.050n {vdd} 256.000n {vdd}
+ 256.050n 0)
vsource_b source_b 0 pwl(
+ 0.000n 0 4.000n 0 4.050n 0 8.000n 0 8.050n 0 12.000n 0 12.050n 0 16.000n 0
+ 16.050n {vdd} 20.000n {vdd} 20.050n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0 32.000n 0
+ 32.050n 0 36.000n 0 36.050n 0 40.000n 0 40.050n 0 44.000n 0 44.050n 0 48.000n 0
+ 48.050n {vdd} 52.000n {vdd} 52.050n 0 56.000n 0 56.050n {vdd} 60.000n {vdd} 60.050n 0 64.000n 0
+ 64.050n 0 68.000n 0 68.050n {vdd} 72.000n {vdd} 72.050n 0 76.000n 0 76.050n {vdd} 80.000n {vdd}
+ 80.050n 0 84.000n 0 84.050n 0 88.000n 0 88.050n 0 92.000n 0 92.050n 0 96.000n 0
+ 96.050n 0 100.000n 0 100.050n {vdd} 104.000n {vdd} 104.050n 0 108.000n 0 108.050n {vdd} 112.000n {vdd}
+ 112.050n {vdd} 116.000n {vdd} 116.050n {vdd} 120.000n {vdd} 120.050n {vdd} 124.000n {vdd} 124.050n {vdd} 128.000n {vdd}
+ 128.050n 0 132.000n 0 132.050n {vdd} 136.000n {vdd} 136.050n 0 140.000n 0 140.050n {vdd} 144.000n {vdd}
+ 144.050n {vdd} 148.000n {vdd} 148.050n {vdd} 152.000n {vdd} 152.050n {vdd} 156.000n {vdd} 156.050n {vdd} 160.000n {vdd}
+ 160.050n {vdd} 164.000n {vdd} 164.050n 0 168.000n 0 168.050n {vdd} 172.000n {vdd} 172.050n 0 176.000n 0
+ 176.050n {vdd} 180.000n {vdd} 180.050n {vdd} 184.000n {vdd} 184.050n {vdd} 188.000n {vdd} 188.050n {vdd} 192.000n {vdd}
+ 192.050n 0 196.000n 0 196.050n 0 200.000n 0 200.050n 0 204.000n 0 204.050n 0 208.000n 0
+ 208.050n {vdd} 212.000n {vdd} 212.050n 0 216.000n 0 216.050n {vdd} 220.000n {vdd} 220.050n 0 224.000n 0
+ 224.050n 0 228.000n 0 228.050n {vdd} 232.000n {vdd} 232.050n 0 236.000n 0 236.050n {vdd} 240.000n {vdd}
+ 240.050n {vdd} 244.000n {vdd} 244.050n {vdd} 248.000n {vdd} 248.050n {vdd} 252.000n {vdd} 252.050n {vdd} 256.000n {vdd}
+ 256.050n 0)
vsource_ci source_ci 0 pwl(
+ 0.000n 0 4.000n 0 4.050n 0 8.000n 0 8.050n 0 12.000n 0 12.050n 0 16.000n 0
+ 16.050n 0 20.000n 0 20.050n 0 24.000n 0 24.050n 0 28.000n 0 28.050n 0 32.000n 0
+ 32.050n {vdd} 36.000n {vdd} 36.050n 0 40.000n 0 40.050n {vdd} 44.000n {vdd} 44.050n 0 48.000n 0
+ 48.050n {vdd} 52.000n {vdd} 52.050n 0 56.000n 0 56.050n {vdd} 60.000n {vdd} 60.050n 0 64.000n 0
+ 64.050n 0 68.000n 0 68.050n 0 72.000n 0 72.050n 0 76.000n 0 76.050n 0 80.000n 0
+ 80.050n 0 84.000n 0 84.050n {vdd} 88.000n {vdd} 88.050n 0 92.000n 0 92.050n {vdd} 96.000n {vdd}
+ 96.050n 0 100.000n 0 100.050n {vdd} 104.000n {vdd} 104.050n 0 108.000n 0 108.050n {vdd} 112.000n {vdd}
+ 112.050n 0 116.000n 0 116.050n 0 120.000n 0 120.050n 0 124.000n 0 124.050n 0 128.000n 0
+ 128.050n {vdd} 132.000n {vdd} 132.050n 0 136.000n 0 136.050n {vdd} 140.000n {vdd} 140.050n 0 144.000n 0
+ 144.050n {vdd} 148.000n {vdd} 148.050n 0 152.000n 0 152.050n {vdd} 156.000n {vdd} 156.050n 0 160.000n 0
+ 160.050n 0 164.000n 0 164.050n {vdd} 168.000n {vdd} 168.050n 0 172.000n 0 172.050n {vdd} 176.000n {vdd}
+ 176.050n 0 180.000n 0 180.050n {vdd} 184.000n {vdd} 184.050n 0 188.000n 0 188.050n {vdd} 192.000n {vdd}
+ 192.050n {vdd} 196.000n {vdd} 196.050n {vdd} 200.000n {vdd} 200.050n {vdd} 204.000n {vdd} 204.050n {vdd} 208.000n {vdd}
+ 208.050n {vdd} 212.000n {vdd} 212.050n {vdd} 216.000n {vdd} 216.050n {vdd} 220.000n {vdd} 220.050n {vdd} 224.000n {vdd}
+ 224.050n {vdd} 228.000n {vdd} 228.050n {vdd} 232.000n {vdd} 232.050n {vdd} 236.000n {vdd} 236.050n {vdd} 240.000n {vdd}
+ 240.050n {vdd} 244.000n {vdd} 244.050n {vdd} 248.000n {vdd} 248.050n {vdd} 252.000n {vdd} 252.050n {vdd} 256.000n {vdd}
+ 256.050n 0)
xadder_in_a source_a adder_a adder_a_n vdd vss attune_srpl_in_x1
xadder_drive_a vss high vss high adder_a adder_a_n adder_drive_a_s adder_drive_a_s_n adder_drive_a_co adder_drive_a_co_n vdd vss attune_srpl_fa_x1
xadder_in_b source_b adder_b adder_b_n vdd vss attune_srpl_in_x1
xadder_drive_b vss high vss high adder_b adder_b_n adder_drive_b_s adder_drive_b_s_n adder_drive_b_co adder_drive_b_co_n vdd vss attune_srpl_fa_x1
xadder_in_ci source_ci adder_ci adder_ci_n vdd vss attune_srpl_in_x1
xadder_drive_ci vss high vss high adder_ci adder_ci_n adder_drive_ci_s adder_drive_ci_s_n adder_drive_ci_co adder_drive_ci_co_n vdd vss attune_srpl_fa_x1
xadder_test adder_drive_a_s adder_drive_a_s_n adder_drive_b_s adder_drive_b_s_n adder_drive_ci_s adder_drive_ci_s_n adder_s adder_s_n adder_co adder_co_n vdd vss attune_srpl_fa_x1
xadder_carry_s high vss vss high adder_s adder_s_n adder_carry_s_s adder_carry_s_s_n adder_carry_s_co adder_carry_s_co_n vdd vss attune_srpl_fa_x1
xadder_control_s adder_s adder_s_n vss high vss high adder_control_s_s adder_control_s_s_n adder_control_s_co adder_control_s_co_n vdd vss attune_srpl_fa_x1
xadder_carry_co high vss vss high adder_co adder_co_n adder_carry_co_s adder_carry_co_s_n adder_carry_co_co adder_carry_co_co_n vdd vss attune_srpl_fa_x1
xadder_control_co adder_co adder_co_n vss high vss high adder_control_co_s adder_control_co_s_n adder_control_co_co adder_control_co_co_n vdd vss attune_srpl_fa_x1
xinput_in_a source_a input_a input_a_n vdd vss attune_srpl_in_x1
xinput_in_b source_b input_b input_b_n vdd vss attune_srpl_in_x1
xinput_in_ci source_ci input_ci input_ci_n vdd vss attune_srpl_in_x1
xinput_test input_a input_a_n input_b input_b_n input_ci input_ci_n input_s input_s_n input_co input_co_n vdd vss attune_srpl_fa_x1
xinput_carry_s high vss vss high input_s input_s_n input_carry_s_s input_carry_s_s_n input_carry_s_co input_carry_s_co_n vdd vss attune_srpl_fa_x1
xinput_control_s input_s input_s_n vss high vss high input_control_s_s input_control_s_s_n input_control_s_co input_control_s_co_n vdd vss attune_srpl_fa_x1
xinput_carry_co high vss vss high input_co input_co_n input_carry_co_s input_carry_co_s_n input_carry_co_co input_carry_co_co_n vdd vss attune_srpl_fa_x1
xinput_control_co input_co input_co_n vss high vss high input_control_co_s input_control_co_s_n input_control_co_co input_control_co_co_n vdd vss attune_srpl_fa_x1
.option method=gear
.tran 100p 260n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(vdd) v(adder_a) v(adder_a_n) v(adder_drive_a_s) v(adder_drive_a_s_n) v(adder_drive_a_co) v(adder_drive_a_co_n) v(adder_b) v(adder_b_n) v(adder_drive_b_s) v(adder_drive_b_s_n) v(adder_drive_b_co) v(adder_drive_b_co_n) v(adder_ci) v(adder_ci_n) v(adder_drive_ci_s) v(adder_drive_ci_s_n) v(adder_drive_ci_co) v(adder_drive_ci_co_n) v(adder_s) v(adder_s_n) v(adder_co) v(adder_co_n) v(adder_carry_s_s) v(adder_carry_s_s_n) v(adder_carry_s_co) v(adder_carry_s_co_n) v(adder_control_s_s) v(adder_control_s_s_n) v(adder_control_s_co) v(adder_control_s_co_n) v(adder_carry_co_s) v(adder_carry_co_s_n) v(adder_carry_co_co) v(adder_carry_co_co_n) v(adder_control_co_s) v(adder_control_co_s_n) v(adder_control_co_co) v(adder_control_co_co_n) v(input_a) v(input_a_n) v(input_b) v(input_b_n) v(input_ci) v(input_ci_n) v(input_s) v(input_s_n) v(input_co) v(input_co_n) v(input_carry_s_s) v(input_carry_s_s_n) v(input_carry_s_co) v(input_carry_s_co_n) v(input_control_s_s) v(input_control_s_s_n) v(input_control_s_co) v(input_control_s_co_n) v(input_carry_co_s) v(input_carry_co_s_n) v(input_carry_co_co) v(input_carry_co_co_n) v(input_control_co_s) v(input_control_co_s_n) v(input_control_co_co) v(input_control_co_co_n)
wrdata fa_truth.txt v(vdd) v(adder_a) v(adder_a_n) v(adder_drive_a_s) v(adder_drive_a_s_n) v(adder_drive_a_co) v(adder_drive_a_co_n) v(adder_b) v(adder_b_n) v(adder_drive_b_s) v(adder_drive_b_s_n) v(adder_drive_b_co) v(adder_drive_b_co_n) v(adder_ci) v(adder_ci_n) v(adder_drive_ci_s) v(adder_drive_ci_s_n) v(adder_drive_ci_co) v(adder_drive_ci_co_n) v(adder_s) v(adder_s_n) v(adder_co) v(adder_co_n) v(adder_carry_s_s) v(adder_carry_s_s_n) v(adder_carry_s_co) v(adder_carry_s_co_n) v(adder_control_s_s) v(adder_control_s_s_n) v(adder_control_s_co) v(adder_control_s_co_n) v(adder_carry_co_s) v(adder_carry_co_s_n) v(adder_carry_co_co) v(adder_carry_co_co_n) v(adder_control_co_s) v(adder_control_co_s_n) v(adder_control_co_co) v(adder_control_co_co_n) v(input_a) v(input_a_n) v(input_b) v(input_b_n) v(input_ci) v(input_ci_n) v(input_s) v(input_s_n) v(input_co) v(input_co_n) v(input_carry_s_s) v(input_carry_s_s_n) v(input_carry_s_co) v(input_carry_s_co_n) v(input_control_s_s) v(input_control_s_s_n) v(input_control_s_co) v(input_control_s_co_n) v(input_carry_co_s) v(input_carry_co_s_n) v(input_carry_co_co) v(input_carry_co_co_n) v(input_control_co_s) v(input_control_co_s_n) v(input_control_co_co) v(input_control_co_co_n)
.endc
.end
