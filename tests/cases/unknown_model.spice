* kodal_nand2_1 with one device of a model that the kit does not hold
.subckt kodal_nand2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
XP1 TA CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XN1 TS CLKD TX VNB sky130_fd_pr__nfet_01v8_lvt w=0.740 l=0.150
.ends kodal_nand2_1
