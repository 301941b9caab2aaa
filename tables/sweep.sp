* dilslope-sizer gm/ID table sweep

* The run folder's setup.spice holds the model section, the temperature, the
* polarity pol (1 for the NMOS, -1 for the PMOS) and one subckt finger_lL_wW for
* every finger geometry, which calls the kit device with its sizes as literal
* numbers. ngspice must also be started with -D device=nfet_g5v0d10v5 or
* pfet_g5v0d10v5, which names the saved vectors. The run folder's .spiceinit
* selects the kit's hsa behaviour, as sign-off does, because without it the
* BSIM4 cards give no substrate current.
.include setup.spice

* bias magnitudes
vgs gs 0 dc 0 ac 1
vds ds 0 dc 1.2
vsb sb 0 dc 0

* twin drain magnitude, one step past the main drain
.param substep = 0.005
vstep dst ds dc {substep}

* device polarity
eg g 0 gs 0 {pol}
ed dd 0 ds 0 {pol}
et dt 0 dst 0 {pol}
eb b 0 sb 0 {-pol}

* The 1 ohm transresistance turns each device's drain noise current into an
* output noise contribution of the same value in V/sqrt(Hz).
vsense dd d dc 0
hsense sense 0 vsense 1

* single fingers
xl0p5w1 d g 0 b finger_l0p5_w1
xl0p5w2 d g 0 b finger_l0p5_w2
xl0p5w4 d g 0 b finger_l0p5_w4
xl0p5w10 d g 0 b finger_l0p5_w10
xl0p75w1 d g 0 b finger_l0p75_w1
xl0p75w2 d g 0 b finger_l0p75_w2
xl0p75w4 d g 0 b finger_l0p75_w4
xl0p75w10 d g 0 b finger_l0p75_w10
xl1w1 d g 0 b finger_l1_w1
xl1w2 d g 0 b finger_l1_w2
xl1w4 d g 0 b finger_l1_w4
xl1w10 d g 0 b finger_l1_w10
xl1p5w1 d g 0 b finger_l1p5_w1
xl1p5w2 d g 0 b finger_l1p5_w2
xl1p5w4 d g 0 b finger_l1p5_w4
xl1p5w10 d g 0 b finger_l1p5_w10
xl2w1 d g 0 b finger_l2_w1
xl2w2 d g 0 b finger_l2_w2
xl2w4 d g 0 b finger_l2_w4
xl2w10 d g 0 b finger_l2_w10
xl4w1 d g 0 b finger_l4_w1
xl4w2 d g 0 b finger_l4_w2
xl4w4 d g 0 b finger_l4_w4
xl4w10 d g 0 b finger_l4_w10
xl8w1 d g 0 b finger_l8_w1
xl8w2 d g 0 b finger_l8_w2
xl8w4 d g 0 b finger_l8_w4
xl8w10 d g 0 b finger_l8_w10
xl20w1 d g 0 b finger_l20_w1
xl20w2 d g 0 b finger_l20_w2
xl20w4 d g 0 b finger_l20_w4
xl20w10 d g 0 b finger_l20_w10

* The twin of every single finger shares its gate, source and bulk, but has its
* own drain one step further out in |VDS|. The difference of the two substrate
* currents gives d|isub|/d|VDS| without moving the main fingers' bias.
xt0p5w1 dt g 0 b finger_l0p5_w1
xt0p5w2 dt g 0 b finger_l0p5_w2
xt0p5w4 dt g 0 b finger_l0p5_w4
xt0p5w10 dt g 0 b finger_l0p5_w10
xt0p75w1 dt g 0 b finger_l0p75_w1
xt0p75w2 dt g 0 b finger_l0p75_w2
xt0p75w4 dt g 0 b finger_l0p75_w4
xt0p75w10 dt g 0 b finger_l0p75_w10
xt1w1 dt g 0 b finger_l1_w1
xt1w2 dt g 0 b finger_l1_w2
xt1w4 dt g 0 b finger_l1_w4
xt1w10 dt g 0 b finger_l1_w10
xt1p5w1 dt g 0 b finger_l1p5_w1
xt1p5w2 dt g 0 b finger_l1p5_w2
xt1p5w4 dt g 0 b finger_l1p5_w4
xt1p5w10 dt g 0 b finger_l1p5_w10
xt2w1 dt g 0 b finger_l2_w1
xt2w2 dt g 0 b finger_l2_w2
xt2w4 dt g 0 b finger_l2_w4
xt2w10 dt g 0 b finger_l2_w10
xt4w1 dt g 0 b finger_l4_w1
xt4w2 dt g 0 b finger_l4_w2
xt4w4 dt g 0 b finger_l4_w4
xt4w10 dt g 0 b finger_l4_w10
xt8w1 dt g 0 b finger_l8_w1
xt8w2 dt g 0 b finger_l8_w2
xt8w4 dt g 0 b finger_l8_w4
xt8w10 dt g 0 b finger_l8_w10
xt20w1 dt g 0 b finger_l20_w1
xt20w2 dt g 0 b finger_l20_w2
xt20w4 dt g 0 b finger_l20_w4
xt20w10 dt g 0 b finger_l20_w10

