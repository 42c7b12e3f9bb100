* disabled tri-state leakage with Z floating, at 0 and at VDD
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include tinv.inc
.temp 25
.param vdd=1.2

* TINV_X1, Z floating
vdd_pf vdd_pf 0 {vdd}
vss_pf vss_pf 0 0
ven_pf en_pf 0 0
va_pf a_pf 0 0
xpf z_pf a_pf en_pf vdd_pf vss_pf tinv_x1

* TINV_X1, Z at 0
vdd_p0 vdd_p0 0 {vdd}
vss_p0 vss_p0 0 0
ven_p0 en_p0 0 0
va_p0 a_p0 0 0
vz_p0 z_p0 0 0
xp0 z_p0 a_p0 en_p0 vdd_p0 vss_p0 tinv_x1

* TINV_X1, Z at VDD
vdd_p1 vdd_p1 0 {vdd}
vss_p1 vss_p1 0 0
ven_p1 en_p1 0 0
va_p1 a_p1 0 0
vz_p1 z_p1 0 {vdd}
xp1 z_p1 a_p1 en_p1 vdd_p1 vss_p1 tinv_x1

* TINV_X1 with long inner L, Z floating
vdd_lf vdd_lf 0 {vdd}
vss_lf vss_lf 0 0
ven_lf en_lf 0 0
va_lf a_lf 0 0
xlf z_lf a_lf en_lf vdd_lf vss_lf tinv_x1 ldata=0.5u

* TINV_X1 with long inner L, Z at 0
vdd_l0 vdd_l0 0 {vdd}
vss_l0 vss_l0 0 0
ven_l0 en_l0 0 0
va_l0 a_l0 0 0
vz_l0 z_l0 0 0
xl0 z_l0 a_l0 en_l0 vdd_l0 vss_l0 tinv_x1 ldata=0.5u

* TINV_X1 with long inner L, Z at VDD
vdd_l1 vdd_l1 0 {vdd}
vss_l1 vss_l1 0 0
ven_l1 en_l1 0 0
va_l1 a_l1 0 0
vz_l1 z_l1 0 {vdd}
xl1 z_l1 a_l1 en_l1 vdd_l1 vss_l1 tinv_x1 ldata=0.5u

* kit sg13g2_einvn_2, Z floating
vdd_kf vdd_kf 0 {vdd}
vss_kf vss_kf 0 0
ven_kf en_kf 0 {vdd}
va_kf a_kf 0 0
xkf z_kf a_kf en_kf vdd_kf vss_kf sg13g2_einvn_2

* kit sg13g2_einvn_2, Z at 0
vdd_k0 vdd_k0 0 {vdd}
vss_k0 vss_k0 0 0
ven_k0 en_k0 0 {vdd}
va_k0 a_k0 0 0
vz_k0 z_k0 0 0
xk0 z_k0 a_k0 en_k0 vdd_k0 vss_k0 sg13g2_einvn_2

* kit sg13g2_einvn_2, Z at VDD
vdd_k1 vdd_k1 0 {vdd}
vss_k1 vss_k1 0 0
ven_k1 en_k1 0 {vdd}
va_k1 a_k1 0 0
vz_k1 z_k1 0 {vdd}
xk1 z_k1 a_k1 en_k1 vdd_k1 vss_k1 sg13g2_einvn_2

.control
set num_threads=1
foreach a 0 1.2
  alter va_pf dc=$a
  alter va_p0 dc=$a
  alter va_p1 dc=$a
  alter va_lf dc=$a
  alter va_l0 dc=$a
  alter va_l1 dc=$a
  alter va_kf dc=$a
  alter va_k0 dc=$a
  alter va_k1 dc=$a
  op
  echo state a=$a
  print i(vdd_pf) i(vss_pf) i(ven_pf) i(va_pf) v(z_pf)
  print i(vdd_p0) i(vss_p0) i(ven_p0) i(va_p0) i(vz_p0) v(z_p0)
  print i(vdd_p1) i(vss_p1) i(ven_p1) i(va_p1) i(vz_p1) v(z_p1)
  print i(vdd_lf) i(vss_lf) i(ven_lf) i(va_lf) v(z_lf)
  print i(vdd_l0) i(vss_l0) i(ven_l0) i(va_l0) i(vz_l0) v(z_l0)
  print i(vdd_l1) i(vss_l1) i(ven_l1) i(va_l1) i(vz_l1) v(z_l1)
  print i(vdd_kf) i(vss_kf) i(ven_kf) i(va_kf) v(z_kf)
  print i(vdd_k0) i(vss_k0) i(ven_k0) i(va_k0) i(vz_k0) v(z_k0)
  print i(vdd_k1) i(vss_k1) i(ven_k1) i(va_k1) i(vz_k1) v(z_k1)
  destroy all
end
.endc
.end
