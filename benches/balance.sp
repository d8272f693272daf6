* kodal balance bench: kodal_nand2_1

* Supplies and clock, 5 ns period
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)

* Return-to-zero inputs, vectors AB = 11, 01, 10, 00 twice
* Each pair rises 0.1 ns after CLK rises and is released 0.25 ns after CLK falls, as late as a driving gate precharges.
VA a 0 PWL(0 0 1.15n 0 1.2n {vdd} 3.75n {vdd} 3.8n 0 11.15n 0 11.2n {vdd} 13.75n {vdd} 13.8n 0 21.15n 0 21.2n {vdd} 23.75n {vdd} 23.8n 0 31.15n 0 31.2n {vdd} 33.75n {vdd} 33.8n 0)
VAN a_n 0 PWL(0 0 6.15n 0 6.2n {vdd} 8.75n {vdd} 8.8n 0 16.15n 0 16.2n {vdd} 18.75n {vdd} 18.8n 0 26.15n 0 26.2n {vdd} 28.75n {vdd} 28.8n 0 36.15n 0 36.2n {vdd} 38.75n {vdd} 38.8n 0)
VB b 0 PWL(0 0 1.15n 0 1.2n {vdd} 3.75n {vdd} 3.8n 0 6.15n 0 6.2n {vdd} 8.75n {vdd} 8.8n 0 21.15n 0 21.2n {vdd} 23.75n {vdd} 23.8n 0 26.15n 0 26.2n {vdd} 28.75n {vdd} 28.8n 0)
VBN b_n 0 PWL(0 0 11.15n 0 11.2n {vdd} 13.75n {vdd} 13.8n 0 16.15n 0 16.2n {vdd} 18.75n {vdd} 18.8n 0 31.15n 0 31.2n {vdd} 33.75n {vdd} 33.8n 0 36.15n 0 36.2n {vdd} 38.75n {vdd} 38.8n 0)

* Cell under test with 3 fF on each output rail
xdut a a_n b b_n clk vgnd vgnd vpwr vpwr y y_n kodal_nand2_1
CY y 0 3f
CYN y_n 0 3f

* Output stage as drawn, for its transfer curve
* Keep these sizes equal to NY and PY of kodal.netlist; a unit test compares them.
XSTAGE_N stage_out stage_in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XSTAGE_P stage_out stage_in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
VSTAGE stage_in 0 0

.tran 10p 41n
.control

* Highest input at which the output stage still gives 0.9 VDD
dc VSTAGE 0 2 1m
let stage_high = 0.9 * v(vpwr)[0]
meas dc stage_switch when v(stage_out)=$&stage_high fall=1
set stage_switch = "$&stage_switch"

* Discharged rail levels at the end of each evaluation, second pass
run
meas tran rail0 find v(xdut.tb) at=23.4n
meas tran rail1 find v(xdut.ta) at=28.4n
meas tran rail2 find v(xdut.ta) at=33.4n
meas tran rail3 find v(xdut.ta) at=38.4n
let highest_rail = rail0
if rail1 > highest_rail
  let highest_rail = rail1
end
if rail2 > highest_rail
  let highest_rail = rail2
end
if rail3 > highest_rail
  let highest_rail = rail3
end

let nand2_1_swing_margin_mv = 1000 * ($stage_switch - highest_rail)
print highest_rail
print nand2_1_swing_margin_mv
.endc
.end