* Stacks of 20 um units, unit 1 at the source. One unit is the single finger of
* L 20 um, so the stacks start at two units.
xk2w1u1 k2w1n1 g 0 b finger_l20_w1
xk2w1u2 d g k2w1n1 b finger_l20_w1
xk2w2u1 k2w2n1 g 0 b finger_l20_w2
xk2w2u2 d g k2w2n1 b finger_l20_w2
xk4w1u1 k4w1n1 g 0 b finger_l20_w1
xk4w1u2 k4w1n2 g k4w1n1 b finger_l20_w1
xk4w1u3 k4w1n3 g k4w1n2 b finger_l20_w1
xk4w1u4 d g k4w1n3 b finger_l20_w1
xk4w2u1 k4w2n1 g 0 b finger_l20_w2
xk4w2u2 k4w2n2 g k4w2n1 b finger_l20_w2
xk4w2u3 k4w2n3 g k4w2n2 b finger_l20_w2
xk4w2u4 d g k4w2n3 b finger_l20_w2
xk8w1u1 k8w1n1 g 0 b finger_l20_w1
xk8w1u2 k8w1n2 g k8w1n1 b finger_l20_w1
xk8w1u3 k8w1n3 g k8w1n2 b finger_l20_w1
xk8w1u4 k8w1n4 g k8w1n3 b finger_l20_w1
xk8w1u5 k8w1n5 g k8w1n4 b finger_l20_w1
xk8w1u6 k8w1n6 g k8w1n5 b finger_l20_w1
xk8w1u7 k8w1n7 g k8w1n6 b finger_l20_w1
xk8w1u8 d g k8w1n7 b finger_l20_w1
xk8w2u1 k8w2n1 g 0 b finger_l20_w2
xk8w2u2 k8w2n2 g k8w2n1 b finger_l20_w2
xk8w2u3 k8w2n3 g k8w2n2 b finger_l20_w2
xk8w2u4 k8w2n4 g k8w2n3 b finger_l20_w2
xk8w2u5 k8w2n5 g k8w2n4 b finger_l20_w2
xk8w2u6 k8w2n6 g k8w2n5 b finger_l20_w2
xk8w2u7 k8w2n7 g k8w2n6 b finger_l20_w2
xk8w2u8 d g k8w2n7 b finger_l20_w2

.control
set num_threads=1
set filetype=binary
set appendwrite

* grid, or the small test grid when ngspice runs with -D tiny
if $?tiny
  set vsbgrid = ( 0 0.8 )
  set vdsgrid = ( 0.2 1.2 3.0 )
  let vgsstep = 0.3
  set noisegrid = ( 1.2 2.4 )
else
  set vsbgrid = ( 0 0.4 0.8 1.2 1.65 2.2 2.8 )
  set vdsgrid = ( 0.01 0.05 0.1 0.2 0.4 0.8 1.2 1.65 2.4 3.0 )
  let vgsstep = 0.025
  set noisegrid = ( 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 )
end

* operating-point vectors of every finger and unit
set fingers = ( xl0p5w1 xl0p5w2 xl0p5w4 xl0p5w10 xl0p75w1 xl0p75w2 xl0p75w4 xl0p75w10 xl1w1 xl1w2 xl1w4 xl1w10 xl1p5w1 xl1p5w2 xl1p5w4 xl1p5w10 xl2w1 xl2w2 xl2w4 xl2w10 xl4w1 xl4w2 xl4w4 xl4w10 xl8w1 xl8w2 xl8w4 xl8w10 xl20w1 xl20w2 xl20w4 xl20w10 )
set twins = ( xt0p5w1 xt0p5w2 xt0p5w4 xt0p5w10 xt0p75w1 xt0p75w2 xt0p75w4 xt0p75w10 xt1w1 xt1w2 xt1w4 xt1w10 xt1p5w1 xt1p5w2 xt1p5w4 xt1p5w10 xt2w1 xt2w2 xt2w4 xt2w10 xt4w1 xt4w2 xt4w4 xt4w10 xt8w1 xt8w2 xt8w4 xt8w10 xt20w1 xt20w2 xt20w4 xt20w10 )
set units = ( xk2w1u1 xk2w1u2 xk2w2u1 xk2w2u2 xk4w1u1 xk4w1u2 xk4w1u3 xk4w1u4 xk4w2u1 xk4w2u2 xk4w2u3 xk4w2u4 xk8w1u1 xk8w1u2 xk8w1u3 xk8w1u4 xk8w1u5 xk8w1u6 xk8w1u7 xk8w1u8 xk8w2u1 xk8w2u2 xk8w2u3 xk8w2u4 xk8w2u5 xk8w2u6 xk8w2u7 xk8w2u8 )
foreach inst $fingers $units
  foreach quantity gm gds gmbs id vth vdsat cgg cgd cdd cgdo cgso capbd
    save @m.{$inst}.xf.msky130_fd_pr__{$device}[{$quantity}]
  end
end
foreach inst $fingers $twins
  save @m.{$inst}.xf.msky130_fd_pr__{$device}[isub]
end
save v(ds) v(dst) v(sb)

* one VGS sweep for every VSB and VDS
foreach vsbval $vsbgrid
  alter vsb dc = $vsbval
  foreach vdsval $vdsgrid
    alter vds dc = $vdsval
    dc vgs 0 3.3 $&vgsstep
    write sweep.raw
    destroy all
  end
end

* Drain noise at VDS 1.2 V and VSB 0, one run per VGS from 0.1 V. At VGS 0 the
* kit's flicker noise of an off stack unit comes out as NaN, so that row is left
* out. The save list would also drop the noise contributions, so it is cleared.
delete all
alter vsb dc = 0
alter vds dc = 1.2
foreach vgsval $noisegrid
  alter vgs dc = $vgsval
  noise v(sense) vgs lin 1 1k 1k 1
  let vgs_bias = $vgsval
  write noise.raw
  destroy all
end

echo sweep finished
quit
.endc

.end
