* Lab 13: the hv tap and fill cells hold no devices. The tap ties the substrate to VSS and the
* NWell to VDD; the LVS in context proves those ties (lab 14's hv Feynman between two taps
* must come out with its bodies on VDD / VSS).
.subckt knurl_hv_tap VDD VSS
.ends knurl_hv_tap

.subckt knurl_hv_fill VDD VSS
.ends knurl_hv_fill
