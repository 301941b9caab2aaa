# mirror test entries
entry sink_current figure current_ua max 5.0 margin 0.5
