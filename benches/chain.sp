* ---------------------------------------------------------------------------
* chain.sp : three SiPM bursts in each range through the whole chain
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4

* bursts at 0.6, 1.6 and 2.6 us: one cell, two cells 6 ns apart, four cells 4 ns apart
* The first burst comes 0.55 us after the power-on reset: QOUT relaxes after
* any reset's release (design notes 30 to 33), and a first burst 45 ns after
* it read the gain several percent low.
.param jitter=2n

* power-on reset of the peak hold, then a reset 500 ns after each burst
vrst  rstd  0    pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 1100n 0 1101n {vdd} 1151n {vdd} 1152n 0
+                    2100n 0 2101n {vdd} 2151n {vdd} 2152n 0
+                    3100n 0 3101n {vdd} 3151n {vdd} 3152n 0)

* sensitive range
xss   k     as   sipm t1=600n t1b=1600n t1c=2600n t2=1606n t2b=2604n t3=2608n t4=2612n jitter={jitter}
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, 16 cells to each modelled one
xsb   k     ab   sipm t1=600n t1b=1600n t1c=2600n t2=1606n t2b=2604n t3=2608n t4=2612n jitter={jitter} mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3500n 0 4n
wrdata chain_sensitive.txt i(vams) v(qouts) v(peaks) v(hits) v(rstd)
wrdata chain_bright.txt    i(vamb) v(qoutb) v(peakb) v(hitb) v(rstd)
.endc

.end
