# ----------------------------------------------------------------------
# spec_duplicate_key.yaml  target gain given twice
# ----------------------------------------------------------------------

name:                   stage1
sample_rate_hz:         5.0e+6
supply_v:               3.3
full_scale_vppd:        2.0
noise_budget_vrms:      120.0e-6
settling_accuracy_pct:  0.05
settling_time_s:        80.0e-9
target_gain:            1.94
temperature_min_c:      -40
temperature_max_c:      85
supply_min_v:           3.0
supply_max_v:           3.6
target_gain:            1.95
