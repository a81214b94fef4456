* ---------------------------------------------------------------------------
* droop.sp : held-peak droop over 1 us and charger gate in hold
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control
* ---------------------------------------------------------------------------

vsup   vdd     0       {vdd}

ibias  vdd     ibias   dc 5u
rbias  ibias   0       10meg
cbias  ibias   0       1p
xbias  ibias eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen

* RST is low at the operating point, so the hold check below sees no reset.
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange range   0       0
vhit   hit     0       0
rrst   rstsrc  rst     1k
vrst   rstsrc  0       pwl(0 0 10n 0 11n {vdd} 150n {vdd} 151n 0)
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* ---------------------------------------------------------------------------
* Droop: one full-scale CR-RC pulse on VSUM
* ---------------------------------------------------------------------------

.param tp = 20n
.func crrc(x) {x > 0 ? x/tp*exp(1 - x/tp) : 0}

ebase  base    0       vsum 0 1
bstim  qsrc    base    v = 1.0*crrc(time - 200n)
rq     qsrc    qout    500
cq     qout    0       0.5p

xdut   qout peak peak vbn vbp rsti rstib vdd 0 peak_hold
cpeak  peak    0       0.2p

* ---------------------------------------------------------------------------
* Hold check: PEAK forced to VB + 1.0 V, QOUT at VB
* ---------------------------------------------------------------------------

ehbase hbase   0       vsum 0 1
rhq    hbase   hqout   500
chq    hqout   0       0.5p
vhpk   hpeak   hbase   dc 1.0

xhold  hqout hpeak hpeak vbn vbp rsti rstib vdd 0 peak_hold

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
op
let charger_vsg_mv = 1000*(v(vdd) - v(xhold.charge))
print charger_vsg_mv

tran 50p 1.4u 0 0.5n
meas tran held_start find v(peak) at=320n
meas tran held_end find v(peak) at=1320n
let droop_mv = 1000*abs(held_end - held_start)
print droop_mv
.endc

.end
