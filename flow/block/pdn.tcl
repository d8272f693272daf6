# Power grid for kodal rows

# Connect every cell's supply and well pins
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Lay met1 rails on every single row, and met4 straps centred on the tap columns only, VSS and VDD in turn. A
# strap's via stack to the rails carries met2 and met3 pads 1.6 um wide, which would meet the met2 that crosses
# a kodal cell's middle rail; on a tap column it lands on the tap and the fill cells that tapcell.tcl sets
# beside it. pdngen takes the offset to the first strap's centre and the spacing between the two nets' straps
# from edge to edge.
set site 0.46
set tap_pitch [expr {$::env(KODAL_TAP_PITCH) * $site}]
set first [expr {($::env(KODAL_TAP_INSET) + 0.5) * $site}]
set width 1.6
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $width -spacing [expr {$tap_pitch - $width}] -pitch [expr {2 * $tap_pitch}] -offset $first
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
