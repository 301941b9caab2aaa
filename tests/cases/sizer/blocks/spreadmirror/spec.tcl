# mirror spread test entries
entry sink_current figure current_ua max 5.0 margin 0.5
entry sink_sigma figure sigma_na max 500 margin 0.5
