# floor share that is no number

block garbled
ports vdd vss
supply vdd
ground vss

floor quarter
