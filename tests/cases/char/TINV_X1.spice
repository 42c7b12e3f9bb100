* TINV_X1 from cells/TINV_X1/TINV_X1.cdl, devices as the kit's ngspice subcircuits and no parasitics
.subckt TINV_X1 A EN Z VDD VSS
Xien enb EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Xiep enb EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
Xtnd Z A txn VSS sg13_lv_nmos w=0.74u l=0.13u
Xtne txn EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Xtpd Z A txp VDD sg13_lv_pmos w=1.12u l=0.13u
Xtpe txp enb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
