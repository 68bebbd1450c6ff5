# tests/cases

The tests' own inputs go here. The corner headers are built by tests/conftest.py from
PDK_ROOT, so that no machine path is committed. No other input is needed yet.
