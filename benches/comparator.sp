* ---------------------------------------------------------------------------
* comparator.sp : hit comparator delay at 20 mV overdrive
* ---------------------------------------------------------------------------

.param vth=0.05 overdrive=0.02

* supplies and bias
vsup  vdd   0   {vdd}
ibias vdd   ibias 5u
rbias ibias 0   10meg
cbias ibias 0   1p
ven   en    0   {vdd}
vlow  low   0   0
xbias ibias eni enb vbn vbp vbh van vsum vdd 0 bias_gen
xctl  low en low low rng rngb eni enb rsti rstib frz frzb vdd 0 control

* threshold from a filtered DAC
vthr  vthd  0   {vth}
rthr  vthd  vth 10k
cthr  vth   0   1p

* F from rest to VTH + 20 mV, through the shaper's output impedance
vf    fd    0   pwl(0 0 100n 0 101n {vth+overdrive})
rf    fd    f   12k

xdut  f vth hit vbp vdd 0 hit_comparator
chit  hit   0   20f

.tran 20p 200n
.meas tran t_cross when v(f)={vth} rise=1
.meas tran t_hit   when v(hit)={vdd/2} rise=1
.meas tran delay_ns param='(t_hit - t_cross)*1e9'

.control
set num_threads=1
.endc

.end
