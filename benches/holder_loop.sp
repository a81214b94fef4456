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
xbias  vbn eni enb vbn vbp vbh van vsum vdd 0 bias_gen

* sensitive range, holder running
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange rngsrc  0       dc 0
rrange rngsrc  range   1k
vrst   rstsrc  0       dc 0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       dc 0
rhit   hitsrc  hit     1k
xctl   range en rst hit rng rngb eni enb rsti rstib frz frzb vdd 0 control

* ---------------------------------------------------------------------------
* Integrator, probe in the QSENSE wire
* ---------------------------------------------------------------------------

xdut   sum sum qout qsense vsum vbn vbp vbh rng rngb rsti rstib frz frzb vdd 0 charge_integrator
vinj   qsense  qout    dc 0 ac 1
iinj   0       qout    dc 0 ac 0

* stand-in for the input mirror's slow copy
isink  sum     0       dc 125n
csink  sum     0       120f

* QOUT load: bench capacitor and the peak_hold input
cload  qout    0       0.5p
cpeak  qout    0       20f


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_holder.txt ac1.v(qout) ac1.v(qsense) ac2.i(vinj)
.endc

.end
