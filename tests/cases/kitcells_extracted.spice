* sg13g2_nand2b_1 in the form Magic extracts it, written for the kit cell tests
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
X0 net2 A_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 net2 A_N VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 Y net2 net7 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 net7 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Y net2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u
C0 Y VSS 1e-15
.ends
