# Tap cells for our tapless cells (docs/frame.md, tap policy): KNURL_TAP_CELL in every row of
# its site, so that no two taps are more than KNURL_TAP_GAP um apart (inner edge to inner edge)
# and no point of a row is further than half that from a tap. Kit cells carry their own ties.
# Sourced by tapcell.tcl (the flow's TAPCELL_TCL, before the PDN). A tap never sits in a placement
# blockage (a macro's halo, say); one that would is moved left, out of it, which only shortens
# the gap before it.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(KNURL_TAP_CELL)]
if { $master == "NULL" } {
  utl::error FLW 701 "knurl: no tap master $::env(KNURL_TAP_CELL) in the LEFs"
}
set dbu [$block getDbUnitsPerMicron]
set tap_w [$master getWidth]
set max_gap [expr {round($::env(KNURL_TAP_GAP) * $dbu)}]
set blocked {}
foreach b [$block getBlockages] {
  set bb [$b getBBox]
  lappend blocked [list [$bb xMin] [$bb xMax] [$bb yMin] [$bb yMax]]
}

# x (snapped to the site grid from x0) moved left until [x, x + tap_w) is free in this row
proc knurl_free_x { x x0 y h site_w tap_w blocked } {
  set x [expr {$x0 + (($x - $x0) / $site_w) * $site_w}]
  foreach b $blocked {
    lassign $b bx0 bx1 by0 by1
    if { $by1 <= $y || $by0 >= $y + $h } { continue }
    if { $x < $bx1 && $x + $tap_w > $bx0 } {
      set x [expr {$x0 + (($bx0 - $tap_w - $x0) / $site_w) * $site_w}]
    }
  }
  return $x
}

set placed 0
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] != [[$master getSite] getName] } { continue }
  set box [$row getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y [$box yMin]
  set h [$box dy]
  set site_w [$site getWidth]
  set xs {}
  # the first tap within half a gap of the row start, the next ones a full gap after the last
  set want [expr {$x0 + $max_gap / 2}]
  while { 1 } {
    set x [knurl_free_x $want $x0 $y $h $site_w $tap_w $blocked]
    if { $x < $x0 || ([llength $xs] > 0 && $x <= [lindex $xs end]) } {
      utl::error FLW 702 "knurl: no room for a tap near x = [expr {$want / double($dbu)}] um in row [$row getName]"
    }
    lappend xs $x
    if { $x1 - ($x + $tap_w) <= $max_gap / 2 } { break }
    set want [expr {min($x + $tap_w + $max_gap, $x1 - $tap_w)}]
  }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "knurl_tap_${placed}"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr placed
  }
}
# the supply connections (dont_touch.tcl made them before the floorplan) for the new instances
global_connect
puts "knurl: placed $placed $::env(KNURL_TAP_CELL) cells (gap <= $::env(KNURL_TAP_GAP) um)"
