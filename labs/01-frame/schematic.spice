* Lab 01: the tap and fill cells hold no devices. The tap ties the substrate to VSS and the
* NWell to VDD; the LVS in context proves those ties (a missing tie leaves the neighbours'
* device bodies on a floating net, which the compare reports).
.subckt knurl_tap VDD VSS
.ends knurl_tap

.subckt knurl_fill VDD VSS
.ends knurl_fill
