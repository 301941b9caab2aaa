# floor share of one

block garbled
ports vdd vss
supply vdd
ground vss

floor 1
