* EBUF_X8 enable path against data path, with sg13g2_ebufn_8 beside it
* signoff supplies the models, the corner's vdd and temperature, and both cells.
* Every input edge starts at 100 ps. The ramp parameter is the rail-to-rail time
* of each edge, so the 20% to 80% transition is 0.6 of it. 96.6 ps is the second
* input transition of the sg13g2_ebufn_8 tables in the kit's typical Liberty.
* The sources are ideal, so the gate load of EN (9.64 um of gate width against
* 3.72 um on A) does not slow its edge as it would from a real driver.
.param vdd=1.2 ramp=161p

vdd vdd 0 {vdd}

va_rise a_rise 0 pwl(0 0 100p 0 {100p+ramp} {vdd})
va_fall a_fall 0 pwl(0 {vdd} 100p {vdd} {100p+ramp} 0)
ven_rise en_rise 0 pwl(0 0 100p 0 {100p+ramp} {vdd})
vte_b_fall te_b_fall 0 pwl(0 {vdd} 100p {vdd} {100p+ramp} 0)

* Each case has an instance of its own. A to Z runs with EN high, and EN to Z
* with A held at the value that Z goes to. The kit's TE_B is active low.
* Loads of 1 fF and 200 fF. 200 fF suits an X8 as the second load point (205 fF)
* of the sg13g2_ebufn_8 tables, which reach 2.4 pF.
xa_rise_1f a_rise vdd z_a_rise_1f vdd 0 EBUF_X8
xa_fall_1f a_fall vdd z_a_fall_1f vdd 0 EBUF_X8
xen_rise_1f vdd en_rise z_en_rise_1f vdd 0 EBUF_X8
xen_fall_1f 0 en_rise z_en_fall_1f vdd 0 EBUF_X8
xa_rise_200f a_rise vdd z_a_rise_200f vdd 0 EBUF_X8
xa_fall_200f a_fall vdd z_a_fall_200f vdd 0 EBUF_X8
xen_rise_200f vdd en_rise z_en_rise_200f vdd 0 EBUF_X8
xen_fall_200f 0 en_rise z_en_fall_200f vdd 0 EBUF_X8

xkit_a_rise_1f zkit_a_rise_1f a_rise 0 vdd 0 sg13g2_ebufn_8
xkit_a_fall_1f zkit_a_fall_1f a_fall 0 vdd 0 sg13g2_ebufn_8
xkit_en_rise_1f zkit_en_rise_1f vdd te_b_fall vdd 0 sg13g2_ebufn_8
xkit_en_fall_1f zkit_en_fall_1f 0 te_b_fall vdd 0 sg13g2_ebufn_8
xkit_a_rise_200f zkit_a_rise_200f a_rise 0 vdd 0 sg13g2_ebufn_8
xkit_a_fall_200f zkit_a_fall_200f a_fall 0 vdd 0 sg13g2_ebufn_8
xkit_en_rise_200f zkit_en_rise_200f vdd te_b_fall vdd 0 sg13g2_ebufn_8
xkit_en_fall_200f zkit_en_fall_200f 0 te_b_fall vdd 0 sg13g2_ebufn_8

c_a_rise_1f z_a_rise_1f 0 1f
c_a_fall_1f z_a_fall_1f 0 1f
c_en_rise_1f z_en_rise_1f 0 1f
c_en_fall_1f z_en_fall_1f 0 1f
c_a_rise_200f z_a_rise_200f 0 200f
c_a_fall_200f z_a_fall_200f 0 200f
c_en_rise_200f z_en_rise_200f 0 200f
c_en_fall_200f z_en_fall_200f 0 200f
ckit_a_rise_1f zkit_a_rise_1f 0 1f
ckit_a_fall_1f zkit_a_fall_1f 0 1f
ckit_en_rise_1f zkit_en_rise_1f 0 1f
ckit_en_fall_1f zkit_en_fall_1f 0 1f
ckit_a_rise_200f zkit_a_rise_200f 0 200f
ckit_a_fall_200f zkit_a_fall_200f 0 200f
ckit_en_rise_200f zkit_en_rise_200f 0 200f
ckit_en_fall_200f zkit_en_fall_200f 0 200f

