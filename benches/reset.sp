* ---------------------------------------------------------------------------
* reset.sp : recovery from a full-scale pulse and a 50 ns reset
* ---------------------------------------------------------------------------
* A first run measures the one-cell swing of each range, and the overvoltage
* is then scaled so that four cells give an ideal 1 V swing at this corner.
* The calibration run has no reset and no later cells.
* Each range then takes two full-scale bursts: the first reset 0.1 us after
* its burst, the second 2 us after, and both outputs are read 100 ns after
* the reset ends, against QOUT's operating point. QOUT's distance from that
* rest is also followed from 100 ns to 1 us after the first release. PEAK
* has no DC path, so its rest is QOUT's. There is no power-on reset: any
* reset's release error decays with the shunt (about 2 us sensitive, 30 us
* bright), so a rest read after one is not the rest, and the reset clears
* whatever PEAK starts at.

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

.param vov_s=3 vov_b=3 cells=1
.param late={cells > 1 ? 1 : 10}
vsup  vdd   0    {vdd}
vcs   ks    0    {20 + vov_s + 0.4}
vcb   kb    0    {20 + vov_b + 0.4}

* resets 0.1 us and 2 us after the bursts
vrst  rstd  0    pwl(0 0 {late*200n} 0 {late*200n+1n} {vdd} {late*200n+51n} {vdd} {late*200n+52n} 0
+                    {late*3300n} 0 {late*3300n+1n} {vdd} {late*3300n+51n} {vdd} {late*3300n+52n} 0)

* sensitive range
xss   ks    as   sipm t1=100n t1b=1300n t2={cells > 1 ? 104n : 9u} t2b=1304n t3={cells > 1 ? 108n : 9u} t3b=1308n t4={cells > 1 ? 112n : 9u} t4b=1312n
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, 16 cells to each modelled one
xsb   kb    ab   sipm t1=100n t1b=1300n t2={cells > 1 ? 104n : 9u} t2b=1304n t3={cells > 1 ? 108n : 9u} t3b=1308n t4={cells > 1 ? 112n : 9u} t4b=1312n mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1


* QOUT, PEAK and the holder's filtered inputs start the operating point's
* search near their rest: at ff_hot source stepping failed on one run, and
* ngspice's fallback left QOUT at VDD with the holder frozen (design notes 42
* and 51).
.nodeset v(qouts)=0.43 v(qoutb)=0.43 v(peaks)=0.43 v(peakb)=0.43
+ v(xfs.xfe.xdut.xint.hsum)=0.43 v(xfb.xfe.xdut.xint.hsum)=0.43
+ v(xfs.xfe.xdut.xint.hsense)=0.43 v(xfb.xfe.xdut.xint.hsense)=0.43

.control
set num_threads=1

* one cell
tran 1n 500n 0 4n
meas tran one_base_s avg v(qouts) from=0n to=95n
meas tran one_top_s  max v(qouts) from=95n to=500n
meas tran one_base_b avg v(qoutb) from=0n to=95n
meas tran one_top_b  max v(qoutb) from=95n to=500n
let vov_s_fs = 3*0.25/(one_top_s - one_base_s)
let vov_b_fs = 3*0.25/(one_top_b - one_base_b)
* The calibration's rest is kept as a variable, since reset drops its vectors.
set one_base_s_v = "$&one_base_s"
set one_base_b_v = "$&one_base_b"
alterparam vov_s = $&vov_s_fs
alterparam vov_b = $&vov_b_fs
alterparam cells = 4
reset

* four cells at full scale
tran 1n 3460n 0 4n

* A failed source stepping falls back to another operating point (QOUT at
* VDD in one mismatch sample at ss_hot, and in one at tt), and both runs
* must start from one. The full-scale run is then made once more with the
* devices' gmin at 1e-15 S instead of 1e-12, which leaves the circuit's
* currents alone (a femtoampere a volt) but takes source stepping another
* way (design note 58).
meas tran rest_s   avg v(qouts) from=0n to=95n
meas tran rest_b   avg v(qoutb) from=0n to=95n
let moved_s = abs(rest_s - ($one_base_s_v))
let moved_b = abs(rest_b - ($one_base_b_v))
if moved_s > 1e-3 | moved_b > 1e-3
  echo "The full-scale run started from another operating point than the calibration, and is made again with gmin at 1e-15 S"
  reset
  option gmin=1e-15
  tran 1n 3460n 0 4n
end

