spec = "iref_mismatch"
