* tD-Q sweep for rising and falling data, with the kit sg13g2_dfrbp_1 beside as a reference
.include cell.inc
.include sg13g2_stdcell.spice
.param ramp=0.16667n offset=400p

* Clock and data ramps are 0.1667 ns rail to rail, 0.1 ns from 20% to 80%.
* CLK crosses 50% rising at 1 ns (loads the old value) and at 4 ns (the edge
* measured). D crosses 50% at offset before 4 ns.
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {4n-ramp/2} 0 {4n+ramp/2} {vdd})
vdr d_rise 0 pwl(0 0 {4n-offset-ramp/2} 0 {4n-offset+ramp/2} {vdd})
vdf d_fall 0 pwl(0 {vdd} {4n-offset-ramp/2} {vdd} {4n-offset+ramp/2} 0)

xrise d_rise clk q_rise vdd 0 dff
xfall d_fall clk q_fall vdd 0 dff
xkrise qk_rise qnk_rise clk d_rise vdd vdd 0 sg13g2_dfrbp_1
xkfall qk_fall qnk_fall clk d_fall vdd vdd 0 sg13g2_dfrbp_1
crise q_rise 0 10f
cfall q_fall 0 10f
ckrise qk_rise 0 10f
ckfall qk_fall 0 10f

.control
set num_threads=1
foreach off 400 250 200 175 150 125 110 90 70 50 30
  alterparam offset = {$off*1e-12}
  reset
  tran 2p 6.5n 0 5p
  let half = 0.5*v(vdd)[0]
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  echo point offset_ps $off
  meas tran supply find v(vdd) at=1n
  meas tran clock_slew trig v(clk) val=$&low td=3.5n rise=1 targ v(clk) val=$&high td=3.5n rise=1
  meas tran clock_q_rise trig v(clk) val=$&half td=3.5n rise=1 targ v(q_rise) val=$&half td=3.5n rise=1
  meas tran clock_q_fall trig v(clk) val=$&half td=3.5n rise=1 targ v(q_fall) val=$&half td=3.5n fall=1
  meas tran q_end_rise find v(q_rise) at=6.4n
  meas tran q_end_fall find v(q_fall) at=6.4n
  meas tran kit_clock_q_rise trig v(clk) val=$&half td=3.5n rise=1 targ v(qk_rise) val=$&half td=3.5n rise=1
  meas tran kit_clock_q_fall trig v(clk) val=$&half td=3.5n rise=1 targ v(qk_fall) val=$&half td=3.5n fall=1
  meas tran kit_q_end_rise find v(qk_rise) at=6.4n
  meas tran kit_q_end_fall find v(qk_fall) at=6.4n
  destroy all
end
.endc
.end
