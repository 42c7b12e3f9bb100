* EBUF_X8: Z = A while EN is high, else high impedance
.SUBCKT EBUF_X8 A EN Z VDD VSS
* lower half: data and enable inverters
Mia0n AB0 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mia0p AB0 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mie0n ENB0 EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mie0p ENB0 EN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* lower half: four tri-state stacks, enable on the rail side
Mt00nd Z AB0 t00xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt00ne t00xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt00pd Z AB0 t00xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt00pe t00xp ENB0 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt01nd Z AB0 t01xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt01ne t01xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt01pd Z AB0 t01xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt01pe t01xp ENB0 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt02nd Z AB0 t02xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt02ne t02xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt02pd Z AB0 t02xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt02pe t02xp ENB0 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt03nd Z AB0 t03xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt03ne t03xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt03pd Z AB0 t03xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt03pe t03xp ENB0 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* upper half: data and enable inverters
Mia1n AB1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mia1p AB1 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mie1n ENB1 EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mie1p ENB1 EN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* upper half: four tri-state stacks, enable on the rail side
Mt10nd Z AB1 t10xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt10ne t10xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt10pd Z AB1 t10xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt10pe t10xp ENB1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt11nd Z AB1 t11xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt11ne t11xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt11pd Z AB1 t11xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt11pe t11xp ENB1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt12nd Z AB1 t12xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt12ne t12xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt12pd Z AB1 t12xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt12pe t12xp ENB1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
Mt13nd Z AB1 t13xn VSS sg13_lv_nmos W=0.74u L=0.13u
Mt13ne t13xn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mt13pd Z AB1 t13xp VDD sg13_lv_pmos W=1.12u L=0.13u
Mt13pe t13xp ENB1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
