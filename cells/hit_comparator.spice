* ---------------------------------------------------------------------------
* hit_comparator.spice : hit comparator on the shaped fast copy
* ---------------------------------------------------------------------------

.subckt hit_comparator F VTH HIT VBP ENI VDD VSS

* Wide devices are folded in four fingers, junctions by the kit's symbol
* formula for nf = 4.

* tail
xmt  TAIL VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2   nf=4 ad=8.7  as=13.05 pd=61.16 ps=91.74  $ 60 uA

* Input pair is lvt, so that with VTH at 0.5 V the sources stay near 1.3 V at
* ss, 1.62 V, -40 C and the tail keeps its headroom. Its area is set by
* offset, since the lvt PMOS matches about half as well as the regular-Vt one.
xm1  X    F    TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm2  Y    VTH  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* mirror load
* Wide lvt near weak inversion: X must stay below the pair's sources less a
* Vdsat with VTH at 50 mV at 125 C, where both thresholds are lowest.
xm3  X    X    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm4  Y    X    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* First inverter, its pull-up starved to 2 uA from VBP. Its NMOS runs near
* the load's density at that current, so it trips close to X, which moves
* by about 0.1 V over the corners, and not at a fixed share of VDD.
xm9  YS   VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=2        ad=0.58 as=0.58  pd=4.58  ps=4.58   $ 2 uA
xm5  YB   Y    YS   VDD sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35     ad=0.29 as=0.29  pd=2.58  ps=2.58
xm6  YB   Y    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5      ad=1.16 as=1.16  pd=8.58  ps=8.58

* The starved pull-up is off with EN low, and YB would float down on
* leakage until HIT rose. ENI holds it high instead.
xm10 YB   ENI  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15   ad=0.12 as=0.12  pd=1.42  ps=1.42

* output buffer
xm7  HIT  YB   VDD  VDD sky130_fd_pr__pfet_01v8     w=2  l=0.15     ad=0.58 as=0.58  pd=4.58  ps=4.58
xm8  HIT  YB   VSS  VSS sky130_fd_pr__nfet_01v8     w=1  l=0.15     ad=0.29 as=0.29  pd=2.58  ps=2.58

* wire loads
cw1  Y    VSS 3f
cw2  HIT  VSS 5f

.ends hit_comparator
