* stand-in schematic for the cell table
.subckt kodal_nand2_1 A A_N CLK VGND VPWR Y Y_N
XP1 TA CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150

XN1 TS A TA VGND sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XN2 TS A_N TB VGND sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XN3 TX CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
.ends kodal_nand2_1
