* kodal_nor2_1: written by kodal.netlist from its device list
.subckt kodal_nor2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
XP1 TA CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.550
XP2 TB CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.550
XP3 TA TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP4 TB TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XN1 TS CLKD TX VNB sky130_fd_pr__nfet_01v8 w=0.740 l=0.150
XC1 TX VPWR TX VNB sky130_fd_pr__nfet_01v8 w=1.240 l=2.470
XN2 TX CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XNCB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPCB CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XNCD CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPCD CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XPY Y TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNY Y TB SY VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFY SY CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPYN Y_N TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNYN Y_N TA SYN VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFYN SYN CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMA TB A_N TM VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMAN TA A TM VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMB TM B_N TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMBN TA B TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDA TA A_N TD VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDAN TB A TD VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDB TD VGND TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDBN TB VGND TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPM TM CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XPD TD CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
.ends kodal_nor2_1
