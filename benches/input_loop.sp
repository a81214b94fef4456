* ---------------------------------------------------------------------------
* input_loop.sp : anode regulation loop margin at three anode currents
* ---------------------------------------------------------------------------

.include sipm.spice

* one operating point
* The probe sits outside, in the SENSE wire, and ianode stands for the SiPM
* current, which never arrives as pulses here.
.subckt input_loop_point SENSE ANODE VDD params: range=0 mult=1 ianode=0
ibias  VDD    ibias  5u
rbias  ibias  0      10meg
cbias  ibias  0      1p
vrange rngd   0      {range*vdd}
rrange rngd   rng    1k
ven    end    0      {vdd}
ren    end    en     1k
xctl   rng    en     0      0      rngi   rngib  eni    enb    rsti   rstib  frz    frzb   VDD 0 control
xbias  ibias  eni    enb    ibias  vbp vbh van vsum   VDD    0      bias_gen
xdut   ANODE  SENSE  slow   fast   van    ibias  vbp    vbh    rngi   rngib  eni    enb    VDD    0 input_mirror

* SiPM at rest and its DC current
vcath  k      0      23.4
xs     k      ANODE  sipm   mult={mult}
ia     0      ANODE  {ianode}

* integrator virtual ground and fast shaper input
vslow  slow   0      0.46
cslow  slow   0      150f
xmload fast   fast   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends input_loop_point

vsup   vdd    0      {vdd}

* idle, 60 uA sensitive, 1 mA bright
xidle  sidle  aidle  vdd    input_loop_point range=0 mult=1  ianode=0
x60u   s60u   a60u   vdd    input_loop_point range=0 mult=1  ianode=60u
x1m    s1m    a1m    vdd    input_loop_point range=1 mult=16 ianode=1m

* Middlebrook probes
vinj1  sidle  aidle  dc 0 ac 1
iinj1  0      aidle  dc 0 ac 0
vinj2  s60u   a60u   dc 0 ac 1
iinj2  0      a60u   dc 0 ac 0
vinj3  s1m    a1m    dc 0 ac 1
iinj3  0      a1m    dc 0 ac 0


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 10g
alter vinj1 ac = 0
alter vinj2 ac = 0
alter vinj3 ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
ac dec 40 10 10g
wrdata loop_idle.txt ac1.v(aidle) ac1.v(sidle) ac2.i(vinj1)
wrdata loop_60u.txt  ac1.v(a60u)  ac1.v(s60u)  ac2.i(vinj2)
wrdata loop_1m.txt   ac1.v(a1m)   ac1.v(s1m)   ac2.i(vinj3)
.endc

.end
