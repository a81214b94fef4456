* ---------------------------------------------------------------------------
* budget_blocks.spice : integrator and input mirror alone, as block benches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Integrator alone, biased as in integrator_loop.sp
* ---------------------------------------------------------------------------

.subckt budget_integrator SUM QOUT VDD params: range=0
ibias  VDD     vbn     dc 5u
rbias  VDD     vbn     10meg
cbias  VDD     vbn     1p
xbias  vbn eni enb vbn vbp vbh van vsum vcl VDD 0 bias_gen
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange rngsrc  0       {range*vdd}
rrange rngsrc  rng_in  1k
vrst   rstsrc  0       0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       0
rhit   hitsrc  hit     1k
xctl   rng_in en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh VDD 0 control
xdut   SUM SUM QOUT QOUT vsum vcl vbn vbp vbh rng rngb rsti rstib rstc rstm rstmb frz frzb VDD 0 charge_integrator
isink  SUM     0       125n
csink  SUM     0       120f
cload  QOUT    0       0.5p
cpeak  QOUT    0       20f
.ends budget_integrator

* ---------------------------------------------------------------------------
* Input mirror alone, biased as in input_loop.sp
* ---------------------------------------------------------------------------

* SLOW is held at the bias generator's own VSUM, where the integrator holds
* SUM, and the anode carries the SiPM bench model of its range, not firing.
.subckt budget_mirror ANODE VDD params: range=0 mult=1
ibias  VDD    ibias  5u
rbias  ibias  0      10meg
cbias  ibias  0      1p
vrange rngd   0      {range*vdd}
rrange rngd   rng    1k
ven    end    0      {vdd}
ren    end    en     1k
xctl   rng    en     0      0      rngi   rngib  eni    enb    rsti   rstib  rstc  rstm rstmb  frz    frzb   vbh VDD 0 control
xbias  ibias  eni    enb    vbn    vbp    vbh    van    vsum   vcl   VDD    0      bias_gen
xdut   ANODE  ANODE  slow   fast   van    vbn    vbp    vbh    rngi   rngib  eni    enb    VDD    0 input_mirror
eslow  held   0      vsum   0      1
vprobe held   slow   0
cslow  slow   0      150f
xmload fast   fast   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcath  k      0      23.4
xs     k      ANODE  sipm   mult={mult}
.ends budget_mirror
