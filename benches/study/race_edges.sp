* race bench on both clock edges, DFF_TGMS schematic and kit sg13g2_dfrbp_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include dff_tgms.inc
.temp 25
.param vdd=1.2

* Two fast pulses load the old value into both flip-flops, D1 then takes the
* new value, and the slow edges follow: a 4.179 ns ramp rises at 11 ns and falls at 25 ns.
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 11n 0 15.179n {vdd} 25n {vdd} 29.179n 0)
vd0 d1_0 0 pwl(0 0 9n 0 9.05n {vdd})
vd1 d1_1 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)

* our flip-flop, old value 0 and 1
xa_t0 d1_0 clk q1_t0 vdd 0 dff_tgms
xb_t0 q1_t0 clk q2_t0 vdd 0 dff_tgms
xa_t1 d1_1 clk q1_t1 vdd 0 dff_tgms
xb_t1 q1_t1 clk q2_t1 vdd 0 dff_tgms
c_t0 q2_t0 0 1f
c_t1 q2_t1 0 1f

* kit flip-flop, RESET_B high
xa_k0 q1_k0 qn1_k0 clk d1_0 vdd vdd 0 sg13g2_dfrbp_1
xb_k0 q2_k0 qn2_k0 clk q1_k0 vdd vdd 0 sg13g2_dfrbp_1
xa_k1 q1_k1 qn1_k1 clk d1_1 vdd vdd 0 sg13g2_dfrbp_1
xb_k1 q2_k1 qn2_k1 clk q1_k1 vdd vdd 0 sg13g2_dfrbp_1
c_k0 q2_k0 0 1f
c_k1 q2_k1 0 1f

.control
set num_threads=1
tran 5p 40n 0 20p
meas tran clock_rise trig v(clk) val=0.24 rise=3 targ v(clk) val=0.96 rise=3
meas tran clock_fall trig v(clk) val=0.96 fall=3 targ v(clk) val=0.24 fall=3
meas tran clki_delay_rise trig v(clk) val=0.6 td=11n rise=1 targ v(xb_t0.clki) val=0.6 td=11n rise=1
meas tran clki_delay_fall trig v(clk) val=0.6 td=25n fall=1 targ v(xb_t0.clki) val=0.6 td=25n fall=1
foreach p t0 t1 k0 k1
  meas tran q1_before_$p find v(q1_$p) at=10n
  meas tran q2_before_$p find v(q2_$p) at=10n
  meas tran q1_after_$p find v(q1_$p) at=39n
  meas tran q2_after_$p find v(q2_$p) at=39n
  meas tran q2_max_rise_$p max v(q2_$p) from=11n to=25n
  meas tran q2_min_rise_$p min v(q2_$p) from=11n to=25n
  meas tran q2_max_fall_$p max v(q2_$p) from=25n to=40n
  meas tran q2_min_fall_$p min v(q2_$p) from=25n to=40n
end
meas tran s1_max_rise_t0 max v(xb_t0.s1) from=11n to=25n
meas tran s1_min_rise_t0 min v(xb_t0.s1) from=11n to=25n
meas tran s1_max_fall_t0 max v(xb_t0.s1) from=25n to=40n
meas tran s1_min_fall_t0 min v(xb_t0.s1) from=25n to=40n
meas tran s1_max_rise_t1 max v(xb_t1.s1) from=11n to=25n
meas tran s1_min_rise_t1 min v(xb_t1.s1) from=11n to=25n
meas tran s1_max_fall_t1 max v(xb_t1.s1) from=25n to=40n
meas tran s1_min_fall_t1 min v(xb_t1.s1) from=25n to=40n
.endc
.end
