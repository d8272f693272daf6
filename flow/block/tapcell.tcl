# Tap columns for kodal rows

# Place a tap in every single-height row at the same x, every KODAL_TAP_PITCH sites from KODAL_TAP_INSET sites in
# from the row's ends. kodal cells carry no well ties, and the platform's staggered taps leave no gap wide enough
# for a kodal flip-flop. The inset keeps the met4 straps over the outer columns inside the core.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { utl::error FLW 7001 "no tap cell $::env(TAP_CELL_NAME)" }
set width [$master getWidth]
set placed 0
set index 0
set columns_seen {}
foreach row [$block getRows] {
  set site [$row getSite]
  if {[$site getName] ne $::env(PLACE_SITE)} { continue }
  set box [$row getBBox]
  set pitch [expr {$::env(KODAL_TAP_PITCH) * [$site getWidth]}]
  set inset [expr {$::env(KODAL_TAP_INSET) * [$site getWidth]}]
  set left [expr {[$box xMin] + $inset}]
  set right [expr {[$box xMax] - $width - $inset}]
  set columns {}
  for {set x $left} {$x <= $right} {incr x $pitch} { lappend columns $x }
  if {[lindex $columns end] < $right} { lappend columns $right }
  foreach x $columns {
    if {[lsearch $columns_seen $x] < 0} { lappend columns_seen $x }
    set tap [odb::dbInst_create $block $master "TAP_${index}_[llength $columns]_$x"]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus LOCKED
    incr placed
  }
  incr index
}
# Flank each tap with fill cells, where the met4 straps' via stacks land with met2 and met3 pads wider than the
# tap, so that no cell with met2 of its own sits there
set filler [[ord::get_db] findMaster $::env(KODAL_TAP_FILL)]
if {$filler eq "NULL"} { utl::error FLW 7003 "no fill cell $::env(KODAL_TAP_FILL)" }
set fills 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne $::env(PLACE_SITE)} { continue }
  set box [$row getBBox]
  foreach x $columns_seen {
    foreach left [list [expr {$x - [$filler getWidth]}] [expr {$x + $width}]] {
      if {$left < [$box xMin] || $left + [$filler getWidth] > [$box xMax]} { continue }
      set fill [odb::dbInst_create $block $filler "TAPFILL_[incr fills]"]
      $fill setOrient [$row getOrient]
      $fill setLocation $left [$box yMin]
      $fill setPlacementStatus LOCKED
    }
  }
}
puts "kodal: $placed taps in columns every $::env(KODAL_TAP_PITCH) sites, flanked by $fills fill cells"