* Z of each enable case starts at the other rail by .ic. ngspice holds the node
* there only while it finds the operating point and lets it go for the whole
* transient, so no source, switch or resistor loads Z during the edge. The
* start level of every Z is written out and checked by the post script.
.ic v(z_en_rise_1f)=0 v(z_en_fall_1f)={vdd} v(z_en_rise_200f)=0 v(z_en_fall_200f)={vdd}
.ic v(zkit_en_rise_1f)=0 v(zkit_en_fall_1f)={vdd} v(zkit_en_rise_200f)=0 v(zkit_en_fall_200f)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Files left by an earlier run in the same folder must not be read as this run's.
shell rm -f ebuf_enable.data ebuf_enable.waves
tran 1p 2n 0 1p

* Delays from 50% of the input to 50% of Z, in seconds. A successful measure
* goes to /dev/null, so that signoff reads no figure in seconds from the log. A
* failed one still reports to the log, and print then writes an empty data file.
let half = v(vdd)[0] / 2
meas tran a_to_z_rise_1f trig v(a_rise) val=$&half rise=1 targ v(z_a_rise_1f) val=$&half rise=1 > /dev/null
meas tran a_to_z_fall_1f trig v(a_fall) val=$&half fall=1 targ v(z_a_fall_1f) val=$&half fall=1 > /dev/null
meas tran en_to_z_rise_1f trig v(en_rise) val=$&half rise=1 targ v(z_en_rise_1f) val=$&half rise=1 > /dev/null
meas tran en_to_z_fall_1f trig v(en_rise) val=$&half rise=1 targ v(z_en_fall_1f) val=$&half fall=1 > /dev/null
meas tran a_to_z_rise_200f trig v(a_rise) val=$&half rise=1 targ v(z_a_rise_200f) val=$&half rise=1 > /dev/null
meas tran a_to_z_fall_200f trig v(a_fall) val=$&half fall=1 targ v(z_a_fall_200f) val=$&half fall=1 > /dev/null
meas tran en_to_z_rise_200f trig v(en_rise) val=$&half rise=1 targ v(z_en_rise_200f) val=$&half rise=1 > /dev/null
meas tran en_to_z_fall_200f trig v(en_rise) val=$&half rise=1 targ v(z_en_fall_200f) val=$&half fall=1 > /dev/null
meas tran kit_a_to_z_rise_1f trig v(a_rise) val=$&half rise=1 targ v(zkit_a_rise_1f) val=$&half rise=1 > /dev/null
meas tran kit_a_to_z_fall_1f trig v(a_fall) val=$&half fall=1 targ v(zkit_a_fall_1f) val=$&half fall=1 > /dev/null
meas tran kit_te_b_to_z_rise_1f trig v(te_b_fall) val=$&half fall=1 targ v(zkit_en_rise_1f) val=$&half rise=1 > /dev/null
meas tran kit_te_b_to_z_fall_1f trig v(te_b_fall) val=$&half fall=1 targ v(zkit_en_fall_1f) val=$&half fall=1 > /dev/null
meas tran kit_a_to_z_rise_200f trig v(a_rise) val=$&half rise=1 targ v(zkit_a_rise_200f) val=$&half rise=1 > /dev/null
meas tran kit_a_to_z_fall_200f trig v(a_fall) val=$&half fall=1 targ v(zkit_a_fall_200f) val=$&half fall=1 > /dev/null
meas tran kit_te_b_to_z_rise_200f trig v(te_b_fall) val=$&half fall=1 targ v(zkit_en_rise_200f) val=$&half rise=1 > /dev/null
meas tran kit_te_b_to_z_fall_200f trig v(te_b_fall) val=$&half fall=1 targ v(zkit_en_fall_200f) val=$&half fall=1 > /dev/null

