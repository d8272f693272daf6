# Put the kodal rows back after the power grid

set block [ord::get_db_block]
set tech [ord::get_db_tech]
foreach entry $::kodal_rows {
  lassign $entry name site origin orient direction count spacing
  set found NULL
  foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite $site]] ne "NULL"} { break }
  }
  if {$found eq "NULL"} { utl::error FLW 7002 "no site $site" }
  lassign $origin x y
  odb::dbRow_create $block $name $found $x $y $orient $direction $count $spacing
}
puts "kodal: [llength $::kodal_rows] double rows restored"
