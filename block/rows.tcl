# Prints the rows and every instance's master, height, lower-left corner and orientation from a
# placed database, for python3 -m ixfold.rows. An MX instance's origin is its top edge, so the
# corner comes from its bounding box.
read_db $::env(IXFOLD_ODB)
set block [ord::get_db_block]
puts "dbu [$block getDefUnits]"
foreach row [$block getRows] {
  set origin [$row getOrigin]
  puts "row [$row getName] [[$row getSite] getName] [[$row getSite] getHeight] [lindex $origin 1] [$row getOrient]"
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set box [$inst getBBox]
  puts "inst [$inst getName] [$master getName] [$master getHeight] [$box xMin] [$box yMin] [$inst getOrient]"
}
