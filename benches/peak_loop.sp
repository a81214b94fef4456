* ---------------------------------------------------------------------------
* peak_loop.sp : peak detector loop gain while it tracks
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control
* ---------------------------------------------------------------------------

vsup   vdd     0       {vdd}

ibias  vdd     ibias   dc 5u
rbias  ibias   0       10meg
cbias  ibias   0       1p
xbias  ibias eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen

ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange range   0       0
vhit   hit     0       0
vrst   rstsrc  0       0
rrst   rstsrc  rst     1k
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* ---------------------------------------------------------------------------
* Tracking point: QOUT at VB + 0.5 V
* ---------------------------------------------------------------------------

ebase  base    0       vsum 0 1
vstep  qsrc    base    dc 0.5
rq     qsrc    qout    500
cq     qout    0       0.5p

* The sink draws what a 0.5 V rise in 20 ns takes from the hold capacitor and
* its load (1.7 pF), so the charger conducts and the OTA stays out of its
* current limit.
isink  peak    0       dc 43u
cpeak  peak    0       0.2p

* ---------------------------------------------------------------------------
* Device under test, probe in the SENSE wire
* ---------------------------------------------------------------------------

xdut   qout sense peak vbn vbp rsti rstib vdd 0 peak_hold
vinj   sense   peak    dc 0 ac 1
iinj   0       peak    dc 0 ac 0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 10g
wrdata loop_peak.txt ac1.v(peak) ac1.v(sense) ac2.i(vinj)
op
let lag_mv = 1000*(v(qout) - v(peak))
print lag_mv
.endc

.end
