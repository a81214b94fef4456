* ---------------------------------------------------------------------------
* input_loop.sp : anode loop margin at three currents and two loads
* ---------------------------------------------------------------------------

.include sipm.spice

* one operating point
* The probe sits outside, in the SENSE wire, and ianode stands for the SiPM
* current, which never arrives as pulses here. The anode carries either the
* SiPM bench model of its range (grid and cell junctions, as in the chain) or
* a plain 4 pF.
.subckt input_loop_core SENSE ANODE VDD params: range=0 ianode=0
ibias  VDD    ibias  5u
rbias  ibias  0      10meg
cbias  ibias  0      1p
vrange rngd   0      {range*vdd}
rrange rngd   rng    1k
ven    end    0      {vdd}
ren    end    en     1k
xctl   rng    en     0      0      rngi   rngib  eni    enb    rsti   rstib  rstc  rstm rstmb  frz    frzb   vbh VDD 0 control
xbias  ibias  eni    enb    vbn    vbp    vbh    van    vsum   vcl   VDD    0      bias_gen
xdut   ANODE  SENSE  slow   fast   van    vbn    vbp    vbh    rngi   rngib  eni    enb    VDD    0 input_mirror
ia     0      ANODE  {ianode}

* integrator virtual ground and fast shaper input
vslow  slow   0      0.46
cslow  slow   0      150f
xmload fast   fast   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends input_loop_core

.subckt input_loop_sipm SENSE ANODE VDD params: range=0 mult=1 ianode=0
xcore  SENSE  ANODE  VDD    input_loop_core range={range} ianode={ianode}
vcath  k      0      23.4
xs     k      ANODE  sipm   mult={mult}
.ends input_loop_sipm

.subckt input_loop_plain SENSE ANODE VDD params: range=0 ianode=0
xcore  SENSE  ANODE  VDD    input_loop_core range={range} ianode={ianode}
canode ANODE  0      4p
.ends input_loop_plain

vsup   vdd    0      {vdd}

* idle in both ranges, 60 uA sensitive, 1 mA bright
x1     s1     a1     vdd    input_loop_sipm  range=0 mult=1  ianode=0
x2     s2     a2     vdd    input_loop_sipm  range=1 mult=16 ianode=0
x3     s3     a3     vdd    input_loop_sipm  range=0 mult=1  ianode=60u
x4     s4     a4     vdd    input_loop_sipm  range=1 mult=16 ianode=1m
x5     s5     a5     vdd    input_loop_plain range=0 ianode=0
x6     s6     a6     vdd    input_loop_plain range=0 ianode=60u
x7     s7     a7     vdd    input_loop_plain range=1 ianode=1m

* Middlebrook probes
vinj1  s1     a1     dc 0 ac 1
iinj1  0      a1     dc 0 ac 0
vinj2  s2     a2     dc 0 ac 1
iinj2  0      a2     dc 0 ac 0
vinj3  s3     a3     dc 0 ac 1
iinj3  0      a3     dc 0 ac 0
vinj4  s4     a4     dc 0 ac 1
iinj4  0      a4     dc 0 ac 0
vinj5  s5     a5     dc 0 ac 1
iinj5  0      a5     dc 0 ac 0
vinj6  s6     a6     dc 0 ac 1
iinj6  0      a6     dc 0 ac 0
vinj7  s7     a7     dc 0 ac 1
iinj7  0      a7     dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 10g
alter vinj1 ac = 0
alter vinj2 ac = 0
alter vinj3 ac = 0
alter vinj4 ac = 0
alter vinj5 ac = 0
alter vinj6 ac = 0
alter vinj7 ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
alter iinj4 ac = 1
alter iinj5 ac = 1
alter iinj6 ac = 1
alter iinj7 ac = 1
ac dec 40 10 10g
wrdata loop_idle_sensitive.txt ac1.v(a1) ac1.v(s1) ac2.i(vinj1)
wrdata loop_idle_bright.txt    ac1.v(a2) ac1.v(s2) ac2.i(vinj2)
wrdata loop_60u.txt            ac1.v(a3) ac1.v(s3) ac2.i(vinj3)
wrdata loop_1m.txt             ac1.v(a4) ac1.v(s4) ac2.i(vinj4)
wrdata loop_idle_4p.txt        ac1.v(a5) ac1.v(s5) ac2.i(vinj5)
wrdata loop_60u_4p.txt         ac1.v(a6) ac1.v(s6) ac2.i(vinj6)
wrdata loop_1m_4p.txt          ac1.v(a7) ac1.v(s7) ac2.i(vinj7)
.endc

.end
