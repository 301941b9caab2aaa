* dsm_conveyor stand-in with a two-pole regulation loop

.subckt dsm_conveyor vdd vss ibias iin sense out vcm

* bias input and conveyed current
Rbias ibias vss 1meg
Rconveyed out vcm 1meg

* first pole, inverting, with the DC gain stand_gain
* stand_sign = -1 turns the feedback positive.
G1 first vcm sense vcm {stand_sign*stand_gain*1u}
R1 first vcm 1meg
C1 first vcm {1/(6.283185307*1meg*stand_p1)}

* second pole at unity gain
G2 vcm second first vcm 1u
R2 second vcm 1meg
C2 second vcm {1/(6.283185307*1meg*stand_p2)}

* follower onto iin through stand_rout, with stand_cnode on iin
* stand_shift offsets the follower, which a loop of low gain leaves on iin.
Efollow drive shifted second vss 1
Vshift shifted vss {stand_shift}
Rout drive iin {stand_rout}
Cnode iin vss {stand_cnode}
.ends dsm_conveyor
