# Block database report for the flow tests

# Read the database, the Liberty views and the constraints that the flow wrote beside it
read_db $::env(KODAL_ODB)
foreach lib $::env(KODAL_LIBS) { read_liberty $lib }
read_sdc $::env(KODAL_SDC)
set_propagated_clock [all_clocks]
set block [ord::get_db_block]
set out [open $::env(KODAL_REPORT) w]

# List rows, instances and their pin nets
foreach row [$block getRows] {
  set box [$row getBBox]
  puts $out "row [$row getName] [[$row getSite] getName] [$box yMin] [$box yMax] [$row getOrient]"
}
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts $out "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$inst getOrient]"
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL"} { puts $out "pin [$inst getName] [[$iterm getMTerm] getName] [$net getName]" }
  }
}
foreach bterm [$block getBTerms] {
  puts $out "port [$bterm getName] [[$bterm getNet] getName]"
}

# List the met1 rails of each supply net
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} { continue }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "met1"} { continue }
      puts $out "rail [$net getName] [$net getSigType] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
}
puts $out "end"
close $out

# Write every endpoint's worst setup path as JSON
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format json > $::env(KODAL_TIMING)
