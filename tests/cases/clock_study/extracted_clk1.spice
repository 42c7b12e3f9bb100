* DFF_TGMS_X1_CLK1, a two-device stand-in for an extracted netlist
.subckt DFF_TGMS_X1_CLK1 D CLK Q VDD VSS
X0 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 CLKB CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
Cw0 CLK VSS 8.466e-17
.ends DFF_TGMS_X1_CLK1
