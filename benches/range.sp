* ---------------------------------------------------------------------------
* range.sp : RANGE changed under a reset, then a one-cell burst
* ---------------------------------------------------------------------------
* Two front ends, no light until the burst. xfa starts in the bright range
* and xfb in the sensitive range; both take a 100 ns reset from 1.5 us to
* 1.6 us and change range halfway through it. Each one's rest after the
* release is read against the other's rest before the change, which is the
* settled rest of the range it ends in. A one-cell burst 900 ns after the
* release is then judged by the chain's rules.

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4

* power-on reset, the reset that carries the change, and the reset that
* ends the burst
vrst  rstd  0    pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0
+                    2900n 0 2901n {vdd} 2950n {vdd} 2951n 0)

* bright to sensitive
vrna  rnga  0    pwl(0 {vdd} 1550n {vdd} 1551n 0)
xsa   k     aa   sipm t1=2500n
vama  aa    ana  0
xfa   ana   rstd vdd rnga qouta peaka hita vdd frontend_switched

* sensitive to bright, 16 cells to each modelled one
vrnb  rngb  0    pwl(0 0 1550n 0 1551n {vdd})
xsb   k     ab   sipm t1=2500n mult=16
vamb  ab    anb  0
xfb   anb   rstd vdd rngb qoutb peakb hitb vdd frontend_switched

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3100n 0 4n

* rests before the change
meas tran before_a avg v(qouta) from=1400n to=1495n
meas tran before_b avg v(qoutb) from=1400n to=1495n
* 100 ns after the release, and just before the burst
meas tran early_a  find v(qouta) at=1700n
meas tran late_a   avg v(qouta) from=2400n to=2495n
meas tran early_b  find v(qoutb) at=1700n
meas tran late_b   avg v(qoutb) from=2400n to=2495n

* worse of the two readings, each against the rest of the range it ends in
let early = abs(early_a - before_b)
let late = abs(late_a - before_b)
let rest_sensitive_mv = 1e3*(early + late + abs(early - late))/2
let early = abs(early_b - before_a)
let late = abs(late_b - before_a)
let rest_bright_mv = 1e3*(early + late + abs(early - late))/2

* HIT without light, from the power-on reset's end to the burst
meas tran hit_a max v(hita) from=60n to=2495n
meas tran hit_b max v(hitb) from=60n to=2495n
let false_hits = (hit_a gt 0.8) + (hit_b gt 0.8)

print rest_sensitive_mv rest_bright_mv false_hits

wrdata range_sensitive.txt i(vama) v(qouta) v(peaka) v(hita) v(rstd)
wrdata range_bright.txt    i(vamb) v(qoutb) v(peakb) v(hitb) v(rstd)
.endc

.end
