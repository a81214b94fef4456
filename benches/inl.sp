* ---------------------------------------------------------------------------
* inl.sp : charge transfer linearity in both ranges
* ---------------------------------------------------------------------------
* A first run measures the one-cell swing of each range. The overvoltage of
* a four-cell burst is then set so that the ideal swing, scaled from that
* small-signal gain, steps from 0.05 V to 0.95 V in six points.

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

.param vov_s=3 vov_b=3 cells=1
vsup  vdd   0    {vdd}
vcs   ks    0    {20 + vov_s + 0.4}
vcb   kb    0    {20 + vov_b + 0.4}
vrst  rstd  0    0

* sensitive range
xss   ks    as   sipm t1=100n t2={cells > 1 ? 104n : 1} t3={cells > 1 ? 108n : 1} t4={cells > 1 ? 112n : 1}
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, 16 cells to each modelled one
xsb   kb    ab   sipm t1=100n t2={cells > 1 ? 104n : 1} t3={cells > 1 ? 108n : 1} t4={cells > 1 ? 112n : 1} mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1


* QOUT, PEAK and the holder's two filtered inputs start the operating point's
* search near their rest. Without this, source stepping failed on one point at
* ff_hot, and ngspice's fallback, a transient of its own, left QOUT at VDD
* with the holder frozen (design notes 42 and 51).
.nodeset v(qouts)=0.43 v(qoutb)=0.43 v(peaks)=0.43 v(peakb)=0.43
+ v(xfs.xfe.xdut.xint.hsum)=0.43 v(xfb.xfe.xdut.xint.hsum)=0.43
+ v(xfs.xfe.xdut.xint.hsense)=0.43 v(xfb.xfe.xdut.xint.hsense)=0.43

.control
set num_threads=1

* small-signal gain
tran 1n 400n 0 4n
meas tran base_s avg v(qouts) from=60n to=95n
meas tran top_s  max v(qouts) from=95n to=400n
meas tran base_b avg v(qoutb) from=60n to=95n
meas tran top_b  max v(qoutb) from=95n to=400n
let cell_s = top_s - base_s
let cell_b = top_b - base_b
set cell_s = "$&cell_s"
set cell_b = "$&cell_b"
alterparam cells = 4

* six points
foreach target 0.05 0.23 0.41 0.59 0.77 0.95
  let vov = 3*$target/(4*$cell_s)
  alterparam vov_s = $&vov
  let vov = 3*$target/(4*$cell_b)
  alterparam vov_b = $&vov
  reset
  tran 1n 400n 0 4n
  meas tran base_s avg v(qouts) from=60n to=95n
  meas tran top_s  max v(qouts) from=95n to=400n
  meas tran q_s    integ i(vams) from=95n to=400n
  meas tran base_b avg v(qoutb) from=60n to=95n
  meas tran top_b  max v(qoutb) from=95n to=400n
  meas tran q_b    integ i(vamb) from=95n to=400n
  let swing = top_s - base_s
  echo "$&q_s $&swing" >> inl_sensitive.txt
  let swing = top_b - base_b
  echo "$&q_b $&swing" >> inl_bright.txt
end
.endc

.end
