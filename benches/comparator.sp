* ---------------------------------------------------------------------------
* comparator.sp : hit comparator delay against overdrive
* ---------------------------------------------------------------------------
* delay_ns is read on the first step, from the operating point. The later
* steps, each from rest, give the datasheet's delay against overdrive.

.param vth=0.05 overdrive=0.02

* supplies and bias
vsup  vdd   0   {vdd}
ibias vdd   ibias 5u
rbias ibias 0   10meg
cbias ibias 0   1p
ven   en    0   {vdd}
vlow  low   0   0
xbias ibias eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen
xctl  low en low low rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* threshold from a filtered DAC
vthr  vthd  0   {vth}
rthr  vthd  vth 10k
cthr  vth   0   1p

* F from rest to VTH + 20 mV, through the shaper's output impedance; back
* to rest at 200 ns, and each later step 60 ns after F came back
vf    fd    0   pwl(0 0 100n 0 101n {vth+overdrive}
+                   200n {vth+overdrive} 201n 0 260n 0 261n {vth+0.005}
+                   300n {vth+0.005}     301n 0 360n 0 361n {vth+0.01}
+                   400n {vth+0.01}      401n 0 460n 0 461n {vth+0.05}
+                   500n {vth+0.05}      501n 0 560n 0 561n {vth+0.1})
rf    fd    f   12k

xdut  f vth hit vbp vdd 0 hit_comparator
chit  hit   0   20f

.tran 20p 600n
.meas tran t_cross when v(f)={vth} rise=1
.meas tran t_hit   when v(hit)={vdd/2} rise=1
.meas tran delay_ns param='(t_hit - t_cross)*1e9'

* the later steps, each timed from 5 ns before its edge
.meas tran t_cross_5mv   when v(f)={vth}     td=255n rise=1
.meas tran t_hit_5mv     when v(hit)={vdd/2} td=255n rise=1
.meas tran delay_5mv_ns  param='(t_hit_5mv - t_cross_5mv)*1e9'
.meas tran t_cross_10mv  when v(f)={vth}     td=355n rise=1
.meas tran t_hit_10mv    when v(hit)={vdd/2} td=355n rise=1
.meas tran delay_10mv_ns param='(t_hit_10mv - t_cross_10mv)*1e9'
.meas tran t_cross_50mv  when v(f)={vth}     td=455n rise=1
.meas tran t_hit_50mv    when v(hit)={vdd/2} td=455n rise=1
.meas tran delay_50mv_ns param='(t_hit_50mv - t_cross_50mv)*1e9'
.meas tran t_cross_100mv  when v(f)={vth}     td=555n rise=1
.meas tran t_hit_100mv    when v(hit)={vdd/2} td=555n rise=1
.meas tran delay_100mv_ns param='(t_hit_100mv - t_cross_100mv)*1e9'

.control
set num_threads=1
.endc

.end
