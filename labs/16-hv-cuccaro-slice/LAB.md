# Cuccaro do-undo slice in thick oxide (3.3 V): MAJ, UMA and one adder slice

(draft)
