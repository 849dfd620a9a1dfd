# Mirror full adder
