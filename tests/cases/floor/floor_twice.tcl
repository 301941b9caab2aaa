# floor given twice

block garbled
ports vdd vss
supply vdd
ground vss

floor 0.25
floor 0.3
