# Cuccaro 4-bit adder (draft)