* Z where each input edge starts, in volts
meas tran a_to_z_rise_1f_start find v(z_a_rise_1f) at=100p > /dev/null
meas tran a_to_z_fall_1f_start find v(z_a_fall_1f) at=100p > /dev/null
meas tran en_to_z_rise_1f_start find v(z_en_rise_1f) at=100p > /dev/null
meas tran en_to_z_fall_1f_start find v(z_en_fall_1f) at=100p > /dev/null
meas tran a_to_z_rise_200f_start find v(z_a_rise_200f) at=100p > /dev/null
meas tran a_to_z_fall_200f_start find v(z_a_fall_200f) at=100p > /dev/null
meas tran en_to_z_rise_200f_start find v(z_en_rise_200f) at=100p > /dev/null
meas tran en_to_z_fall_200f_start find v(z_en_fall_200f) at=100p > /dev/null
meas tran kit_a_to_z_rise_1f_start find v(zkit_a_rise_1f) at=100p > /dev/null
meas tran kit_a_to_z_fall_1f_start find v(zkit_a_fall_1f) at=100p > /dev/null
meas tran kit_te_b_to_z_rise_1f_start find v(zkit_en_rise_1f) at=100p > /dev/null
meas tran kit_te_b_to_z_fall_1f_start find v(zkit_en_fall_1f) at=100p > /dev/null
meas tran kit_a_to_z_rise_200f_start find v(zkit_a_rise_200f) at=100p > /dev/null
meas tran kit_a_to_z_fall_200f_start find v(zkit_a_fall_200f) at=100p > /dev/null
meas tran kit_te_b_to_z_rise_200f_start find v(zkit_en_rise_200f) at=100p > /dev/null
meas tran kit_te_b_to_z_fall_200f_start find v(zkit_en_fall_200f) at=100p > /dev/null

let supply = v(vdd)[0]
print supply
+ a_to_z_rise_1f a_to_z_fall_1f en_to_z_rise_1f en_to_z_fall_1f
+ a_to_z_rise_200f a_to_z_fall_200f en_to_z_rise_200f en_to_z_fall_200f
+ kit_a_to_z_rise_1f kit_a_to_z_fall_1f kit_te_b_to_z_rise_1f kit_te_b_to_z_fall_1f
+ kit_a_to_z_rise_200f kit_a_to_z_fall_200f kit_te_b_to_z_rise_200f kit_te_b_to_z_fall_200f
+ a_to_z_rise_1f_start a_to_z_fall_1f_start en_to_z_rise_1f_start en_to_z_fall_1f_start
+ a_to_z_rise_200f_start a_to_z_fall_200f_start en_to_z_rise_200f_start en_to_z_fall_200f_start
+ kit_a_to_z_rise_1f_start kit_a_to_z_fall_1f_start kit_te_b_to_z_rise_1f_start kit_te_b_to_z_fall_1f_start
+ kit_a_to_z_rise_200f_start kit_a_to_z_fall_200f_start kit_te_b_to_z_rise_200f_start kit_te_b_to_z_fall_200f_start
+ > ebuf_enable.data
wrdata ebuf_enable.waves v(vdd) v(a_rise) v(a_fall) v(en_rise) v(te_b_fall)
+ v(z_a_rise_1f) v(z_a_fall_1f) v(z_en_rise_1f) v(z_en_fall_1f)
+ v(z_a_rise_200f) v(z_a_fall_200f) v(z_en_rise_200f) v(z_en_fall_200f)
+ v(zkit_a_rise_1f) v(zkit_a_fall_1f) v(zkit_en_rise_1f) v(zkit_en_fall_1f)
+ v(zkit_a_rise_200f) v(zkit_a_fall_200f) v(zkit_en_rise_200f) v(zkit_en_fall_200f)
.endc
.end
