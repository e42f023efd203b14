# The platform's row cut, ixf_tap_dh at both ends of every double-height row, and the clock mux and
# the latch fixed under the two TopMetal1 stripes of the stock grid, so that its via stacks land
# on their rails.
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

# The grid's stripes run 13.6 um and 51.4 um in from the core's left edge, 2.2 um wide.
set core [$block getCoreArea]
set dbu [$block getDefUnits]
set site [expr {round(0.48 * $dbu)}]
set kit_row [expr {round(3.78 * $dbu)}]
foreach {name stripe row} {clock_mux 13.6 2 lockup 51.4 4} {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "no instance $name to place under a stripe"
  }
  set width [[$inst getMaster] getWidth]
  set centre [expr {[$core xMin] + round($stripe * $dbu)}]
  set x [expr {[$core xMin] + (($centre - $width / 2 - [$core xMin]) / $site) * $site}]
  set y [expr {[$core yMin] + $row * $kit_row}]
  set orient ""
  foreach double [$block getRows] {
    if {[[$double getSite] getName] eq "IxfDoubleSite" && [[$double getBBox] yMin] == $y} {
      set orient [$double getOrient]
    }
  }
  if {$orient eq ""} {
    error "no IxfDoubleSite row at $y for $name"
  }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
