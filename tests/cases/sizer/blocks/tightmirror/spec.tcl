# tight mirror test entries
entry sink_current figure current_ua max 3.0 margin 0.5
