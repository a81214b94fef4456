* ---------------------------------------------------------------------------
* startup.sp : start-up of both ranges from a supply ramp
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

* supply ramp
vsup  vramp 0    pwl(0 0 10u {vdd})
rsup  vramp vdd  0.1
vcath k     0    23.4
vrst  rstd  0    0

* EN comes from VDD through the wrapper's 1 kOhm and rises with it. RANGE
* stands at the corner's supply from the start, as it did when it came from
* the wrapper's own source.
vrngs rngs  0    0
vrngb rngb  0    {vdd}

* sensitive range, no photon in the run
xss   k     as   sipm
vams  as    ans  0
xfs   ans   rstd vdd rngs qouts peaks hits vdd frontend_switched

* bright range
xsb   k     ab   sipm mult=16
vamb  ab    anb  0
xfb   anb   rstd vdd rngb qoutb peakb hitb vdd frontend_switched

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run holds no pulse, so a 5 us step is enough once the supply is up.
* The hold node rises with VDD through its 30 pF and, once the freeze has
* timed out, falls by about 1.1 V at the holder's slew before QOUT leaves
* VDD, which takes some 20 ms at tt, so the run lasts 40 ms.
tran 10n 40m 0 5u

* failed measures keep these values
let unmeasured          = -1e30
let final_sensitive_v   = unmeasured
let final_bright_v      = unmeasured
let settled_sensitive   = unmeasured
let settled_bright      = unmeasured
let anode_sensitive_v   = unmeasured
let anode_bright_v      = unmeasured
let van_sensitive_v     = unmeasured
let van_bright_v        = unmeasured
let vsum_sensitive_v    = unmeasured
let vsum_bright_v       = unmeasured

* final values, mean of the last 100 us
meas tran final_sensitive_v avg v(qouts)         from=39.9m to=40m
meas tran final_bright_v    avg v(qoutb)         from=39.9m to=40m
meas tran anode_sensitive_v avg v(ans)           from=39.9m to=40m
meas tran anode_bright_v    avg v(anb)           from=39.9m to=40m
meas tran van_sensitive_v   avg v(xfs.xdut.van)  from=39.9m to=40m
meas tran van_bright_v      avg v(xfb.xdut.van)  from=39.9m to=40m
meas tran vsum_sensitive_v  avg v(xfs.xdut.vsum) from=39.9m to=40m
meas tran vsum_bright_v     avg v(xfb.xdut.vsum) from=39.9m to=40m

* last exit from the 10 mV band
let error_sensitive = abs(v(qouts) - final_sensitive_v)
let error_bright    = abs(v(qoutb) - final_bright_v)
meas tran settled_sensitive when error_sensitive=0.01 cross=last
meas tran settled_bright    when error_bright=0.01    cross=last

let missing = 0
foreach measure final_sensitive_v final_bright_v settled_sensitive settled_bright anode_sensitive_v anode_bright_v van_sensitive_v van_bright_v vsum_sensitive_v vsum_bright_v
  if $measure = unmeasured
    echo "Error: measure $measure failed"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* figures
* A QOUT that never leaves the band after the ramp settles at 0 us, and one
* held at a rail does too, so the rest rows judge where it settled.
let settle_sensitive_us       = 1e6*(settled_sensitive - 10u)
let settle_bright_us          = 1e6*(settled_bright - 10u)
let settle_sensitive_us       = settle_sensitive_us*(settle_sensitive_us gt 0)
let settle_bright_us          = settle_bright_us*(settle_bright_us gt 0)
let rest_sensitive_mv         = 1e3*abs(final_sensitive_v - vsum_sensitive_v)
let rest_bright_mv            = 1e3*abs(final_bright_v - vsum_bright_v)
let anode_offset_sensitive_mv = 1e3*(anode_sensitive_v - van_sensitive_v)
let anode_offset_bright_mv    = 1e3*(anode_bright_v - van_bright_v)
let anode_at_van_sensitive    = abs(anode_offset_sensitive_mv) lt 10
let anode_at_van_bright       = abs(anode_offset_bright_mv) lt 10
print settle_sensitive_us settle_bright_us final_sensitive_v final_bright_v
print rest_sensitive_mv rest_bright_mv
print anode_offset_sensitive_mv anode_offset_bright_mv anode_at_van_sensitive anode_at_van_bright

wrdata startup_sensitive.txt v(vdd) v(qouts) v(ans) v(xfs.xdut.van) v(xfs.xdut.vsum) v(xfs.xdut.xint.hold) v(xfs.xdut.frz)
wrdata startup_bright.txt    v(vdd) v(qoutb) v(anb) v(xfb.xdut.van) v(xfb.xdut.vsum) v(xfb.xdut.xint.hold) v(xfb.xdut.frz)
.endc

.end
