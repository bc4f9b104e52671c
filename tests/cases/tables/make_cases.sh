#!/bin/sh
# Writes the table cases of tests/test_tables.py: slices of fresh tt tables at 27 C and the
# broken copies of the NMOS slice. Run from the top of the repository.
set -eu
tables=build/tables/cases
cases=tests/cases/tables

namset tables --devices sg13_hv_nmos,sg13_hv_pmos --corners tt --temperatures 27 --out "$tables"
namset slice "$tables/sg13_hv_nmos-tt-27C.npz" --to "$cases/nmos-tt-27C-slice.npz" \
    --l 0.5:0.7 --vgs 0.8:0.9 --vds 0.225:0.325 --vsb 0.2:0.8
namset slice "$tables/sg13_hv_pmos-tt-27C.npz" --to "$cases/pmos-tt-27C-slice.npz" \
    --l 0.5:0.7 --vgs 0.9:1.0 --vds 0.225:0.325 --vsb 0.2:0.8
python3 "$cases/make_broken.py" "$cases"
