* kodal_aoi21_1: written by kodal.netlist from its device list
.subckt kodal_aoi21_1 A1 A1_N A2 A2_N B1 B1_N CLK VGND VNB VPB VPWR Y Y_N
XP1 TA CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.550
XP2 TB CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.550
XP3 TA TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XP4 TB TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XN1 TS CLKD TX VNB sky130_fd_pr__nfet_01v8 w=0.740 l=0.150
XC1 TX VPWR TX VNB sky130_fd_pr__nfet_01v8 w=1.240 l=4.030
XN2 TX CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XNCB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPCB CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XNCD CLKD CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPCD CLKD CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150
XPY Y TA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNY Y TA SY VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFY SY CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPYN Y_N TB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.260 l=0.150
XNYN Y_N TB SYN VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XFYN SYN CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMA1 TM1 A1 TM2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMA1N TA A1_N TM1 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMA2 TB A2 TM2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMA2N TA A2_N TM2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMB1 TB B1 TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMB1N TM1 B1_N TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDA1 TD1 A1 TD2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDA1N TB A1_N TD1 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDA2 TA A2 TD2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDA2N TB A2_N TD2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDB1 TA VGND TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XMDB1N TD1 VGND TS VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150
XPM1 TM1 CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XPM2 TM2 CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XPD1 TD1 CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
XPD2 TD2 CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150
.ends kodal_aoi21_1
