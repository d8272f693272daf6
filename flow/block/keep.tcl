# Protect kodal nets

# Mark every net of a kodal pin but CLK, so that repair never buffers a rail of a pair. SET_B's net is marked
# too, which keeps timing-driven placement from removing the kit buffer that drives it. The buffer itself is
# left free: a run with it marked left its supply pins unconnected after global_connect.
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

puts "kodal: $kept nets to kodal pins kept as drawn"
