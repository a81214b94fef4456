* ---------------------------------------------------------------------------
* gain.sp : charge gain from a two-cell burst in each range
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4
vrst  rstd  0    0

* sensitive range
xss   k     as   sipm t1=100n t2=106n
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, 16 cells to each modelled one
xsb   k     ab   sipm t1=100n t2=106n mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1


.meas tran base_s avg v(qouts) from=60n  to=95n
.meas tran top_s  max v(qouts) from=95n  to=700n
.meas tran q_s    integ i(vams) from=95n to=700n
.meas tran base_b avg v(qoutb) from=60n  to=95n
.meas tran top_b  max v(qoutb) from=95n  to=700n
.meas tran q_b    integ i(vamb) from=95n to=700n
.meas tran sensitive_mv_per_fc param='(top_s - base_s)/q_s*1e-12'
.meas tran bright_uv_per_fc    param='(top_b - base_b)/q_b*1e-9'

.tran 1n 700n 0 4n

.control
set num_threads=1
.endc

.end
