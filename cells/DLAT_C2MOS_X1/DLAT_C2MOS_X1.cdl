* DLAT_C2MOS_X1: Q follows D while GATE is high and holds while it is low
.SUBCKT DLAT_C2MOS_X1 D GATE Q VDD VSS
* gate inverter
Mign GB GATE VSS VSS sg13_lv_nmos W=0.55u L=0.13u
Migp GB GATE VDD VDD sg13_lv_pmos W=0.84u L=0.13u
* input stage, on while GATE is high
Mdnc M GATE dxn VSS sg13_lv_nmos W=0.74u L=0.13u
Mdnd dxn D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mdpc M GB dxp VDD sg13_lv_pmos W=1.0u L=0.13u
Mdpd dxp D VDD VDD sg13_lv_pmos W=1.0u L=0.13u
* hold loop, the feedback stage on while GATE is low
Mln MB M VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Mlp MB M VDD VDD sg13_lv_pmos W=0.42u L=0.13u
Mfnc M GB fxn VSS sg13_lv_nmos W=0.42u L=0.13u
Mfnd fxn MB VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Mfpc M GATE fxp VDD sg13_lv_pmos W=0.42u L=0.13u
Mfpd fxp MB VDD VDD sg13_lv_pmos W=0.42u L=0.13u
* output inverter
Mon Q M VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mop Q M VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
