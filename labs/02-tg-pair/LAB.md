# Dual-line transmission-gate pair
