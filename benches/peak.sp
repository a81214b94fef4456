* ---------------------------------------------------------------------------
* peak.sp : held-peak accuracy for 0.2 to 1.0 V pulses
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
rrst   rstsrc  rst     1k
vrst   rstsrc  0       pwl(0 {vdd} 150n {vdd} 151n 0
+                          400n 0 401n {vdd} 461n {vdd} 462n 0
+                          800n 0 801n {vdd} 861n {vdd} 862n 0
+                          1200n 0 1201n {vdd} 1261n {vdd} 1262n 0
+                          1600n 0 1601n {vdd} 1661n {vdd} 1662n 0)
xctl   range en rst hit rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* ---------------------------------------------------------------------------
* QOUT stimulus, CR-RC pulses on VSUM
* ---------------------------------------------------------------------------

.param tp = 20n
.func crrc(x) {x > 0 ? x/tp*exp(1 - x/tp) : 0}

ebase  base    0       vsum 0 1
bstim  qsrc    base    v = 0.2*crrc(time - 200n) + 0.4*crrc(time - 600n)
+                        + 0.6*crrc(time - 1000n) + 0.8*crrc(time - 1400n)
+                        + 1.0*crrc(time - 1800n)
rq     qsrc    qout    500
cq     qout    0       0.5p

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut   qout peak peak vbn vbp rsti rstib vdd 0 peak_hold
cpeak  peak    0       0.2p

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 50p 2.2u 0 0.2n

* maximum at the QOUT pin, held value 150 ns after the peak
meas tran qmax1 max v(qout) from=200n to=350n
meas tran qmax2 max v(qout) from=600n to=750n
meas tran qmax3 max v(qout) from=1000n to=1150n
meas tran qmax4 max v(qout) from=1400n to=1550n
meas tran qmax5 max v(qout) from=1800n to=1950n
meas tran held1 find v(peak) at=370n
meas tran held2 find v(peak) at=770n
meas tran held3 find v(peak) at=1170n
meas tran held4 find v(peak) at=1570n
meas tran held5 find v(peak) at=1970n

let error = vector(5)
let error[0] = held1 - qmax1
let error[1] = held2 - qmax2
let error[2] = held3 - qmax3
let error[3] = held4 - qmax4
let error[4] = held5 - qmax5
let error_mv = 1000*vecmax(abs(error))
print error_mv
.endc

.end
