* ---------------------------------------------------------------------------
* chain.sp : three SiPM bursts in each range through the whole chain
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4

* bursts at 0.1, 1.1 and 2.1 us: one cell, two cells 6 ns apart, four cells 4 ns apart
.param jitter=2n

* power-on reset of the peak hold, then a reset 500 ns after each burst
vrst  rstd  0    pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 600n 0 601n {vdd} 651n {vdd} 652n 0
+                    1600n 0 1601n {vdd} 1651n {vdd} 1652n 0
+                    2600n 0 2601n {vdd} 2651n {vdd} 2652n 0)

* sensitive range
xss   k     as   sipm t1=100n t1b=1100n t1c=2100n t2=1106n t2b=2104n t3=2108n t4=2112n jitter={jitter}
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, 16 cells to each modelled one
xsb   k     ab   sipm t1=100n t1b=1100n t1c=2100n t2=1106n t2b=2104n t3=2108n t4=2112n jitter={jitter} mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3000n
wrdata chain_sensitive.txt i(vams) v(qouts) v(peaks) v(hits) v(rstd)
wrdata chain_bright.txt    i(vamb) v(qoutb) v(peakb) v(hitb) v(rstd)
.endc

.end
