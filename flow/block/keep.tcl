# Protect kodal nets and the SET_B buffer

# Mark every net that joins two kodal data pins, so that repair never buffers a rail of a pair
set block [ord::get_db_block]
set kept 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [$net getName] eq "clk"} { continue }
  foreach iterm [$net getITerms] {
    if {[string match kodal_* [[[$iterm getInst] getMaster] getName]]} {
      $net setDoNotTouch 1
      incr kept
      break
    }
  }
}

# Keep the kit buffer on SET_B, which timing-driven placement would otherwise remove
foreach inst [$block getInsts] {
  if {![string match kodal_* [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
  }
}
puts "kodal: $kept nets to kodal pins kept as drawn"
