# The flow's tap script, then the clock mux and the latch fixed under the two TopMetal1 stripes of the
# stock grid, so that its via stacks land on their rails.
source $::env(IXFOLD_ROOT)/flow/tapcell.tcl

set block [ord::get_db_block]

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
