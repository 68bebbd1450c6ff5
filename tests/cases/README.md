# tests/cases

The tests' own inputs go here. The corner headers are built by tests/conftest.py from
PDK_ROOT, so that no machine path is committed.

| file | use |
|---|---|
| cap_array_parasitic.spice | cap_array with wiring capacitors placed by hand, whose parasitic sums its header gives |
