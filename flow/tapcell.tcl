# ixf_tap_dh at both ends of every double-height row, after the platform's row cut.
cut_rows

set block [ord::get_db_block]
set master [[ord::get_db] findMaster ixf_tap_dh]
if {$master eq "NULL"} {
  error "ixf_tap_dh is not among the LEF masters"
}
set count 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "IxfDoubleSite"} {
    continue
  }
  set box [$row getBBox]
  foreach x [list [$box xMin] [expr {[$box xMax] - [$master getWidth]}]] {
    set inst [odb::dbInst_create $block $master "ixf_tap_[incr count]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
  }
}
if {$count == 0} {
  error "no IxfDoubleSite row to place ixf_tap_dh in"
}
puts "placed $count ixf_tap_dh"
