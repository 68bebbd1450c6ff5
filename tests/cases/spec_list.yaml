# ----------------------------------------------------------------------
# spec_list.yaml  specification written as a list
# ----------------------------------------------------------------------

- name: stage1
- sample_rate_hz: 5.0e+6
