* ---------------------------------------------------------------------------
* holder_loop.sp : baseline holder loop gain through the shunt, both ranges
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Two front ends at rest, one in each range
* ---------------------------------------------------------------------------

* Each range has a whole copy, so that one operating point serves both.

vsup   vdd     0       {vdd}
xsens  0       vdd     holder_bench
xbrt   vdd     vdd     holder_bench

.subckt holder_bench rngsrc vdd

* bias_gen leaves its VBN port open inside, so the reference diode line is
* wired to VBN here.
ibias  vdd     vbn     dc 5u
rbias  vdd     vbn     10meg
cbias  vdd     vbn     1p
xbias  vbn eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen

* holder running, RANGE from the instance's pin
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
rrange rngsrc  range   1k
vrst   rstsrc  0       dc 0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       dc 0
rhit   hitsrc  hit     1k
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* integrator, probe in the QSENSE wire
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

.ends holder_bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rest offset that the holder leaves between QOUT and SUM, sensitive range
op
let offset_mv = 1e3*(v(xsens.qout) - v(xsens.sum))
print offset_mv

* both loops at once: the two copies share only the supply source. ngspice
* starts an analysis's operating point from the state that the one before
* left, and from there source stepping found points with the shunt's inner
* nodes at hundreds of megavolts in some mismatch samples; reset clears that
* state (and the alters, so they follow it).
reset
ac dec 40 1m 10g
reset
alter v.xsens.vinj ac = 0
alter v.xbrt.vinj ac = 0
alter i.xsens.iinj ac = 1
alter i.xbrt.iinj ac = 1
ac dec 40 1m 10g
wrdata loop_holder_sensitive.txt ac1.v(xsens.qout) ac1.v(xsens.qsense) ac2.i(v.xsens.vinj)
wrdata loop_holder_bright.txt ac1.v(xbrt.qout) ac1.v(xbrt.qsense) ac2.i(v.xbrt.vinj)
.endc

.end
