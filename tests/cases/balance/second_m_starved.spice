* stand-in whose second stage starves its m side
.param stand_offset=2m stand_gain=100 stand_sense=1 stand_tau=10n
.param stand_i1m=1.6u stand_i1p=1.4u stand_i2m=0.5u stand_i2p=1.5u stand_i3=1u
.include standin.spice
