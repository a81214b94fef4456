* ---------------------------------------------------------------------------
* model_blocks.sp : block runs that give the model its parameters
* ---------------------------------------------------------------------------
* Run by okelo_pulse/model_run.py, which puts the corner's header and the cell
* netlists ahead of it.

.include sipm.spice
.include budget_blocks.spice

vsup   vdd    0      {vdd}

* integrator, rectangle of about 0.5 V of charge
xirs   sirs   qirs   vdd    budget_integrator range=0
virs   sirs   nirs   0
iirs   nirs   0      pulse(0 41u   100n 100p 100p 0.9n 1)
xirb   sirb   qirb   vdd    budget_integrator range=1
virb   sirb   nirb   0
iirb   nirb   0      pulse(0 66.5u 100n 100p 100p 9.9n 1)

* Dynamic gmin stepping finds this deck's operating point: at ss_cold source
* stepping failed and the sensitive integrator was found at VDD (design
* notes 51).
.option gminsteps=1

* input mirror, anode step from idle
xms    ams    vdd    budget_mirror range=0 mult=1
ims    0      ams    pwl(0 0 100n 0 101n 15u)
xmb    amb    vdd    budget_mirror range=1 mult=16
imb    0      amb    pwl(0 0 100n 0 101n 250u)

* input mirror, two-cell burst as in the gain bench
* The SiPM of budget_mirror does not fire, so a firing one is placed beside it.
vcath  k      0      23.4
xbs    bas    vdd    budget_mirror range=0 mult=1
xss    k      fas    sipm   t1=100n t2=106n
vfs    fas    bas    0
xbb    bab    vdd    budget_mirror range=1 mult=16
xsb    k      fab    sipm   t1=100n t2=106n mult=16
vfb    fab    bab    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1100n 0 4n

* feedback capacitance, read as in gain_budget.sp
meas tran base_rs  avg   v(qirs)   from=60n  to=95n
meas tran step_rs  avg   v(qirs)   from=170n to=230n
meas tran q_rs     integ i(virs)   from=95n  to=230n
meas tran base_rb  avg   v(qirb)   from=60n  to=95n
meas tran step_rb  avg   v(qirb)   from=170n to=230n
meas tran q_rb     integ i(virb)   from=95n  to=230n
let cf_sensitive_ff = q_rs/(step_rs - base_rs)*1e15
let cf_bright_ff = q_rb/(step_rb - base_rb)*1e15

* shunt time constant, from the decay after the step
meas tran late_rs  avg   v(qirs)   from=980n to=1020n
meas tran late_rb  avg   v(qirb)   from=980n to=1020n
let tau_sensitive_ns = 800/ln((step_rs - base_rs)/(late_rs - base_rs))
let decay_bright = (step_rb - base_rb)/(late_rb - base_rb)
let tau_bright_ns = 800/ln(max(decay_bright, 1.000001))

* slow copy ratio
meas tran idle_ms  avg   i(v.xms.vprobe) from=60n  to=95n
meas tran held_ms  avg   i(v.xms.vprobe) from=200n to=250n
meas tran idle_mb  avg   i(v.xmb.vprobe) from=60n  to=95n
meas tran held_mb  avg   i(v.xmb.vprobe) from=200n to=250n
let ratio_sensitive = 16*(held_ms - idle_ms)/15e-6
let ratio_bright = 16*(held_mb - idle_mb)/250e-6

print cf_sensitive_ff cf_bright_ff tau_sensitive_ns tau_bright_ns ratio_sensitive ratio_bright
wrdata burst_sensitive.txt i(vfs) i(v.xbs.vprobe)
wrdata burst_bright.txt    i(vfb) i(v.xbb.vprobe)
.endc

.end
