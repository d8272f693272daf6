# Antenna repair for kodal pairs

# The platform's repair cannot touch the kept kodal nets, and a diode on one rail of a pair alone would load it
# more than its complement. This hook finds the nets that break an antenna rule after global routing, adds each
# one's complement on the same kodal instance, and gives every kodal input on those nets a diode of its own, so
# that both rails of a pair carry the same diodes. It stops the flow if a violation is left.
set block [ord::get_db_block]
set diode [[ord::get_db] findMaster $::env(KODAL_DIODE)]
if {$diode eq "NULL"} { utl::error FLW 7101 "no diode cell $::env(KODAL_DIODE)" }
set diode_pin $::env(KODAL_DIODE_PIN)
set report $::env(REPORTS_DIR)/kodal_antennas.log

# Read the violating nets from the checker's report
proc violating_nets {report} {
  set nets {}
  set net ""
  set handle [open $report]
  foreach line [split [read $handle] "\n"] {
    if {[regexp {^\s*Net:\s*(\S+)} $line -> name]} { set net $name }
    if {$net ne "" && [string match "*VIOLATED*" $line] && [lsearch $nets $net] < 0} { lappend nets $net }
  }
  close $handle
  return $nets
}

# Find the complement of a kodal input pin on the same instance
proc partner_net {iterm} {
  set name [[$iterm getMTerm] getName]
  set other [expr {[string match *_N $name] ? [string range $name 0 end-2] : "${name}_N"}]
  set pair [[$iterm getInst] findITerm $other]
  if {$pair eq "NULL"} { return "NULL" }
  return [$pair getNet]
}

check_antennas -report_file $report
set found [violating_nets $report]
puts "kodal: [llength $found] nets break an antenna rule after global routing"

# Close each violating net over the complements of its kodal inputs
set repaired {}
foreach name $found {
  set net [$block findNet $name]
  if {$net eq "NULL"} { utl::error FLW 7102 "the antenna report names $name, which the block does not hold" }
  if {[lsearch $repaired $name] < 0} { lappend repaired $name }
  foreach iterm [$net getITerms] {
    if {![string match kodal_* [[[$iterm getInst] getMaster] getName]] || [$iterm isOutputSignal]} { continue }
    set pair [partner_net $iterm]
    if {$pair eq "NULL" || $pair eq ""} {
      utl::error FLW 7103 "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] breaks an antenna rule and has no complement"
    }
    if {[lsearch $repaired [$pair getName]] < 0} { lappend repaired [$pair getName] }
  }
}

# Give every kodal input on those nets a diode beside its instance
global_route -start_incremental
set added 0
foreach name $repaired {
  set net [$block findNet $name]
  set kept [$net isDoNotTouch]
  $net setDoNotTouch 0
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if {![string match kodal_* [[$inst getMaster] getName]] || [$iterm isOutputSignal]} { continue }
    set cell [odb::dbInst_create $block $diode "ANTENNA_kodal_[$inst getName]_[[$iterm getMTerm] getName]"]
    set box [$inst getBBox]
    $cell setLocation [$box xMin] [$box yMin]
    $cell setPlacementStatus PLACED
    [$cell findITerm $diode_pin] connect $net
    incr added
  }
  $net setDoNotTouch $kept
}
detailed_placement
global_route -end_incremental
puts "kodal: $added diodes on [llength $repaired] nets"

# Stop where a violation is left
check_antennas -report_file $report
set left [violating_nets $report]
if {[llength $left] > 0} { utl::error FLW 7104 "antenna rules still broken on [join $left {, }] after the kodal repair" }
