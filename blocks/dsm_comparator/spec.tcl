# dsm_comparator design entries

# The preamplifiers amplify from their reset through the clk-low half
# period. The prediction read 2 to 3 times the simulated decision time of
# the first sized netlists.
entry comparator_rise figure decide_pos_ns max 40 margin 8 when {cload 10e-15 tsettle 49e-9}
entry comparator_fall figure decide_neg_ns max 40 margin 8 when {cload 10e-15 tsettle 49e-9}
