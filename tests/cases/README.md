# tests/cases

The tests' own inputs go here. The corner headers are built by tests/conftest.py from
PDK_ROOT, so that no machine path is committed.

| file | use |
|---|---|
| cap_array_parasitic.spice | cap_array with wiring capacitors placed by hand, whose parasitic sums its header gives |
| sg13_hv_tt_subset.csv | grid points of the tt tables of sg13_hv_nmos and sg13_hv_pmos, written by `python -m arcsize.sizing.gmid subset`. Its first line names the kit key and the row count. |
