# wiring test entries
entry sink_current figure current_ua max 10.0 margin 0.5
