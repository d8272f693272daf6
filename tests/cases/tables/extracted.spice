* Extracted stand-in for the pair table
.subckt kodal_nand2_1 A A_N CLK VGND VPWR
X0 TA A TM VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15
X1 TB A_N TD VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 TA VGND 2.0e-15
C1 TB VGND 1.5e-15
C2 TM TD 1.0e-16
.ends
