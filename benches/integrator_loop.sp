* ---------------------------------------------------------------------------
* integrator_loop.sp : integrator loop gain in both ranges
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

ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange rngsrc  0       dc 0
rrange rngsrc  range   1k
vrst   rstsrc  0       dc 0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       dc 0
rhit   hitsrc  hit     1k
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Integrator, probe in the SENSE wire
* ---------------------------------------------------------------------------

xdut   sum sense qout qsense vsum vcl vbn vbp vbh rng rngb rsti rstib rstc rstm rstmb frz frzb vdd 0 charge_integrator
vinj   sense   sum     dc 0 ac 1
iinj   0       sum     dc 0 ac 0

* stand-in for the input mirror's slow copy
isink  sum     0       dc 125n
csink  sum     0       120f

* QOUT load: bench capacitor and the peak_hold input
cload  qout    0       0.5p
cpeak  qout    0       20f

* The top points raise QOUT by 1 V with this shift in the QSENSE wire, and the
* holder settles QOUT there. The sink takes the extra 1 V / 23 MOhm of the
* shunt, so the holder keeps its own bias. A frozen holder cannot be used,
* because its hold node has no DC path and the operating point is lost.
vshift qout    qsense  dc 0

* The operating point's search starts with the reset's clamp phases off and
* QOUT and SUM near rest, by dynamic gmin stepping, and the sensitive top
* point comes first, from no earlier solution: once the clamps were in the
* integrator, source stepping failed at ss_cold, and the top point's search
* after another point's failed at ff_cold (design notes 51). rshunt stays at
* the 1e12 Ohm these points were found with: under the front end's 1e13 the
* tt and ff_cold points settled where the loop gain never crosses 1 (design
* notes 54).
.option gminsteps=1 rshunt=1e12
.nodeset v(rstc)=0 v(rstm)=0 v(qout)=0.45 v(sum)=0.45


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sensitive range, top of the swing
alter vshift dc = 1
alter isink dc = 168.5n
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_sensitive_top.txt ac1.v(sum) ac1.v(sense) ac2.i(vinj)
reset

* sensitive range, baseline
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_sensitive_base.txt ac3.v(sum) ac3.v(sense) ac4.i(vinj)
reset

* bright range, baseline
alter vrange dc = $&supply
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_bright_base.txt ac5.v(sum) ac5.v(sense) ac6.i(vinj)
reset

* bright range, top of the swing
alter vrange dc = $&supply
alter vshift dc = 1
alter isink dc = 168.5n
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_bright_top.txt ac7.v(sum) ac7.v(sense) ac8.i(vinj)
reset
.endc

.end
