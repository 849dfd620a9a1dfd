# Dual-line Feynman gate, thick oxide (3.3 V)

(draft)
