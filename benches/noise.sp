* ---------------------------------------------------------------------------
* noise.sp : equivalent noise charge of the sensitive range
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* about the idle operating point: QOUT's noise from 1 kHz to 1 GHz over the
* charge gain of a one-cell pulse.

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4
vrst  rstd  0    0
xss   k     as   sipm t1=100n
vams  as    an   0
iin   0     an   dc 0 ac 1
xfs   an    rstd qout peak hit vdd frontend range=0


.control
set num_threads=1

* charge gain
tran 1n 500n
meas tran base   avg   v(qout) from=60n to=95n
meas tran top    max   v(qout) from=95n to=500n
meas tran charge integ i(vams) from=95n to=500n
let gain_v_per_fc = (top - base)/charge*1e-15

* output noise
noise v(qout) iin dec 20 1k 1g 1
setplot noise2
let onoise_rms = onoise_total
let enc_fc = onoise_rms/tran1.gain_v_per_fc
print onoise_rms enc_fc

* contributions, ranked by the bench's post
print all > noise_contributions.txt
.endc

.end
