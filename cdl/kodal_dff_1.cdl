* kodal_dff_1: written by kodal.netlist from its device list
.subckt kodal_dff_1 D D_N CLK VGND VNB VPB VPWR Q Q_N
XNCB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XPCB CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XNCD CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPCD CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XP1A RA CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP2A RB CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP3A RA RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP4A RB RA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XMD RA D RS VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XMDN RB D_N RS VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150
XN1A RS CLKB RX VNB sky130_fd_pr__nfet_01v8 w=1.200 l=0.150
XC1A RX VPWR RX VNB sky130_fd_pr__nfet_01v8 w=1.240 l=2.600
XN2A RX CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XNQC QC RA VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.550
XPQC QC RA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNQD QD RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.550
XPQD QD RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XP1 HA CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.300
XP5 TA CLKD HA VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.300
XP2 HB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.300
XP6 TB CLKD HB VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.300
XP3 TA TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP4 TB TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XMQC TA QC TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMQD TB QD TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XN1 TS CLK TX VNB sky130_fd_pr__nfet_01v8 w=0.740 l=0.150
XC1 TX VPWR TX VNB sky130_fd_pr__nfet_01v8 w=1.240 l=1.900
XN2 TX CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPY Q TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNY Q TA SY VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFY SY CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPYN Q_N TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNYN Q_N TB SYN VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFYN SYN CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
.ends kodal_dff_1
