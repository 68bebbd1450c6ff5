# ----------------------------------------------------------------------
# spec_garbled.yaml  specification that is not YAML
# ----------------------------------------------------------------------

name:                   stage1
sample_rate_hz:         [5.0e+6
supply_v:               3.3
