# Take the kodal rows out before the power grid

# pdngen takes each followpin's net from its row's orientation, and would lay VPWR on the middle of a double row
# where kodal cells have VGND. The single-height rows alone give the right rails.
set block [ord::get_db_block]
set ::kodal_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne $::env(PLACE_SITE)} {
    lappend ::kodal_rows [list [$row getName] [[$row getSite] getName] [$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
puts "kodal: [llength $::kodal_rows] double rows set aside for the power grid"
