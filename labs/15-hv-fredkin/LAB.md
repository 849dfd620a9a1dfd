# Dual-line Fredkin gate, thick oxide (3.3 V)

(draft)
