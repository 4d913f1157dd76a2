xor2_truth bench of attune_srpl_xor2_x1, written by python -m attune.bench decks
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vsource_a source_a 0 pwl(
+ 0.000n 0 4.000n 0 4.050n 0 8.000n 0 8.050n {vdd} 12.000n {vdd} 12.050n 0 16.000n 0
+ 16.050n 0 20.000n 0 20.050n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n {vdd} 32.000n {vdd}
+ 32.050n {vdd} 36.000n {vdd} 36.050n 0 40.000n 0 40.050n {vdd} 44.000n {vdd} 44.050n {vdd} 48.000n {vdd}
+ 48.050n 0 52.000n 0 52.050n 0 56.000n 0 56.050n {vdd} 60.000n {vdd} 60.050n {vdd} 64.000n {vdd}
+ 64.050n 0)
vsource_b source_b 0 pwl(
+ 0.000n 0 4.000n 0 4.050n 0 8.000n 0 8.050n 0 12.000n 0 12.050n 0 16.000n 0
+ 16.050n {vdd} 20.000n {vdd} 20.050n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0 32.000n 0
+ 32.050n 0 36.000n 0 36.050n {vdd} 40.000n {vdd} 40.050n 0 44.000n 0 44.050n {vdd} 48.000n {vdd}
+ 48.050n {vdd} 52.000n {vdd} 52.050n {vdd} 56.000n {vdd} 56.050n {vdd} 60.000n {vdd} 60.050n {vdd} 64.000n {vdd}
+ 64.050n 0)
xxor2_in_a source_a xor2_a xor2_a_n vdd vss attune_srpl_in_x1
xxor2_drive_a xor2_a xor2_a_n vss high xor2_drive_a_y xor2_drive_a_y_n vdd vss attune_srpl_xor2_x1
xxor2_in_b source_b xor2_b xor2_b_n vdd vss attune_srpl_in_x1
xxor2_drive_b xor2_b xor2_b_n vss high xor2_drive_b_y xor2_drive_b_y_n vdd vss attune_srpl_xor2_x1
xxor2_test xor2_drive_a_y xor2_drive_a_y_n xor2_drive_b_y xor2_drive_b_y_n xor2_y xor2_y_n vdd vss attune_srpl_xor2_x1
xxor2_pass_y xor2_y xor2_y_n vss high xor2_pass_y_y xor2_pass_y_y_n vdd vss attune_srpl_xor2_x1
xxor2_control_y vss high xor2_y xor2_y_n xor2_control_y_y xor2_control_y_y_n vdd vss attune_srpl_xor2_x1
xinput_in_a source_a input_a input_a_n vdd vss attune_srpl_in_x1
xinput_in_b source_b input_b input_b_n vdd vss attune_srpl_in_x1
xinput_test input_a input_a_n input_b input_b_n input_y input_y_n vdd vss attune_srpl_xor2_x1
xinput_pass_y input_y input_y_n vss high input_pass_y_y input_pass_y_y_n vdd vss attune_srpl_xor2_x1
xinput_control_y vss high input_y input_y_n input_control_y_y input_control_y_y_n vdd vss attune_srpl_xor2_x1
.option method=gear
.tran 100p 68n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(vdd) v(xor2_a) v(xor2_a_n) v(xor2_drive_a_y) v(xor2_drive_a_y_n) v(xor2_b) v(xor2_b_n) v(xor2_drive_b_y) v(xor2_drive_b_y_n) v(xor2_y) v(xor2_y_n) v(xor2_pass_y_y) v(xor2_pass_y_y_n) v(xor2_control_y_y) v(xor2_control_y_y_n) v(input_a) v(input_a_n) v(input_b) v(input_b_n) v(input_y) v(input_y_n) v(input_pass_y_y) v(input_pass_y_y_n) v(input_control_y_y) v(input_control_y_y_n)
wrdata xor2_truth.txt v(vdd) v(xor2_a) v(xor2_a_n) v(xor2_drive_a_y) v(xor2_drive_a_y_n) v(xor2_b) v(xor2_b_n) v(xor2_drive_b_y) v(xor2_drive_b_y_n) v(xor2_y) v(xor2_y_n) v(xor2_pass_y_y) v(xor2_pass_y_y_n) v(xor2_control_y_y) v(xor2_control_y_y_n) v(input_a) v(input_a_n) v(input_b) v(input_b_n) v(input_y) v(input_y_n) v(input_pass_y_y) v(input_pass_y_y_n) v(input_control_y_y) v(input_control_y_y_n)
.endc
.end
