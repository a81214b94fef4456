* ---------------------------------------------------------------------------
* bias_gen.spice : bias currents and reference voltages
* ---------------------------------------------------------------------------

.subckt bias_gen IBIAS ENI ENB VBN VBP VBH VAN VSUM VDD VSS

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

.ends bias_gen
