* ---------------------------------------------------------------------------
* control.spice : range, enable, reset and holder freeze logic
* ---------------------------------------------------------------------------

* static gates
.subckt control_inv A Y VDD VSS
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends control_inv

.subckt control_nor2 A B Y VDD VSS
xmpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb Y  B n1  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends control_nor2

.subckt control_nor3 A B C Y VDD VSS
xmpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb n2 B n1  VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc Y  C n2  VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc Y  C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends control_nor3

.subckt control RANGE EN RST ABOVE RNG RNGB ENI ENB RSTI RSTIB FRZ FRZB VDD VSS

* range and enable buffers
xi1 RANGE RNGB VDD VSS control_inv
xi2 RNGB  RNG  VDD VSS control_inv
xi3 EN    ENB  VDD VSS control_inv
xi4 ENB   ENI  VDD VSS control_inv

* wake-up timer
* After EN rises the internal reset is held for about 1 us at tt (1.3 us at
* ss with res and cap high), while VBN and VBP recharge through their filters
* and the anode servo settles. An RC is used because it needs no bias line
* that is itself waking up.
xmtp tset  ENB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off while disabled
xrt  tset  tcap  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=262                                 $ 1.5 MOhm
xct  tcap  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF
xmtn tcap  ENB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the timer
xi7  tcap  wake  VDD VSS control_inv

* reset, held while disabled and while waking
xg1 RST   wake  ENB  RSTIB VDD VSS control_nor3
xi5 RSTIB RSTI  VDD VSS control_inv

* The holder is frozen while the reset is active or QOUT stands above SUM, so
* it sees only the baseline and keeps no state of its own.
xg4 RSTI  ABOVE FRZB VDD VSS control_nor2
xi6 FRZB  FRZ   VDD VSS control_inv

* wire loads
cw1 RNG   VSS 5f
cw2 RNGB  VSS 5f
cw3 RSTI  VSS 5f
cw4 RSTIB VSS 5f
cw5 FRZ   VSS 5f
cw6 FRZB  VSS 5f

.ends control
