# One site of padding on each side of any cell of ours with a signal pin on its left or right
# edge (lab 06's slice chains its carry by abutment): placed against a neighbour, such a pin
# would touch the neighbour's pin or wire of another net. Padding is a setting of the placer,
# not of the database, so every step that legalises placement sources this file.
set padded {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set name [$master getName]
    if { ![string match "knurl_*" $name] } { continue }
    set w [$master getWidth]
    set edge 0
    foreach mterm [$master getMTerms] {
      if { [$mterm getSigType] in {POWER GROUND} } { continue }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if { [$box xMin] <= 0 || [$box xMax] >= $w } { set edge 1 }
        }
      }
    }
    if { $edge } {
      set_placement_padding -masters $name -left 1 -right 1
      lappend padded $name
    }
  }
}
if { [llength $padded] } { puts "knurl: one site of padding beside $padded (signal pins on the cell edge)" }
