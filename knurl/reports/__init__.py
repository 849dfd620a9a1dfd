"""The reports under reports/ and the one list of what is not yet reached: area beside document
000's chip, the restoring cells beside the kit's (compare.py), lab 11 with skewed commands and run
backwards, and `knurl unmet` (unmet.py) read from the last test run's record (outcomes.py)."""
