"""knurl: graded layout labs for adiabatic reversible cells on IHP SG13G2."""
