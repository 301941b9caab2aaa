# negative floor share

block garbled
ports vdd vss
supply vdd
ground vss

floor -0.25
