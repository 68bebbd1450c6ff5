# ----------------------------------------------------------------------
# spec_empty.yaml  specification with no keys
# ----------------------------------------------------------------------
