"""Guards that the checks themselves hold: the damage suite (every planted damage must be caught by
its gate), the no-copy XOR (no reference cell is a kit cell) and the abutment array (every library
cell beside every other and the kit's, DRC clean). Each runs over every lab, so a new one is guarded."""
