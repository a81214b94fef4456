* ---------------------------------------------------------------------------
* gain_budget.sp : charge gain terms from block runs, against the front end
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice

* ---------------------------------------------------------------------------
* Top level with a probe in the slow copy's wire
* ---------------------------------------------------------------------------

* ngspice probes only the pins of top-level instances, so the top level is
* restated here with vslow between SUM and the slow copy, and
* cells/okelo_pulse.spice is not included. tests/test_gain_budget.py keeps the
* two equal apart from the probe.
.subckt okelo_pulse ANODE IBIAS VTH RANGE EN RST QOUT PEAK HIT VDD VSS
xbias IBIAS ENI ENB VBN VBP VBH VAN VSUM VDD VSS bias_gen
xctl  RANGE EN RST ABOVE RNG RNGB ENI ENB RSTI RSTIB FRZ FRZB VDD VSS control
xin   ANODE ANODE SLOW FAST VAN VBN VBP VBH RNG RNGB ENI ENB VDD VSS input_mirror
vslow SUM SLOW 0
xfs   FAST F VBN VDD VSS fast_shaper
xcmp  F VTH HIT VBP VDD VSS hit_comparator
xint  SUM SUM QOUT QOUT VSUM VBN VBP VBH RNG RNGB RSTI RSTIB FRZ FRZB VDD VSS charge_integrator
xpk   QOUT PEAK PEAK VBN VBP RSTI RSTIB VDD VSS peak_hold
xfz   QOUT VSUM ABOVE VBP VDD VSS freeze_comparator
.ends okelo_pulse

* ---------------------------------------------------------------------------
* Integrator alone, biased as in integrator_loop.sp
* ---------------------------------------------------------------------------

.subckt budget_integrator SUM QOUT VDD params: range=0
ibias  VDD     vbn     dc 5u
rbias  VDD     vbn     10meg
cbias  VDD     vbn     1p
xbias  vbn eni enb vbn vbp vbh van vsum VDD 0 bias_gen
ven    ensrc   0       {vdd}
ren    ensrc   en      1k
vrange rngsrc  0       {range*vdd}
rrange rngsrc  rng_in  1k
vrst   rstsrc  0       0
rrst   rstsrc  rst     1k
vhit   hitsrc  0       0
rhit   hitsrc  hit     1k
xctl   rng_in en rst hit rng rngb eni enb rsti rstib frz frzb VDD 0 control
xdut   SUM SUM QOUT QOUT vsum vbn vbp vbh rng rngb rsti rstib frz frzb VDD 0 charge_integrator
isink  SUM     0       125n
csink  SUM     0       120f
cload  QOUT    0       0.5p
cpeak  QOUT    0       20f
.ends budget_integrator

* ---------------------------------------------------------------------------
* Input mirror alone, biased as in input_loop.sp
* ---------------------------------------------------------------------------

* SLOW is held at the bias generator's own VSUM, where the integrator holds
* SUM, and the anode carries the SiPM bench model of its range, not firing.
.subckt budget_mirror ANODE VDD params: range=0 mult=1
ibias  VDD    ibias  5u
rbias  ibias  0      10meg
cbias  ibias  0      1p
vrange rngd   0      {range*vdd}
rrange rngd   rng    1k
ven    end    0      {vdd}
ren    end    en     1k
xctl   rng    en     0      0      rngi   rngib  eni    enb    rsti   rstib  frz    frzb   VDD 0 control
xbias  ibias  eni    enb    vbn    vbp    vbh    van    vsum   VDD    0      bias_gen
xdut   ANODE  ANODE  slow   fast   van    vbn    vbp    vbh    rngi   rngib  eni    enb    VDD    0 input_mirror
eslow  held   0      vsum   0      1
vprobe held   slow   0
cslow  slow   0      150f
xmload fast   fast   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcath  k      0      23.4
xs     k      ANODE  sipm   mult={mult}
.ends budget_mirror

* ---------------------------------------------------------------------------
* Benches
* ---------------------------------------------------------------------------

vsup   vdd    0      {vdd}

* integrator, rectangle of about 0.5 V of charge
* An ideal current source adds no load to SUM. The bright charge comes in
* 10 ns, because 665 uA for 1 ns pulls SUM 0.34 V below ground, into the
* drain junctions of the switches on SUM.
xirs   sirs   qirs   vdd    budget_integrator range=0
virs   sirs   nirs   0
iirs   nirs   0      pulse(0 41u   100n 100p 100p 0.9n 1)
xirb   sirb   qirb   vdd    budget_integrator range=1
virb   sirb   nirb   0
iirb   nirb   0      pulse(0 66.5u 100n 100p 100p 9.9n 1)

* integrator, the same charge as the SiPM's 22 ns recovery
xies   sies   qies   vdd    budget_integrator range=0
vies   sies   nies   0
bies   nies   0      i = 41e-15/22e-9  * exp(-max(time-100e-9, 0)/22e-9) * (1 - exp(-max(time-100e-9, 0)/0.1e-9))
xieb   sieb   qieb   vdd    budget_integrator range=1
vieb   sieb   nieb   0
bieb   nieb   0      i = 665e-15/22e-9 * exp(-max(time-100e-9, 0)/22e-9) * (1 - exp(-max(time-100e-9, 0)/0.1e-9))

* input mirror, anode step from idle
.param step_sensitive = 15u
.param step_bright    = 250u
xms    ams    vdd    budget_mirror range=0 mult=1
ims    0      ams    pwl(0 0 100n 0 101n {step_sensitive})
xmb    amb    vdd    budget_mirror range=1 mult=16
imb    0      amb    pwl(0 0 100n 0 101n {step_bright})

