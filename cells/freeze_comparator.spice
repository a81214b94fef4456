* ---------------------------------------------------------------------------
* freeze_comparator.spice : QOUT above baseline detector for the holder
* ---------------------------------------------------------------------------

.subckt freeze_comparator QOUT VSUM ABOVE VBP VDD VSS

* local copy of VSUM
* The reference device's gate charge goes into a local capacitor and reaches
* the VSUM line only through 1 MOhm, spread over about 1 us.
xrv  VSUM  vref  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=175                                 $ 1 MOhm
xcv  vref  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF

* tail, 1 uA
xmt  tail  VBP   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58

* The QOUT device is four times wider, so the trip point sits nUT ln 4 above
* VSUM (about 47 mV at 27 C, 36 mV at -40 C), above three sigma of offset.
* The reference is VSUM and never SUM. The tail rises by 0.4 V when the
* comparator trips, and the charge it pushed through the gate into SUM read as
* a quarter of a one-cell pulse.
xm1  left  QOUT  tail VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four units
xm2  right vref  tail VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one unit, small kick into VSUM

* mirror load
xm3  left  left  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4  right left  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58

* gain stage
* right rises only to about VSUM plus a Vsg, which sits inside a logic
* threshold at 1.98 V, so a common-source NMOS against 1 uA makes the swing
* rail to rail before any gate sees it.
xm5  rightb right VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
xm6  rightb VBP   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 uA load
xm18 abv   rightb VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm19 abv   rightb VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* time limit
* The freeze lets go after about 30 us above the threshold. A frozen hold node
* has no DC path, so an unlimited freeze would give the operating point a
* second solution with QOUT at VDD and the holder frozen. A pulse leaves
* QOUT above the threshold for about 6 us.
xm9  tcap  VBP   tsrc VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ about 25 nA
xm10 tsrc  rightb VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ runs while above
xm11 tcap  rightb VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ clears when below
xct  tcap  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF

* ABOVE = above and not timed out
xm12 nand  abv   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm13 nand  tlive VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm14 nand  abv   nmid VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xm15 nmid  tlive VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xm16 tlive tcap  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm17 tlive tcap  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm7  ABOVE nand  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm8  ABOVE nand  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* wire loads
cw1  right VSS 3f
cw2  ABOVE VSS 5f

.ends freeze_comparator
