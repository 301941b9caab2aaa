# difference spread test entries
entry difference_current figure current_ua max 5.0 margin 0.5
