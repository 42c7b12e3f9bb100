* race bench on both slow clock edges, two flip-flops in series, over a list of clock ramps
.include cell.inc
.param ramp=4.18n hold=10n

* Fast pulses load the old value into both flip-flops and D1 then takes the new
* value. The slow rising ramp starts at 11 ns, CLK stays high for hold and then
* falls over the same ramp. The measurement windows below take hold as 10 ns.
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 11n 0 {11n+ramp} {vdd} {11n+ramp+hold} {vdd} {11n+2*ramp+hold} 0)
vd0 d1_0 0 pwl(0 0 9n 0 9.05n {vdd})
vd1 d1_1 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)

xa0 d1_0 clk q1_0 vdd 0 dff
xb0 q1_0 clk q2_0 vdd 0 dff
xa1 d1_1 clk q1_1 vdd 0 dff
xb1 q1_1 clk q2_1 vdd 0 dff
c0 q2_0 0 1f
c1 q2_1 0 1f

.control
set num_threads=1
foreach r 4.18 10 25 60 150
  alterparam ramp = {$r*1e-9}
  reset
  let fall = (21 + $r)*1e-9
  let stop = (31 + 2*$r)*1e-9
  tran 10p $&stop 0 20p
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  let last = stop - 0.1e-9
  echo point ramp_ns $r
  meas tran supply find v(vdd) at=1n
  meas tran clock_rise trig v(clk) val=$&low td=10n rise=1 targ v(clk) val=$&high td=10n rise=1
  meas tran clock_fall trig v(clk) val=$&high td=10n fall=1 targ v(clk) val=$&low td=10n fall=1
  foreach p 0 1
    meas tran q1_before_$p find v(q1_$p) at=10n
    meas tran q2_before_$p find v(q2_$p) at=10n
    meas tran q1_after_$p find v(q1_$p) at=$&last
    meas tran q2_after_$p find v(q2_$p) at=$&last
    meas tran q2_max_rise_$p max v(q2_$p) from=11n to=$&fall
    meas tran q2_min_rise_$p min v(q2_$p) from=11n to=$&fall
    meas tran q2_max_fall_$p max v(q2_$p) from=$&fall to=$&stop
    meas tran q2_min_fall_$p min v(q2_$p) from=$&fall to=$&stop
  end
  meas tran s2_max_rise_0 max v(xb0.xcell.sa) from=11n to=$&fall
  meas tran s2_min_rise_0 min v(xb0.xcell.sa) from=11n to=$&fall
  meas tran s2_max_fall_0 max v(xb0.xcell.sa) from=$&fall to=$&stop
  meas tran s2_min_fall_0 min v(xb0.xcell.sa) from=$&fall to=$&stop
  meas tran s2_max_rise_1 max v(xb1.xcell.sa) from=11n to=$&fall
  meas tran s2_min_rise_1 min v(xb1.xcell.sa) from=11n to=$&fall
  meas tran s2_max_fall_1 max v(xb1.xcell.sa) from=$&fall to=$&stop
  meas tran s2_min_fall_1 min v(xb1.xcell.sa) from=$&fall to=$&stop
  destroy all
end
.endc
.end
