* ---------------------------------------------------------------------------
* holder_loop.sp : baseline holder loop gain through the shunt
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control
* ---------------------------------------------------------------------------

vsup   vdd     0       {vdd}

* bias_gen leaves its VBN port open inside, so the reference diode line is
* wired to VBN here.
ibias  vdd     vbn     dc 5u
rbias  vdd     vbn     10meg
cbias  vdd     vbn     1p
xbias  vbn eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen

* sensitive range, holder running
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange rngsrc  0       dc 0
rrange rngsrc  range   1k
vrst   rstsrc  0       dc 0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       dc 0
rhit   hitsrc  hit     1k
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* ---------------------------------------------------------------------------
* Integrator, probe in the QSENSE wire
* ---------------------------------------------------------------------------

xdut   sum sum qout qsense vsum vcl vbn vbp vbh rng rngb rsti rstib rstc rstm rstmb frz frzb vdd 0 charge_integrator
vinj   qsense  qout    dc 0 ac 1
iinj   0       qout    dc 0 ac 0

* input mirror at rest, so that SUM sees the slow copy less its return as
* the chain does
xin    anode   anode   sum     fast    van     vbn     vbp     vbh     rng     rngb    eni     enb     vdd     0 input_mirror
canode anode   0       4p
xfload fast    fast    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* QOUT load: bench capacitor and the peak_hold input
cload  qout    0       0.5p
cpeak  qout    0       20f


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rest offset that the holder leaves between QOUT and SUM
op
let offset_mv = 1e3*(v(qout) - v(sum))
print offset_mv

ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_holder.txt ac1.v(qout) ac1.v(qsense) ac2.i(vinj)
.endc

.end
