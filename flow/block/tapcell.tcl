# Tap columns for kodal rows

# Place a tap in every single-height row at the same x, every KODAL_TAP_PITCH sites. kodal cells carry no well
# ties, and the platform's staggered taps leave no gap wide enough for a kodal flip-flop.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { utl::error FLW 7001 "no tap cell $::env(TAP_CELL_NAME)" }
set width [$master getWidth]
set placed 0
set index 0
foreach row [$block getRows] {
  set site [$row getSite]
  if {[$site getName] ne $::env(PLACE_SITE)} { continue }
  set box [$row getBBox]
  set pitch [expr {$::env(KODAL_TAP_PITCH) * [$site getWidth]}]
  set left [$box xMin]
  set right [expr {[$box xMax] - $width}]
  set columns {}
  for {set x $left} {$x <= $right} {incr x $pitch} { lappend columns $x }
  if {[lindex $columns end] < $right} { lappend columns $right }
  foreach x $columns {
    set tap [odb::dbInst_create $block $master "TAP_${index}_[llength $columns]_$x"]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus LOCKED
    incr placed
  }
  incr index
}
puts "kodal: $placed taps in columns every $::env(KODAL_TAP_PITCH) sites"
