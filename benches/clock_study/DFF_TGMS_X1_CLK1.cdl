* DFF_TGMS_X1_CLK1: Q takes D on the rising edge of CLK, with CLK and one local clock inverter
.SUBCKT DFF_TGMS_X1_CLK1 D CLK Q VDD VSS

* clock inverter, CLK to CLKB
Mcbn CLKB CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mcbp CLKB CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u

* input inverter
Midn DB D VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Midp DB D VDD VDD sg13_lv_pmos W=0.64u L=0.13u

* master gate, open while CLK is low
Mgmn DB CLKB MA VSS sg13_lv_nmos W=0.42u L=0.13u
Mgmp DB CLK MA VDD sg13_lv_pmos W=0.64u L=0.13u

* master feedback, on while CLK is high
Mfmnc MA CLK fmxn VSS sg13_lv_nmos W=0.42u L=0.13u
Mfmnd fmxn MB VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Mfmpc MA CLKB fmxp VDD sg13_lv_pmos W=0.42u L=0.13u
Mfmpd fmxp MB VDD VDD sg13_lv_pmos W=0.42u L=0.13u

* master inverter
Mimn MB MA VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mimp MB MA VDD VDD sg13_lv_pmos W=1.12u L=0.13u

* slave gate, open while CLK is high
Mgsn MB CLK SA VSS sg13_lv_nmos W=0.74u L=0.13u
Mgsp MB CLKB SA VDD sg13_lv_pmos W=1.12u L=0.13u

* slave feedback, on while CLK is low
Mfsnc SA CLKB fsxn VSS sg13_lv_nmos W=0.42u L=0.13u
Mfsnd fsxn SB VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Mfspc SA CLK fsxp VDD sg13_lv_pmos W=0.42u L=0.13u
Mfspd fsxp SB VDD VDD sg13_lv_pmos W=0.42u L=0.13u

* slave inverter
Misn SB SA VSS VSS sg13_lv_nmos W=0.42u L=0.13u
Misp SB SA VDD VDD sg13_lv_pmos W=0.64u L=0.13u

* output inverter
Mon Q SB VSS VSS sg13_lv_nmos W=0.74u L=0.13u
Mop Q SB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
