# one device in two ahead statements

block garbled
ports vdd vss ibias inp inn d1 d2 d3 d4 t
supply vdd
ground vss
reference ibias 1e-6

device MP1 pfet d d1 g inp s t b vdd role input current 1 vds 1.2 vsb 1.2
device MP2 pfet d d2 g inn s t b vdd role input current 1 vds 1.2 vsb 1.2
device MP3 pfet d d3 g inp s t b vdd role input current 1 vds 1.2 vsb 1.2
device MP4 pfet d d4 g inn s t b vdd role input current 1 vds 1.2 vsb 1.2
device MK1 nfet d d1 g ibias s vss b vss role sink current 1 vds 0.8 vsb 0

ahead MP1 MP2 {0.01}
ahead MP3 MP1 {0.01}
