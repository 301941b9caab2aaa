# floor share just above one

block garbled
ports vdd vss
supply vdd
ground vss

floor 1.001