meas tran rest_s   avg v(qouts) from=0n to=95n
meas tran top_s    max v(qouts) from=1295n to=3295n
meas tran q_s1     find v(qouts) at=352n
meas tran p_s1     find v(peaks) at=352n
meas tran base_s2  avg v(qouts) from=1200n to=1295n
meas tran q_s2     find v(qouts) at=3452n
meas tran p_s2     find v(peaks) at=3452n
meas tran rest_b   avg v(qoutb) from=0n to=95n
meas tran top_b    max v(qoutb) from=1295n to=3295n
meas tran q_b1     find v(qoutb) at=352n
meas tran p_b1     find v(peakb) at=352n
meas tran base_b2  avg v(qoutb) from=1200n to=1295n
meas tran q_b2     find v(qoutb) at=3452n
meas tran p_b2     find v(peakb) at=3452n
meas tran high_s   max v(qouts) from=352n to=1252n
meas tran low_s    min v(qouts) from=352n to=1252n
meas tran high_b   max v(qoutb) from=352n to=1252n
meas tran low_b    min v(qoutb) from=352n to=1252n
meas tran vsum_s0  avg v(xfs.xfe.xdut.vsum) from=0n to=95n
meas tran vsum_s1  max v(xfs.xfe.xdut.vsum) from=252n to=352n
meas tran vsum_s2  min v(xfs.xfe.xdut.vsum) from=252n to=352n
meas tran vsum_b0  avg v(xfb.xfe.xdut.vsum) from=0n to=95n
meas tran vsum_b1  max v(xfb.xfe.xdut.vsum) from=252n to=352n
meas tran vsum_b2  min v(xfb.xfe.xdut.vsum) from=252n to=352n
meas tran anode_s0 avg v(ans) from=0n to=95n
meas tran anode_s1 find v(ans) at=252n
meas tran anode_b0 avg v(anb) from=0n to=95n
meas tran anode_b1 find v(anb) at=252n
meas tran sum_b0   avg v(xfb.xfe.xdut.sum) from=0n to=95n
meas tran sum_b1   max v(xfb.xfe.xdut.sum) from=95n to=200n
meas tran sum_b2   min v(xfb.xfe.xdut.sum) from=95n to=200n

let moved_s = abs(rest_s - ($one_base_s_v))
let moved_b = abs(rest_b - ($one_base_b_v))
if moved_s > 1e-3 | moved_b > 1e-3
  echo "Error: the full-scale run started from another operating point than the calibration"
end

let swing_sensitive_v = top_s - base_s2
let swing_bright_v = top_b - base_b2

* worst of the early and the late reset, both against QOUT's operating point
let early = abs(q_s1 - rest_s)
let late = abs(q_s2 - rest_s)
let integrator_sensitive_mv = 1e3*(early + late + abs(early - late))/2
let early = abs(q_b1 - rest_b)
let late = abs(q_b2 - rest_b)
let integrator_bright_mv = 1e3*(early + late + abs(early - late))/2
let early = abs(p_s1 - rest_s)
let late = abs(p_s2 - rest_s)
let peak_sensitive_mv = 1e3*(early + late + abs(early - late))/2
let early = abs(p_b1 - rest_b)
let late = abs(p_b2 - rest_b)
let peak_bright_mv = 1e3*(early + late + abs(early - late))/2

* QOUT's worst distance from rest, 100 ns to 1 us after the first release
let above = abs(high_s - rest_s)
let below = abs(low_s - rest_s)
let distance_sensitive_mv = 1e3*(above + below + abs(above - below))/2
let above = abs(high_b - rest_b)
let below = abs(low_b - rest_b)
let distance_bright_mv = 1e3*(above + below + abs(above - below))/2

* VSUM's largest excursion in the 100 ns after the first release
let above = abs(vsum_s1 - vsum_s0)
let below = abs(vsum_s2 - vsum_s0)
let vsum_sensitive_mv = 1e3*(above + below + abs(above - below))/2
let above = abs(vsum_b1 - vsum_b0)
let below = abs(vsum_b2 - vsum_b0)
let vsum_bright_mv = 1e3*(above + below + abs(above - below))/2

* ANODE's deviation at the first release
let anode_sensitive_mv = 1e3*abs(anode_s1 - anode_s0)
let anode_bright_mv = 1e3*abs(anode_b1 - anode_b0)

* SUM's largest excursion during the bright full-scale burst
let above = abs(sum_b1 - sum_b0)
let below = abs(sum_b2 - sum_b0)
let sum_excursion_bright_mv = 1e3*(above + below + abs(above - below))/2

print swing_sensitive_v swing_bright_v
print integrator_sensitive_mv integrator_bright_mv peak_sensitive_mv peak_bright_mv
print distance_sensitive_mv distance_bright_mv
print vsum_sensitive_mv vsum_bright_mv sum_excursion_bright_mv
print anode_sensitive_mv anode_bright_mv
.endc

.end
