* ---------------------------------------------------------------------------
* input_mirror_loop.sp : anode loop margin of the drawn input mirror alone
* ---------------------------------------------------------------------------

* The input mirror is the only cell here. bias_gen and control are replaced by
* bench sources: each bias line is the diode that bias_gen uses, fed by an
* ideal current and filtered through the same 200 kOhm, and each control line
* is a source through 1 kOhm at the level that control gives while enabled.

* ---------------------------------------------------------------------------
* One operating point
* ---------------------------------------------------------------------------

* The probe sits outside, in the SENSE wire, and ianode stands for the SiPM
* current. The anode carries the SiPM grid's 4 pF, and at the bright point
* also the junctions of the chain's 16-fold microcells: 4 x 16 x 110 fF behind
* four 200k/16 quench resistors, lumped here into one 7.04 pF behind 3.125 kOhm.
* Elsewhere the junction branch keeps a negligible 1 fF.
.subckt input_mirror_point SENSE ANODE VDD params: range=0 ianode=0 cjunction=1f

* VBN, the NMOS reference at 5 uA
ibn    VDD    vbnd   dc 5u
xmbn   vbnd   vbnd   0      0      sky130_fd_pr__nfet_01v8     w=5  l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
rbn    vbnd   vbn    200k
cbn    vbn    0      2p

* VBP, the PMOS reference at 5 uA
ibp    vbpd   0      dc 5u
xmbp   vbpd   vbpd   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=5  l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
rbp    vbpd   vbp    200k
cbp    VDD    vbp    2p

* VBH, the servo tail's and Iq's, on a diode of its own as in bias_gen
ibh    vbhd   0      dc 5u
xmbh   vbhd   vbhd   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=5  l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
rbh    vbhd   vbh    200k
cbh    VDD    vbh    2p

* VAN, the lvt diode at 1.25 uA
ivan   VDD    van    dc 1.25u
xmvan  van    van    0      0      sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
cvan   van    0      0.8p

* control lines, enabled
vrng   rngsrc  0     {range*vdd}
rrng   rngsrc  rng   1k
vrngb  rngbsrc 0     {(1-range)*vdd}
rrngb  rngbsrc rngb  1k
veni   enisrc  0     {vdd}
reni   enisrc  eni   1k
venb   enbsrc  0     0
renb   enbsrc  enb   1k

xdut   ANODE  SENSE  slow   fast   van    vbn    vbp    vbh    rng    rngb   eni    enb    VDD    0 input_mirror
ia     0      ANODE  {ianode}

* anode load
cgrid  ANODE  0      4p
rquench ANODE junction 3.125k
cjunction junction 0 {cjunction}

* integrator virtual ground and fast shaper input
vslow  slow   0      0.46
cslow  slow   0      150f
xmload fast   fast   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends input_mirror_point

* ---------------------------------------------------------------------------
* Idle and 60 uA sensitive, 1 mA bright
* ---------------------------------------------------------------------------

vsup   vdd    0      {vdd}

x1     s1     a1     vdd    input_mirror_point range=0 ianode=0
x2     s2     a2     vdd    input_mirror_point range=0 ianode=60u
x3     s3     a3     vdd    input_mirror_point range=1 ianode=1m cjunction=7.04p

* Middlebrook probes
vinj1  s1     a1     dc 0 ac 1
iinj1  0      a1     dc 0 ac 0
vinj2  s2     a2     dc 0 ac 1
iinj2  0      a2     dc 0 ac 0
vinj3  s3     a3     dc 0 ac 1
iinj3  0      a3     dc 0 ac 0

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
wrdata loop_idle.txt ac1.v(a1) ac1.v(s1) ac2.i(vinj1)
wrdata loop_60u.txt  ac1.v(a2) ac1.v(s2) ac2.i(vinj2)
wrdata loop_1m.txt   ac1.v(a3) ac1.v(s3) ac2.i(vinj3)
.endc

.end
