* Race bench: DFF_TGMS_X1 and sg13g2_dfrbp_1 pairs through one slow clock period
* signoff supplies the models, the corner's vdd and temperature, and both cells.
.param vdd=1.2 ramp=4.18n

vdd vdd 0 {vdd}

* Two fast pulses load the old value into both flip-flops of each pair, and D
* of the first takes the new value at 9 ns. The slow period follows, with a
* rising ramp at 11 ns and a falling one at 25 ns. The ramp parameter is the
* rail-to-rail time, so the 20% to 80% time at the CLK pins is 0.6 of it.
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 11n 0 {11e-9+ramp} {vdd} 25n {vdd} {25e-9+ramp} 0)
vd0 d_old0 0 pwl(0 0 9n 0 9.05n {vdd})
vd1 d_old1 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)

* our pairs, old value 0 and 1
xa_ours0 d_old0 clk q1_ours0 vdd 0 DFF_TGMS_X1
xb_ours0 q1_ours0 clk q2_ours0 vdd 0 DFF_TGMS_X1
xa_ours1 d_old1 clk q1_ours1 vdd 0 DFF_TGMS_X1
xb_ours1 q1_ours1 clk q2_ours1 vdd 0 DFF_TGMS_X1
c_ours0 q2_ours0 0 1f
c_ours1 q2_ours1 0 1f

* kit pairs, RESET_B high
xa_kit0 q1_kit0 qn1_kit0 clk d_old0 vdd vdd 0 sg13g2_dfrbp_1
xb_kit0 q2_kit0 qn2_kit0 clk q1_kit0 vdd vdd 0 sg13g2_dfrbp_1
xa_kit1 q1_kit1 qn1_kit1 clk d_old1 vdd vdd 0 sg13g2_dfrbp_1
xb_kit1 q2_kit1 qn2_kit1 clk q1_kit1 vdd vdd 0 sg13g2_dfrbp_1
c_kit0 q2_kit0 0 1f
c_kit1 q2_kit1 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A file left by an earlier run in the same folder must not be read as this run's.
shell rm -f race.data
tran 2p 40n 0 10p
wrdata race.data v(vdd) v(clk) v(d_old0) v(d_old1) v(q1_ours0) v(q2_ours0) v(q1_ours1) v(q2_ours1) v(q1_kit0) v(q2_kit0) v(q1_kit1) v(q2_kit1)
.endc
.end
