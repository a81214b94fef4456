* ---------------------------------------------------------------------------
* wake.sp : EN dropped and raised, then a two-cell burst
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4

* EN low from 1.2 to 2.2 us, burst 2 us after EN rises, reset 0.5 us later;
* the rest before EN falls is read 1 us after the power-on reset, when QOUT
* has settled from that reset's release
ven   end   0    pwl(0 {vdd} 1200n {vdd} 1201n 0 2200n 0 2201n {vdd})
vrngs rngs  0    0
vrngb rngb  0    {vdd}
vrst  rstd  0    pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 4700n 0 4701n {vdd} 4751n {vdd} 4752n 0)

* sensitive range
xss   k     as   sipm t1=4200n t2=4206n
vams  as    ans  0
xfs   ans   rstd end rngs qouts peaks hits vdd frontend_switched

* bright range, 16 cells to each modelled one
xsb   k     ab   sipm t1=4200n t2=4206n mult=16
vamb  ab    anb  0
xfb   anb   rstd end rngb qoutb peakb hitb vdd frontend_switched

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4900n 0 4n

* QOUT's rest before the burst against its rest before EN fell
meas tran settled_s avg v(qouts) from=1100n to=1195n
meas tran woken_s   avg v(qouts) from=4100n to=4190n
meas tran settled_b avg v(qoutb) from=1100n to=1195n
meas tran woken_b   avg v(qoutb) from=4100n to=4190n
meas tran anode_s0  avg v(ans)   from=1100n to=1195n
meas tran anode_s1  avg v(ans)   from=4100n to=4190n
meas tran anode_b0  avg v(anb)   from=1100n to=1195n
meas tran anode_b1  avg v(anb)   from=4100n to=4190n
let rest_sensitive_mv = 1e3*abs(woken_s - settled_s)
let rest_bright_mv = 1e3*abs(woken_b - settled_b)
let anode_sensitive_mv = 1e3*abs(anode_s1 - anode_s0)
let anode_bright_mv = 1e3*abs(anode_b1 - anode_b0)
print rest_sensitive_mv rest_bright_mv anode_sensitive_mv anode_bright_mv

* wake reset release, sensitive front end
let unmeasured = -1e30
let en_rise    = unmeasured
let rsti_fall  = unmeasured
let half       = v(vdd)[0]/2
meas tran en_rise   when v(xfs.en)=$&half        rise=1 td=2000n
meas tran rsti_fall when v(xfs.xdut.rsti)=$&half fall=1 td=2200n
if en_rise = unmeasured
  echo "Error: measure en_rise failed"
  quit 1
end
if rsti_fall = unmeasured
  echo "Error: measure rsti_fall failed"
  quit 1
end
let release_us = 1e6*(rsti_fall - en_rise)
print release_us

wrdata wake_sensitive.txt i(vams) v(qouts) v(peaks) v(hits) v(rstd)
wrdata wake_bright.txt    i(vamb) v(qoutb) v(peakb) v(hitb) v(rstd)
.endc

.end
