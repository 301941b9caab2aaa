# floor share of zero

block garbled
ports vdd vss
supply vdd
ground vss

floor 0
