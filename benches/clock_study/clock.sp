* CLK pin charge and supply energy over one clock period with D held at 0 and at 1
.include cell.inc
.param ramp=0.16667n

* Each flip-flop has its own supply and clock source. CLK has a 4 ns period and
* 0.1667 ns ramps, rising at 1, 5 and 9 ns. The period measured runs from 4.5 ns
* to 8.5 ns, after the first edges have loaded D.
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vclk0 clk0 0 pulse(0 {vdd} {1n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
vclk1 clk1 0 pulse(0 {vdd} {1n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
vd1 d1 0 {vdd}

x0 0 clk0 q0 vdd0 0 dff
x1 d1 clk1 q1 vdd1 0 dff
c0 q0 0 10f
c1 q1 0 10f

.control
set num_threads=1
tran 2p 10n 0 5p
let low = 0.2*v(vdd0)[0]
let high = 0.8*v(vdd0)[0]
meas tran supply find v(vdd0) at=1n
meas tran clock_slew trig v(clk0) val=$&low td=4.5n rise=1 targ v(clk0) val=$&high td=4.5n rise=1
foreach d 0 1
  meas tran q_level_$d find v(q$d) at=8.5n
  meas tran charge_clk_rise_$d integ i(vclk$d) from=4.5n to=6.5n
  meas tran charge_clk_fall_$d integ i(vclk$d) from=6.5n to=8.5n
  meas tran charge_vdd_$d integ i(vdd$d) from=4.5n to=8.5n
end
.endc
.end
