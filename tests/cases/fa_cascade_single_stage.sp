* one measured adder per state, driven and loaded as in the cascade
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vms ms 0 {vdd}
vmd md 0 {vdd}
vs0 s0 0 pwl(0 0 1n 0 1.03n {vdd} 21n {vdd} 21.03n 0)
vs0n s0n 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
vd0 d0 0 pwl(0 0 1n 0 1.03n {vdd} 21n {vdd} 21.03n 0)
vd0n d0n 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
* A = B = 0
xs0 vss high vss high s0 s0n s1 s1n sco0 sco0n vdd vss attune_srpl_fa_x1
xss0 s1 s1n vss high vss high ss0 ss0n ssc0 ssc0n vdd vss attune_srpl_fa_x1
xs1 vss high vss high s1 s1n s2 s2n sco1 sco1n ms vss attune_srpl_fa_x1
xss1 s2 s2n vss high vss high ss1 ss1n ssc1 ssc1n vdd vss attune_srpl_fa_x1
xs2 vss high vss high s2 s2n s3 s3n sco2 sco2n vdd vss attune_srpl_fa_x1
* A = 1, B = 0
xd0 high vss vss high d0 d0n d1 d1n dco0 dco0n vdd vss attune_srpl_fa_x1
xds0 d1 d1n vss high vss high ds0 ds0n dsc0 dsc0n vdd vss attune_srpl_fa_x1
xd1 high vss vss high d1 d1n d2 d2n dco1 dco1n md vss attune_srpl_fa_x1
xds1 d2 d2n vss high vss high ds1 ds1n dsc1 dsc1n vdd vss attune_srpl_fa_x1
xd2 high vss vss high d2 d2n d3 d3n dco2 dco2n vdd vss attune_srpl_fa_x1
.tran 10p 41n 0 10p
.control
set num_threads=1
run
meas tran same_up trig v(s1) val=0.6 rise=1 targ v(s2) val=0.6 rise=1
meas tran same_down trig v(s1) val=0.6 fall=1 targ v(s2) val=0.6 fall=1
meas tran differ_up_down trig v(d1) val=0.6 rise=1 targ v(d2) val=0.6 fall=1
meas tran differ_down_up trig v(d1) val=0.6 fall=1 targ v(d2) val=0.6 rise=1
meas tran same_q integ i(vms) from=1n to=41n
meas tran differ_q integ i(vmd) from=1n to=41n
.endc
.end
