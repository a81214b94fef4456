* ---------------------------------------------------------------------------
* bias_gen.spice : bias currents and reference voltages
* ---------------------------------------------------------------------------

.subckt bias_gen IBIAS ENI ENB VBN VBP VBH VAN VSUM VCL VDD VSS

* NMOS reference, 1 uA per um of width at L = 2 um
xmn0  IBIAS IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 5 uA from the pin

* PMOS reference, never powered down
* VBH feeds the baseline holder, VAN and VSUM, which stay alive while EN is
* low so that the anode and the hold node wake up at their rest levels.
xmn1  VBHD  IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ copy of the 5 uA
xmp1  VBHD  VBHD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 1 uA per um at L = 2
xrbh  VBHD  VBH   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=30                                    $ 200 kOhm
xcbh  VDD   VBH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=20   l=10   ad=5.8  as=5.8  pd=40.6 ps=40.6  $ 2 pF

* Gated lines carry only gates. A poly RC filters each, so that a drain kick
* in one block is absorbed by the line's own capacitor. Each has a diode of
* its own, so that recharging a line on wake-up never disturbs VBH, and a
* pass switch opens the resistor before the line is pulled to its rail.
* The pass switches are transmission gates: a lone PMOS passing VBP (0.72 V
* at ss_cold) was barely on with its gate at VSS, and VBP was still 170 mV
* high 1.8 us after EN rose.
xmp4  VBND  VBH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 5 uA
xmn4  VBND  VBND  VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ same density as xmn0
xmsn  VBND  ENI   VBNF VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xmsm  VBND  ENB   VBNF VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass, PMOS half
xrbn  VBNF  VBN   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=7.5                                   $ 50 kOhm, 0.1 us to wake
xcbn  VSS   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=20   l=10   ad=5.8  as=5.8  pd=40.6 ps=40.6  $ 2 pF
xmnd  VBN   ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ power down

xmn5  VBPD  IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ copy of the 5 uA
xmp5  VBPD  VBPD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ same density as xmp1
xmsp  VBPD  ENB   VBPF VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xmsq  VBPD  ENI   VBPF VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass, NMOS half
xrbp  VBPF  VBP   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=7.5                                   $ 50 kOhm, 0.1 us to wake
xcbp  VDD   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=20   l=10   ad=5.8  as=5.8  pd=40.6 ps=40.6  $ 2 pF
xmpd  VBP   ENI   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ power down

* VSUM, the Vgs of an lvt diode at 2.5 uA
xmp2  VSUM  VBH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2.5  l=2    ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 2.5 uA
xmn2  VSUM  VSUM  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 0.46 V at tt
xcsum VSUM  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          $ 1.8 pF

* VCL, the reset's clamp level
* A copy of VSUM that takes the charge of a reset: thirty-two of VSUM's
* diodes at the same density, on 10 pF. The clamp's dump of about 2.4 pC
* lifts it by some 50 mV, and it returns with C n kT/q over its current,
* about 7 ns at 80 uA; at 20 uA it still stood 60 mV high at the end of the
* first phase at ss_hot. The second phase takes out what is left against
* VSUM. Never switched, like VSUM.
xmp6  VCL   VBH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=80   l=2    ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 80 uA
xmn6  VCL   VCL   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=512  l=1    ad=148.5 as=148.5 pd=1025 ps=1025 $ xmn2's density
xccl  VDD   VCL   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=80   l=20   ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 10 pF

* VAN, the same diode at a fifth of the density
xmp3  VAN   VBH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2    ad=0.36 as=0.36 pd=3.08 ps=3.08  $ 1.25 uA
xmn3  VAN   VAN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=40   l=1    ad=11.6 as=11.6 pd=80.6 ps=80.6  $ 0.39 V at tt
xcvan VAN   VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                          $ 0.8 pF

* wire loads
cw1   VBN   VSS   20f
cw2   VBP   VSS   20f
cw3   VSUM  VSS   30f
cw4   VAN   VSS   20f
cw5   VBH   VSS   20f
cw6   VCL   VSS   20f

.ends bias_gen
