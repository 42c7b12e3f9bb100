* TINV_X1: Z = !A while EN is high, else high impedance
.SUBCKT TINV_X1 A EN Z VDD VSS
* enable inverter
Mien ENB EN VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Miep ENB EN VDD VDD sg13_lv_pmos W=0.64u L=0.13u
* tri-state stack, enable on the rail side
Mtnd Z A txn VSS sg13_lv_nmos W=0.74u L=0.13u
Mtne txn EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mtpd Z A txp VDD sg13_lv_pmos W=1.12u L=0.13u
Mtpe txp ENB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