* whole front end, two-cell burst as in gain.sp
vcath  k      0      23.4
vrst   rstd   0      0
xss    k      as     sipm   t1=100n t2=106n
vams   as     ans    0
xfs    ans    rstd   qouts  peaks  hits   vdd    frontend range=0
xsb    k      ab     sipm   t1=100n t2=106n mult=16
vamb   ab     anb    0
xfb    anb    rstd   qoutb  peakb  hitb   vdd    frontend range=1

.control
set num_threads=1
tran 1n 700n 0 4n

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

* feedback capacitance
* The step is read 70 to 130 ns after the pulse starts, once the OTA has
* settled and before the shunt line, whose own capacitance delays it, draws
* charge.
meas tran base_rs  avg   v(qirs)   from=60n  to=95n
meas tran step_rs  avg   v(qirs)   from=170n to=230n
meas tran q_rs     integ i(virs)   from=95n  to=230n
meas tran base_rb  avg   v(qirb)   from=60n  to=95n
meas tran step_rb  avg   v(qirb)   from=170n to=230n
meas tran q_rb     integ i(virb)   from=95n  to=230n
let cf_sensitive_ff = q_rs/(step_rs - base_rs)*1e15
let cf_bright_ff = q_rb/(step_rb - base_rb)*1e15

* ballistic loss
meas tran base_es  avg   v(qies)   from=60n  to=95n
meas tran peak_es  max   v(qies)   from=95n  to=700n
meas tran q_es     integ i(vies)   from=95n  to=700n
meas tran base_eb  avg   v(qieb)   from=60n  to=95n
meas tran peak_eb  max   v(qieb)   from=95n  to=700n
meas tran q_eb     integ i(vieb)   from=95n  to=700n
let ballistic_sensitive_pct = 100*(1 - (peak_es - base_es)/q_es*cf_sensitive_ff*1e-15)
let ballistic_bright_pct = 100*(1 - (peak_eb - base_eb)/q_eb*cf_bright_ff*1e-15)

* slow copy ratio
* Read 100 to 150 ns after the step, once the copy's cascode has settled and
* while the servo still leaves the anode near its signal level.
meas tran idle_ms  avg   i(v.xms.vprobe) from=60n  to=95n
meas tran held_ms  avg   i(v.xms.vprobe) from=200n to=250n
meas tran idle_mb  avg   i(v.xmb.vprobe) from=60n  to=95n
meas tran held_mb  avg   i(v.xmb.vprobe) from=200n to=250n
* the steps of ims and imb (step_sensitive and step_bright above)
let step_s = 15e-6
let step_b = 250e-6
let ratio_sensitive = 16*(held_ms - idle_ms)/step_s
let ratio_bright = 16*(held_mb - idle_mb)/step_b

* anode loop loss, beyond the copy's ratio
* The slow copy's charge counts up to QOUT's peak, which is where the gain is
* read: a tail that reaches SUM after the peak cannot lower it (design notes,
* Gain budget). The SiPM charge is the whole burst's, as in the gain bench.
meas tran base_s   avg   v(qouts)  from=60n  to=95n
meas tran top_s    max   v(qouts)  from=95n  to=700n
meas tran tpk_s    max_at v(qouts) from=95n  to=700n
meas tran q_s      integ i(vams)   from=95n  to=700n
meas tran idle_ss  avg   i(v.xfs.xfe.xdut.vslow) from=60n to=95n
meas tran slow_s   integ i(v.xfs.xfe.xdut.vslow) from=95n to=$&tpk_s
meas tran base_b   avg   v(qoutb)  from=60n  to=95n
meas tran top_b    max   v(qoutb)  from=95n  to=700n
meas tran tpk_b    max_at v(qoutb) from=95n  to=700n
meas tran q_b      integ i(vamb)   from=95n  to=700n
meas tran idle_sb  avg   i(v.xfb.xfe.xdut.vslow) from=60n to=95n
meas tran slow_b   integ i(v.xfb.xfe.xdut.vslow) from=95n to=$&tpk_b
let anode_loss_sensitive_pct = 100*(1 - 16*(slow_s - idle_ss*(tpk_s - 95e-9))/(q_s*ratio_sensitive))
let anode_loss_bright_pct = 100*(1 - 16*(slow_b - idle_sb*(tpk_b - 95e-9))/(q_b*ratio_bright))

* predicted and measured gain
let predicted_sensitive_mv_per_fc = ratio_sensitive/16*(1 - anode_loss_sensitive_pct/100)*(1 - ballistic_sensitive_pct/100)/cf_sensitive_ff*1e3
let predicted_bright_uv_per_fc = ratio_bright/16*(1 - anode_loss_bright_pct/100)*(1 - ballistic_bright_pct/100)/cf_bright_ff*1e6
let measured_sensitive_mv_per_fc = (top_s - base_s)/q_s*1e-12
let measured_bright_uv_per_fc = (top_b - base_b)/q_b*1e-9
let closure_sensitive_pct = 100*abs(predicted_sensitive_mv_per_fc/measured_sensitive_mv_per_fc - 1)
let closure_bright_pct = 100*abs(predicted_bright_uv_per_fc/measured_bright_uv_per_fc - 1)

print cf_sensitive_ff cf_bright_ff ballistic_sensitive_pct ballistic_bright_pct
print ratio_sensitive ratio_bright anode_loss_sensitive_pct anode_loss_bright_pct
print predicted_sensitive_mv_per_fc measured_sensitive_mv_per_fc closure_sensitive_pct
print predicted_bright_uv_per_fc measured_bright_uv_per_fc closure_bright_pct

.endc

.end
