* race bench on both clock edges, DFF_TGMS schematic with the clock-bar inverter shrunk
.lib cornerMOSlv.lib mos_tt
.include dff_tgms.inc
.temp 25
.param vdd=1.2

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 11n 0 15.179n {vdd} 25n {vdd} 29.179n 0)
vd0 d1_0 0 pwl(0 0 9n 0 9.05n {vdd})
vd1 d1_1 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)

* shrunk clock-bar inverter in both flip-flops, old value 0 and 1
xa_s0 d1_0 clk q1_s0 vdd 0 dff_tgms wcbn=0.15u wcbp=0.15u lcb=0.5u
xb_s0 q1_s0 clk q2_s0 vdd 0 dff_tgms wcbn=0.15u wcbp=0.15u lcb=0.5u
xa_s1 d1_1 clk q1_s1 vdd 0 dff_tgms wcbn=0.15u wcbp=0.15u lcb=0.5u
xb_s1 q1_s1 clk q2_s1 vdd 0 dff_tgms wcbn=0.15u wcbp=0.15u lcb=0.5u
c_s0 q2_s0 0 1f
c_s1 q2_s1 0 1f

.control
set num_threads=1
tran 5p 40n 0 20p
meas tran clock_rise trig v(clk) val=0.24 rise=3 targ v(clk) val=0.96 rise=3
meas tran clock_fall trig v(clk) val=0.96 fall=3 targ v(clk) val=0.24 fall=3
meas tran clki_delay_rise trig v(clk) val=0.6 td=11n rise=1 targ v(xb_s0.clki) val=0.6 td=11n rise=1
meas tran clki_delay_fall trig v(clk) val=0.6 td=25n fall=1 targ v(xb_s0.clki) val=0.6 td=25n fall=1
foreach p s0 s1
  meas tran q1_before_$p find v(q1_$p) at=10n
  meas tran q2_before_$p find v(q2_$p) at=10n
  meas tran q1_after_$p find v(q1_$p) at=39n
  meas tran q2_after_$p find v(q2_$p) at=39n
  meas tran q2_max_rise_$p max v(q2_$p) from=11n to=25n
  meas tran q2_min_rise_$p min v(q2_$p) from=11n to=25n
  meas tran q2_max_fall_$p max v(q2_$p) from=25n to=40n
  meas tran q2_min_fall_$p min v(q2_$p) from=25n to=40n
end
meas tran s1_max_rise_s0 max v(xb_s0.s1) from=11n to=25n
meas tran s1_min_rise_s0 min v(xb_s0.s1) from=11n to=25n
meas tran s1_max_fall_s0 max v(xb_s0.s1) from=25n to=40n
meas tran s1_min_fall_s0 min v(xb_s0.s1) from=25n to=40n
meas tran s1_max_rise_s1 max v(xb_s1.s1) from=11n to=25n
meas tran s1_min_rise_s1 min v(xb_s1.s1) from=11n to=25n
meas tran s1_max_fall_s1 max v(xb_s1.s1) from=25n to=40n
meas tran s1_min_fall_s1 min v(xb_s1.s1) from=25n to=40n
.endc
.end
