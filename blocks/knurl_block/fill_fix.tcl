# After filler placement: remove every one-site sg13g2_fill_1 that has no tie-carrying neighbour.
# Its substrate-tie pSD strip (0.62 x 0.36 um) is below pSD.k's 0.25 um2 unless it merges with
# a neighbour's strip; kit cells and our tap cell carry one, our tapless cells do not. The gap
# it leaves is clean: the neighbours' NWell (0.24 past each edge) still meets. ORFS writes the
# database before this hook runs, so it is written again.
set block [ord::get_db_block]
set tap $::env(KNURL_TAP_CELL)
# instances by row bottom y, each with its x span and whether it carries a substrate tie strip
set row_h [lindex [lsort -integer [lmap r [$block getRows] {[$r getSite] getHeight}]] 0]
set by_row [dict create]
foreach inst [$block getInsts] {
  if { ![$inst isPlaced] } { continue }
  set m [[$inst getMaster] getName]
  set box [$inst getBBox]
  set ties [expr {[string match "sg13g2_*" $m] || $m == $tap}]
  # a double-height cell stands in two rows: index it under each
  for { set y [$box yMin] } { $y < [$box yMax] } { incr y $row_h } {
    dict lappend by_row $y [list [$box xMin] [$box xMax] $ties $inst $m]
  }
}
set removed 0
dict for {y insts} $by_row {
  foreach e $insts {
    lassign $e x0 x1 ties inst m
    if { $m != "sg13g2_fill_1" } { continue }
    set tied 0
    foreach n $insts {
      lassign $n nx0 nx1 nties
      if { $nties && ($nx1 == $x0 || $nx0 == $x1) } { set tied 1 }
    }
    if { !$tied } {
      odb::dbInst_destroy $inst
      incr removed
    }
  }
}
puts "knurl: removed $removed sg13g2_fill_1 without a tie-carrying neighbour"
orfs_write_db $::env(RESULTS_DIR)/5_3_fillcell.odb
