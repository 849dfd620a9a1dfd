# Every knurl instance stays as instantiated: the resizer would otherwise swap a cell for a
# footprint-free sibling (knurl_maj3_1 <-> _2), remove a buffer-like one, or drop the fill cell
# (no outputs) as dead logic; then the block would no longer hold every cell of the library.
# dont_touch also stops global_connect, so the supply pins are connected first (the same rules
# as the platform's pdn.tcl, which runs later and skips these instances).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set kept 0
foreach inst [get_cells *] {
  if { [string match "knurl_*" [get_property [get_lib_cells -of_objects $inst] name]] } {
    set_dont_touch $inst
    incr kept
  }
}
puts "knurl: dont_touch on $kept knurl instances"
