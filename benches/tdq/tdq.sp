* tD-Q bench: DLAT_C2MOS_X1 and DFF_TGMS_X1 beside sg13g2_dlhq_1 and sg13g2_dfrbp_1
* signoff supplies the models, the corner's vdd and temperature, and all four cells.
.param vdd=1.2 ramp=31p edge=1.2n offset=500p

vdd vdd 0 {vdd}

* Every source is a straight ramp of 31 ps from rail to rail, 18.6 ps from 20%
* to 80%, and the times below are its 50% crossings. CLK loads the old value
* into the flip-flops at 0.05 ns and captures at 1.2 ns. GATE holds the latches
* transparent from the start, so they follow the old value, and closes at
* 1.2 ns. D takes the new value the offset before 1.2 ns. At ss the load edge
* takes 0.5 ns to settle Q, which sets the earliest D edge and so the edge time.
vclk clk 0 pwl(0 0 {0.05n-ramp/2} 0 {0.05n+ramp/2} {vdd} {0.4n-ramp/2} {vdd} {0.4n+ramp/2} 0
+ {edge-ramp/2} 0 {edge+ramp/2} {vdd})
vgate gate 0 pwl(0 {vdd} {edge-ramp/2} {vdd} {edge+ramp/2} 0)
vd_rise d_rise 0 pwl(0 0 {edge-offset-ramp/2} 0 {edge-offset+ramp/2} {vdd})
vd_fall d_fall 0 pwl(0 {vdd} {edge-offset-ramp/2} {vdd} {edge-offset+ramp/2} 0)

* a rising-data and a falling-data copy of each cell, RESET_B of sg13g2_dfrbp_1 high
xdlat_rise d_rise gate q_dlat_c2mos_x1_rise vdd 0 DLAT_C2MOS_X1
xdlat_fall d_fall gate q_dlat_c2mos_x1_fall vdd 0 DLAT_C2MOS_X1
xdff_rise d_rise clk q_dff_tgms_x1_rise vdd 0 DFF_TGMS_X1
xdff_fall d_fall clk q_dff_tgms_x1_fall vdd 0 DFF_TGMS_X1
xdlhq_rise q_sg13g2_dlhq_1_rise d_rise gate vdd 0 sg13g2_dlhq_1
xdlhq_fall q_sg13g2_dlhq_1_fall d_fall gate vdd 0 sg13g2_dlhq_1
xdfrbp_rise q_sg13g2_dfrbp_1_rise qn_dfrbp_rise clk d_rise vdd vdd 0 sg13g2_dfrbp_1
xdfrbp_fall q_sg13g2_dfrbp_1_fall qn_dfrbp_fall clk d_fall vdd vdd 0 sg13g2_dfrbp_1

cdlat_rise q_dlat_c2mos_x1_rise 0 23.4f
cdlat_fall q_dlat_c2mos_x1_fall 0 23.4f
cdff_rise q_dff_tgms_x1_rise 0 23.4f
cdff_fall q_dff_tgms_x1_fall 0 23.4f
cdlhq_rise q_sg13g2_dlhq_1_rise 0 23.4f
cdlhq_fall q_sg13g2_dlhq_1_fall 0 23.4f
cdfrbp_rise q_sg13g2_dfrbp_1_rise 0 23.4f
cdfrbp_fall q_sg13g2_dfrbp_1_fall 0 23.4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* A file left by an earlier run in the same folder must not be read as this run's.
shell rm -f tdq.data

* Offsets in ps, longest first. 500 ps leaves every latch transparent and every
* flip-flop on its flat clock-to-Q at ss. The step is 10 ps down to 170 ps and
* 5 ps below, through the knees of all four cells at tt and ss, and 20 ps ends
* in the failure region of every cell at both corners. No measure runs here:
* the waveforms of each offset go to tdq.data, and the post script reads them.
let points = 0
foreach off 500 400 350 300 290 280 270 260 250 240 230 220 210 200 190 180 170 160 155 150 145 140 135 130 125 120 115 110 105 100 95 90 85 80 75 70 65 60 55 50 45 40 35 30 25 20
  alterparam offset = {$off*1e-12}
  reset
  tran 1p 2.2n 0.6n 5p
  echo "point $off" >> tdq.data
  wrdata tdq.data v(vdd) v(gate) v(clk) v(d_rise) v(d_fall)
  + v(q_dlat_c2mos_x1_rise) v(q_dlat_c2mos_x1_fall) v(q_dff_tgms_x1_rise) v(q_dff_tgms_x1_fall)
  + v(q_sg13g2_dlhq_1_rise) v(q_sg13g2_dlhq_1_fall) v(q_sg13g2_dfrbp_1_rise) v(q_sg13g2_dfrbp_1_fall)
  let points = points + 1
  destroy all
end
* The count tells the post script that the sweep was written out in full.
echo "end $&points" >> tdq.data
.endc
.end
