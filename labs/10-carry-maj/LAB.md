# Carry-majority
