# stackpair design entries
entry iref_balance figure balance_pct max 1.0 margin 0.25
entry iref_mismatch figure untrimmed_pct max 1.0 margin 0
