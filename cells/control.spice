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

* reset phase: high from RSTI's rise until a MIM of the given side, charged
* from the timer's current line, crosses an inverter's threshold; low at once
* with RSTI
.subckt control_phase RSTIB LINE Y VDD VSS params: side=4.3
xmsrc src  LINE  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.8 uA
xmon  ramp RSTIB src VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclr ramp RSTIB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears 40 fF within 1 ns
xc    ramp VSS   sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xi1   ramp low   VDD VSS control_inv
xi2   low  high  VDD VSS control_inv
xg    RSTIB high Y VDD VSS control_nor2
.ends control_phase

.subckt control RANGE EN RST ABOVE RNG RNGB ENI ENB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VBH VDD VSS

* range and enable buffers
xi1 RANGE RNGB VDD VSS control_inv
xi2 RNGB  RNG  VDD VSS control_inv
xi3 EN    ENB  VDD VSS control_inv
xi4 ENB   ENI  VDD VSS control_inv

* wake-up timer
* After EN rises the internal reset is held for about 1 us, while VBN and VBP
* recharge through their filters and the anode servo settles. The capacitor
* charges from a copy of IBIAS up to VDD/3, so the time goes as C*VDD/(3*I)
* and the MIM's corner is partly offset by the supply of the same corner.

* VBH copy, never switched
* A source on VBH that switched kicked the line by 13 mV at each edge, and
* VBH feeds the holder and the SUM return, so this copy carries a constant
* current into local lines instead. It is five devices of the reference's
* size in series, because a single narrow device read 11 to 37% high.
xmt1 stack1  VBH     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 0.9 uA, self-cascoded
xmt2 stack2  VBH     stack1  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmt3 stack3  VBH     stack2  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmt4 stack4  VBH     stack3  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmt5 line_n  VBH     stack4  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmtd line_n  line_n  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtm line_p  line_n  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtq line_p  line_p  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for headroom at ss_cold

* timing capacitor, cleared while disabled
xmtk source  line_p  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts tcap    ENB     source  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct  tcap    VSS     sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                             $ 1.5 pF
xmtn tcap    ENB     VSS     VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ clears 1.5 pF within 2 ns, before VBN empties

* threshold at VDD/3
* The divider is res_high_po, which the kit models as a linear resistor. With
* xhigh_po here the wake bench's transient operating point at ss_cold failed
* in source stepping, and the fallback started the sensitive QOUT at VDD.
xrt1 VDD     divider VSS     sky130_fd_pr__res_high_po  w=0.35 l=330                                      $ 330 kOhm each, 1.8 uA
xrt2 divider threshold VSS   sky130_fd_pr__res_high_po  w=0.35 l=330
xrt3 threshold VSS   VSS     sky130_fd_pr__res_high_po  w=0.35 l=330

* comparator, low while the capacitor is below the threshold
* A PMOS pair, because VDD/3 is too low for an NMOS pair over its tail.
xmc5 tail    line_p  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 mirror  tcap    tail    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 compare threshold tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3 mirror  mirror  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 compare mirror  VSS     VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7  compare wake    VDD     VSS  control_inv

* reset, held while disabled and while waking
xg1 RST   wake  ENB  RSTIB VDD VSS control_nor3
xi5 RSTIB RSTI  VDD VSS control_inv

* clamp phases, the first 20 ns of every reset
* RSTC lasts while a 40 fF MIM charges from twice the timer's copy of IBIAS;
* it falls at once with RSTI, so a short reset never ends inside the clamp.
* RSTM, which holds the Miller capacitor, ends after about 7 ns on a 15 fF
* ramp of its own, so that the capacitor takes its rest charge while QOUT is
* still clamped.
xpc RSTIB line_p RSTC VDD VSS control_phase side=4.3
xpm RSTIB line_p RSTM VDD VSS control_phase side=2.6
xi10 RSTM    RSTMB   VDD VSS control_inv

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
cw7 RSTC  VSS 5f
cw8 RSTM  VSS 5f
cw9 RSTMB VSS 5f

.ends control
