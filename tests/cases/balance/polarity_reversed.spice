* stand-in whose o3p falls as out rises
.param stand_offset=5m stand_gain=-100 stand_sense=1 stand_tau=10n
.param stand_i1m=2u stand_i1p=2u stand_i2m=1u stand_i2p=1u stand_i3=1u
.include standin.spice
