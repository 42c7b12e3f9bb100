* off-state drain current and on-state gate current of the lv devices against gate length
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 length=0.13u

* NMOS W 0.74u and PMOS W 1.12u, as in the TINV_X1 stack
vdn dn 0 {vdd}
vgn gn 0 0
xn_off dn gn 0 0 sg13_lv_nmos w=0.74u l={length}
vdp dp 0 0
vgp gp 0 {vdd}
xp_off dp gp vdd vdd sg13_lv_pmos w=1.12u l={length}
vdd vdd 0 {vdd}

* gate current with the channel on and at the far rail
vgno gno 0 {vdd}
xn_on 0 gno 0 0 sg13_lv_nmos w=0.74u l={length}
vgpo gpo 0 0
xp_on vdd gpo vdd vdd sg13_lv_pmos w=1.12u l={length}

.control
set num_threads=1
foreach l 0.13 0.2 0.3 0.5 1.0
  alterparam length = {$l*1e-6}
  reset
  op
  echo point length_um $l
  print i(vdn) i(vdp) i(vgno) i(vgpo)
  destroy all
end
.endc
.end
