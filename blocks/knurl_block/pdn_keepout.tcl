# Keep cells out from under the power stripes. The kit's PDN joins each TopMetal1 stripe to the
# Metal1 rails with a via stack at every crossing, and the stack's Metal2 landing (as wide as
# the stripe) is drawn without regard to the cells below. Kit cells have no Metal2, but ours
# carry Metal2 pins and lines across the rails: under a stripe they would be shorted to the
# rail (the router sees the stack as a PDN shape and reports nothing; LVS does). So every
# column under a TopMetal1 stripe inside the core becomes a placement blockage, widened by
# Metal2 spacing and snapped out to the site grid.
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set site_w [[lindex [$block getRows] 0] getSpacing]
set margin [expr {round(0.30 * $dbu)}]
set columns {}
foreach net [$block getNets] {
  if { ![$net isSpecial] } { continue }
  foreach swire [$net getSWires] {
    foreach w [$swire getWires] {
      if { [$w isVia] || [[$w getTechLayer] getName] != "TopMetal1" } { continue }
      # a stripe, not the ring: it runs across the core rows and lies within the core's x span
      if { [$w xMin] < [$core xMin] || [$w xMax] > [$core xMax] } { continue }
      if { [$w getDY] < [$core dy] } { continue }
      lappend columns [list [$w xMin] [$w xMax]]
    }
  }
}
set made 0
foreach col [lsort -unique $columns] {
  lassign $col x0 x1
  set x0 [expr {[$core xMin] + (($x0 - $margin - [$core xMin]) / $site_w) * $site_w}]
  set x1 [expr {[$core xMin] + int(ceil(double($x1 + $margin - [$core xMin]) / $site_w)) * $site_w}]
  odb::dbBlockage_create $block $x0 [$core yMin] $x1 [$core yMax]
  incr made
}
puts "knurl: $made placement blockages under TopMetal1 stripes"
