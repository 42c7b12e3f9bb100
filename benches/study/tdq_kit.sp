* tD-Q sweep of the kit sg13g2_dfrbp_1 for rising and falling data, taken separately
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 ramp=0.16667n offset=400p

* Clock and data ramps are 0.1667 ns rail to rail, 0.1 ns from 20% to 80%.
* CLK crosses 50% rising at 1 ns (loads the old value) and at 4 ns (the edge measured).
* D crosses 50% at offset before 4 ns.
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {4n-ramp/2} 0 {4n+ramp/2} {vdd})
vdr d_rise 0 pwl(0 0 {4n-offset-ramp/2} 0 {4n-offset+ramp/2} {vdd})
vdf d_fall 0 pwl(0 {vdd} {4n-offset-ramp/2} {vdd} {4n-offset+ramp/2} 0)

xrise q_rise qn_rise clk d_rise vdd vdd 0 sg13g2_dfrbp_1
xfall q_fall qn_fall clk d_fall vdd vdd 0 sg13g2_dfrbp_1
crise q_rise 0 10f
cfall q_fall 0 10f

.control
set num_threads=1
foreach off 400 300 200 160 150 145 140 135 130 127 125 122 120 115 110 105 102 100 98 96 94
  alterparam offset = {$off*1e-12}
  reset
  tran 2p 6.5n 0 5p
  echo point offset_ps $off
  meas tran clock_q_rise trig v(clk) val=0.6 td=3.5n rise=1 targ v(q_rise) val=0.6 td=3.5n rise=1
  meas tran clock_q_fall trig v(clk) val=0.6 td=3.5n rise=1 targ v(q_fall) val=0.6 td=3.5n fall=1
  meas tran q_end_rise find v(q_rise) at=6.4n
  meas tran q_end_fall find v(q_fall) at=6.4n
  meas tran clock_slew trig v(clk) val=0.24 td=3.5n rise=1 targ v(clk) val=0.96 td=3.5n rise=1
  meas tran data_slew_rise trig v(d_rise) val=0.24 rise=1 targ v(d_rise) val=0.96 rise=1
  meas tran data_slew_fall trig v(d_fall) val=0.96 fall=1 targ v(d_fall) val=0.24 fall=1
  destroy all
end
.endc
.end
