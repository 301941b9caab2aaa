# dsm_conveyor design entries

# The conveyor has no locked row of its own. Its rows in signoff/channel.toml
# are held by the rules at the end of topology.tcl.
