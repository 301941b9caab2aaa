# floor without a share

block garbled
ports vdd vss
supply vdd
ground vss

floor
