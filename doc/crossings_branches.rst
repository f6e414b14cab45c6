.. Written by scripts/crossings_table.py --branches from `make crossings`.

No run of ref_branches under mismatch at the crossings has been recorded yet; ``make
crossings`` writes this table.
