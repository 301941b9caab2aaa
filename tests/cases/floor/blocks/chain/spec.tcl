# chain test entries
entry chain_supply figure idd_ua max 40 margin 1
