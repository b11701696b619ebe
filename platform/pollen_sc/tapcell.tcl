# pollen_sc tap cells: aligned columns every POLLEN_TAP_SPACING (template.TAP_SPACING, 56 sites) from each
# row's start, as TEMPLATE.md asks, and one more at a row's end when the last column is more than half a
# pitch away, so that every diffusion is within LU.2's 15 um of a tap of its well.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } { error "tap cell $::env(TAP_CELL_NAME) not in the library" }
set w [$master getWidth]
set pitch [ord::microns_to_dbu $::env(POLLEN_TAP_SPACING)]
set n 0
proc pollen_tap {block master name x y orient} {
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
foreach row [$block getRows] {
  set bb [$row getBBox]
  set x0 [$bb xMin]
  set x1 [$bb xMax]
  set y [$bb yMin]
  set site [[$row getSite] getWidth]
  set last $x0
  for {set x $x0} {$x + $w <= $x1} {incr x $pitch} {
    pollen_tap $block $master "TAP_$n" $x $y [$row getOrient]
    incr n
    set last $x
  }
  set xe [expr {$x0 + (($x1 - $w - $x0) / $site) * $site}]
  if { $xe - $last > $pitch / 2 } {
    pollen_tap $block $master "TAP_$n" $xe $y [$row getOrient]
    incr n
  }
}
puts "pollen_sc tapcell: $n tap cells in aligned columns every $::env(POLLEN_TAP_SPACING) um"
