* ---------------------------------------------------------------------------
* gain_budget.sp : charge gain terms from block runs, against the front end
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include budget_blocks.spice

* ---------------------------------------------------------------------------
* Top level with a probe in the slow copy's wire
* ---------------------------------------------------------------------------

* ngspice probes only the pins of top-level instances, so the top level is
* restated here with vslow between SUM and the slow copy, and
* cells/okelo_pulse.spice is not included. tests/test_gain_budget.py keeps the
* two equal apart from the probe.
.subckt okelo_pulse ANODE IBIAS VTH RANGE EN RST QOUT PEAK HIT VDD VSS
xbias IBIAS ENI ENB VBN VBP VBH VAN VSUM VCL VDD VSS bias_gen
xctl  RANGE EN RST ABOVE RNG RNGB ENI ENB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VBH VDD VSS control
xin   ANODE ANODE SLOW FAST VAN VBN VBP VBH RNG RNGB ENI ENB VDD VSS input_mirror
vslow SUM SLOW 0
xfs   FAST F VBN VDD VSS fast_shaper
xcmp  F VTH HIT VBP ENI VDD VSS hit_comparator
xint  SUM SUM QOUT QOUT VSUM VCL VBN VBP VBH RNG RNGB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VDD VSS charge_integrator
xpk   QOUT PEAK PEAK VBN VBP RSTI RSTIB VDD VSS peak_hold
xfz   QOUT VSUM ABOVE VBP VDD VSS freeze_comparator
.ends okelo_pulse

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

* The block integrators start the operating point's search with their reset
* clamps off; at ss_cold source stepping still loses them (design notes 51).
.nodeset v(xirs.rstc)=0 v(xirs.rstm)=0 v(xirb.rstc)=0 v(xirb.rstm)=0
+ v(xies.rstc)=0 v(xies.rstm)=0 v(xieb.rstc)=0 v(xieb.rstm)=0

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
