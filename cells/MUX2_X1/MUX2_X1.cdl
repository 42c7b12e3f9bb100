* MUX2_X1: X = S ? A1 : A0
.SUBCKT MUX2_X1 A0 A1 S X VDD VSS
* input inverters
Mi0n A0B A0 VSS VSS sg13_lv_nmos W=0.55u L=0.13u
Mi0p A0B A0 VDD VDD sg13_lv_pmos W=0.84u L=0.13u
Mi1n A1B A1 VSS VSS sg13_lv_nmos W=0.55u L=0.13u
Mi1p A1B A1 VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* select inverter
Misn SB S VSS VSS sg13_lv_nmos W=0.55u L=0.13u
Misp SB S VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* transmission gates, A0B while S is low, A1B while S is high
Mg0n A0B SB XB VSS sg13_lv_nmos W=0.74u L=0.13u
Mg0p A0B S XB VDD sg13_lv_pmos W=1.0u L=0.13u
Mg1n A1B S XB VSS sg13_lv_nmos W=0.74u L=0.13u
Mg1p A1B SB XB VDD sg13_lv_pmos W=1.0u L=0.13u
* output inverter
Mon X XB VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mop X XB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
