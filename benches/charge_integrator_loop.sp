* ---------------------------------------------------------------------------
* charge_integrator_loop.sp : loop gain of the drawn integrator alone
* ---------------------------------------------------------------------------

* The integrator is the only cell here. bias_gen and control are replaced by
* bench sources: each bias line is the diode that bias_gen uses, fed by an
* ideal current and filtered through the same 200 kOhm, and each control line
* is a source through 1 kOhm at the level that control gives while enabled,
* out of reset and not frozen.

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

vsup   vdd     0       {vdd}
.csparam supply = {vdd}

* VBN, the NMOS reference at 5 uA
ibn    vdd     vbnd    dc 5u
xmbn   vbnd    vbnd    0       0       sky130_fd_pr__nfet_01v8     w=5  l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
rbn    vbnd    vbn     200k
cbn    vbn     0       2p

* VBP and VBH, the PMOS reference at 5 uA
ibp    vbpd    0       dc 5u
xmbp   vbpd    vbpd    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=5  l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
rbp    vbpd    vbp     200k
cbp    vdd     vbp     2p
rbh    vbpd    vbh     200k
cbh    vdd     vbh     2p

* VSUM, the lvt diode at 2.5 uA
isum   vdd     vsum    dc 2.5u
xmsum  vsum    vsum    0       0       sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
csum   vsum    0       1.8p

* VCL, thirty-two of those diodes at 80 uA
icl    vdd     vcl     dc 80u
xmcl   vcl     vcl     0       0       sky130_fd_pr__nfet_01v8_lvt w=512 l=1 ad=148.5 as=148.5 pd=1025 ps=1025
ccl    vcl     0       10p

* ---------------------------------------------------------------------------
* Control lines: enabled, out of reset, holder running
* ---------------------------------------------------------------------------

vrng   rngsrc  0       dc 0
rrng   rngsrc  rng     1k
vrngb  rngbsrc 0       dc {vdd}
rrngb  rngbsrc rngb    1k
vrsti  rstisrc 0       dc 0
rrsti  rstisrc rsti    1k
vrstib rstibsrc 0      dc {vdd}
rrstib rstibsrc rstib  1k
vrstc  rstcsrc 0       dc 0
rrstc  rstcsrc rstc    1k
vrstm  rstmsrc 0       dc 0
rrstm  rstmsrc rstm    1k
vrstmb rstmbsrc 0      dc {vdd}
rrstmb rstmbsrc rstmb  1k
vfrz   frzsrc  0       dc 0
rfrz   frzsrc  frz     1k
vfrzb  frzbsrc 0       dc {vdd}
rfrzb  frzbsrc frzb    1k

* ---------------------------------------------------------------------------
* Integrator, probe in the SENSE wire
* ---------------------------------------------------------------------------

xdut   sum sense qout qsense vsum vcl vbn vbp vbh rng rngb rsti rstib rstc rstm rstmb frz frzb vdd 0 charge_integrator
vinj   sense   sum     dc 0 ac 1
iinj   0       sum     dc 0 ac 0

* stand-in for the input mirror's slow copy
isink  sum     0       dc 125n
csink  sum     0       120f

* QOUT load: bench capacitor and the peak_hold input, as in integrator_loop.sp
cload  qout    0       0.5p
cpeak  qout    0       20f

* The top points raise QOUT by 1 V with this shift in the QSENSE wire, and the
* holder settles QOUT there; the sink takes the extra 1 V / 23 MOhm.
vshift qout    qsense  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sensitive range, baseline
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_sensitive_base.txt ac1.v(sum) ac1.v(sense) ac2.i(vinj)

* bright range, baseline
alter vrng dc = $&supply
alter vrngb dc = 0
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_bright_base.txt ac3.v(sum) ac3.v(sense) ac4.i(vinj)

* bright range, top of the swing
alter vshift dc = 1
alter isink dc = 168.5n
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_bright_top.txt ac5.v(sum) ac5.v(sense) ac6.i(vinj)

* sensitive range, top of the swing
alter vrng dc = 0
alter vrngb dc = $&supply
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 1m 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1m 10g
wrdata loop_sensitive_top.txt ac7.v(sum) ac7.v(sense) ac8.i(vinj)
.endc

.end
