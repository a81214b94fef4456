* ---------------------------------------------------------------------------
* offset.sp : hit comparator offset from a slow ramp
* ---------------------------------------------------------------------------

.param vth=0.05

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

* F ramps 50 mV/us up through VTH and back down, so the delay cancels
vf    fd    0   pwl(0 {vth-0.03} 0.2u {vth-0.03} 1.4u {vth+0.03} 2.6u {vth-0.03})
rf    fd    f   12k

xdut  f vth hit vbp eni vdd 0 hit_comparator
chit  hit   0   20f

.tran 1n 2.6u
.meas tran f_up   find v(f) when v(hit)={vdd/2} rise=1
.meas tran f_down find v(f) when v(hit)={vdd/2} fall=1
.meas tran offset_mv param='((f_up + f_down)/2 - vth)*1e3'

.control
set num_threads=1
.endc

.end
