* ---------------------------------------------------------------------------
* comparator.sp : hit comparator delay against overdrive
* ---------------------------------------------------------------------------
* Two comparators share the bias, one with VTH at the bottom of its use and
* one at the top of its range. delay_ns is the worse of their delays at
* 20 mV overdrive, read on the first step from the operating point. The
* later steps, each from rest, give the delay against overdrive.

.param vth_low=0.05 vth_high=0.5 overdrive=0.02

* supplies and bias
vsup  vdd   0   {vdd}
ibias vdd   ibias 5u
rbias ibias 0   10meg
cbias ibias 0   1p
ven   en    0   {vdd}
vlow  low   0   0
xbias ibias eni enb vbn vbp vbh van vsum vcl vdd 0 bias_gen
xctl  low en low low rng rngb eni enb rsti rstib rstc rstm rstmb frz frzb vbh vdd 0 control

* thresholds from filtered DACs
vthl  vthld 0   {vth_low}
rthl  vthld vthl 10k
cthl  vthl  0   1p
vthh  vthhd 0   {vth_high}
rthh  vthhd vthh 10k
cthh  vthh  0   1p

* F from rest to VTH + 20 mV, through the shaper's output impedance near
* 10 MHz (RL with the CR, about 68 kOhm); back to rest at 200 ns, and each
* later step 60 ns after F came back
vfl   fld   0   pwl(0 0 100n 0 101n {vth_low+overdrive}
+                   200n {vth_low+overdrive} 201n 0 260n 0 261n {vth_low+0.005}
+                   300n {vth_low+0.005}     301n 0 360n 0 361n {vth_low+0.01}
+                   400n {vth_low+0.01}      401n 0 460n 0 461n {vth_low+0.05}
+                   500n {vth_low+0.05}      501n 0 560n 0 561n {vth_low+0.1})
rfl   fld   fl  68k
vfh   fhd   0   pwl(0 0 100n 0 101n {vth_high+overdrive}
+                   200n {vth_high+overdrive} 201n 0 260n 0 261n {vth_high+0.005}
+                   300n {vth_high+0.005}     301n 0 360n 0 361n {vth_high+0.01}
+                   400n {vth_high+0.01}      401n 0 460n 0 461n {vth_high+0.05}
+                   500n {vth_high+0.05}      501n 0 560n 0 561n {vth_high+0.1})
rfh   fhd   fh  68k

* comparators
xlow  fl vthl hitl vbp eni vdd 0 hit_comparator
chitl hitl  0   20f
xhigh fh vthh hith vbp eni vdd 0 hit_comparator
chith hith  0   20f

.tran 20p 600n

* 20 mV overdrive
.meas tran tl_cross when v(fl)={vth_low}  rise=1
.meas tran tl_hit   when v(hitl)={vdd/2}  rise=1
.meas tran delay_low_ns  param='(tl_hit - tl_cross)*1e9'
.meas tran th_cross when v(fh)={vth_high} rise=1
.meas tran th_hit   when v(hith)={vdd/2}  rise=1
.meas tran delay_high_ns param='(th_hit - th_cross)*1e9'
.meas tran delay_ns param='max(delay_low_ns, delay_high_ns)'

* later steps, each timed from 5 ns before its edge
.meas tran tl_cross_5mv    when v(fl)={vth_low}   td=255n rise=1
.meas tran tl_hit_5mv      when v(hitl)={vdd/2}   td=255n rise=1
.meas tran delay_low_5mv_ns    param='(tl_hit_5mv - tl_cross_5mv)*1e9'
.meas tran tl_cross_10mv   when v(fl)={vth_low}   td=355n rise=1
.meas tran tl_hit_10mv     when v(hitl)={vdd/2}   td=355n rise=1
.meas tran delay_low_10mv_ns   param='(tl_hit_10mv - tl_cross_10mv)*1e9'
.meas tran tl_cross_50mv   when v(fl)={vth_low}   td=455n rise=1
.meas tran tl_hit_50mv     when v(hitl)={vdd/2}   td=455n rise=1
.meas tran delay_low_50mv_ns   param='(tl_hit_50mv - tl_cross_50mv)*1e9'
.meas tran tl_cross_100mv  when v(fl)={vth_low}   td=555n rise=1
.meas tran tl_hit_100mv    when v(hitl)={vdd/2}   td=555n rise=1
.meas tran delay_low_100mv_ns  param='(tl_hit_100mv - tl_cross_100mv)*1e9'

.meas tran th_cross_5mv    when v(fh)={vth_high}  td=255n rise=1
.meas tran th_hit_5mv      when v(hith)={vdd/2}   td=255n rise=1
.meas tran delay_high_5mv_ns   param='(th_hit_5mv - th_cross_5mv)*1e9'
.meas tran th_cross_10mv   when v(fh)={vth_high}  td=355n rise=1
.meas tran th_hit_10mv     when v(hith)={vdd/2}   td=355n rise=1
.meas tran delay_high_10mv_ns  param='(th_hit_10mv - th_cross_10mv)*1e9'
.meas tran th_cross_50mv   when v(fh)={vth_high}  td=455n rise=1
.meas tran th_hit_50mv     when v(hith)={vdd/2}   td=455n rise=1
.meas tran delay_high_50mv_ns  param='(th_hit_50mv - th_cross_50mv)*1e9'
.meas tran th_cross_100mv  when v(fh)={vth_high}  td=555n rise=1
.meas tran th_hit_100mv    when v(hith)={vdd/2}   td=555n rise=1
.meas tran delay_high_100mv_ns param='(th_hit_100mv - th_cross_100mv)*1e9'

.control
set num_threads=1
.endc

.end
