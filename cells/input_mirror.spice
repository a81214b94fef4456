* ---------------------------------------------------------------------------
* input_mirror.spice : regulated anode input with slow and fast copies
* ---------------------------------------------------------------------------

.subckt input_mirror ANODE SENSE SLOW FAST VAN VBN VBP VBH RNG RNGB ENI ENB VDD VSS

* input device, 16 units
* Units sit in weak inversion at idle and must still sink 1 mA at ss_cold
* with the gate below the error amplifier's ceiling.
xmi1    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi2    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi3    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi4    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi5    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi6    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi7    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi8    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi9    DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi10   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi11   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi12   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi13   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi14   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi15   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmi16   DI     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit

* input cascode
* The units' drain DI is kept near VAN by their own cascode, so that it sits
* where the slow copy's drain can follow. ANODE rises 0.3 V at full scale and
* SUM dips by 0.1 to 0.15 V, and the copy lost 3 to 5% when its drain stayed
* near Vdsat while the input units' drain rode up with ANODE. DI rests a few
* mV under ANODE and falls towards SUM's dip at the bright range's largest
* currents. The bias stays on VBH, because the anode loop runs while disabled.
xmic    ANODE  CGI    DI     VSS  sky130_fd_pr__nfet_01v8_lvt w=256   l=0.5  ad=74.24  as=74.24  pd=512.58 ps=512.58  $ 32 fingers
xmcr    CGI    CGI    DR     VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ sets DI near VAN
xmcb    DR     DR     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=40    l=1    ad=11.6   as=11.6   pd=80.58  ps=80.58  $ VAN density
xmcp    CGI    VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25  l=2    ad=0.3625 as=0.3625 pd=3.08   ps=3.08   $ 1.25 uA

* slow copy, one unit of sixteen
* The copy sinks from SUM through a switch only. A cascode under SUM would
* need its own Vdsat below SUM's dip, which leaves the unit below its knee at
* ff_hot, so the copy's drain is SUM itself and DI is brought down to it.
xms1    DS     GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmsc    SLOW   ENI    DS     VSS  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ off while disabled

* fast copy, x1 sensitive and x1/16 bright
xmfa1   DFA    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb1   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb2   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb3   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb4   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb5   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb6   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb7   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb8   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb9   DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb10  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb11  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb12  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb13  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb14  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfb15  DFB    GATE   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit
xmfca   FAST   VCF    DFA    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ fast cascode
xmfcb   FAST   VCG    DFB    VSS  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58  $ fast cascode

* fast cascode bias
* The 15-unit cascode is turned off in the bright range.
xmbp1   VCF    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 2 uA
xmbc1   VCF    VCF    VRF    VSS  sky130_fd_pr__nfet_01v8_lvt w=64    l=0.5  ad=18.56  as=18.56  pd=128.58 ps=128.58  $ idle density
xmbd1   VRF    VRF    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=64    l=1    ad=18.56  as=18.56  pd=128.58 ps=128.58  $ VAN density
xmbs2   SW2    RNG    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ range switch
xmbp2   VCG    VBP    SW2    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 2 uA
xmbc2   VCG    VCG    VRG    VSS  sky130_fd_pr__nfet_01v8_lvt w=64    l=0.5  ad=18.56  as=18.56  pd=128.58 ps=128.58  $ idle density
xmbd2   VRG    VRG    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=64    l=1    ad=18.56  as=18.56  pd=128.58 ps=128.58  $ VAN density
xmbr2   VCG    RNG    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58  $ off in bright range

* anode servo
* The input device works as a diode through xcc1 at signal frequencies, so the
* anode's conductance is gm times Cc/(Cc + Cgate) and the loop is first order
* at every current. The amplifier only sets the rest level against VAN. It is
* kept slow, because whatever it integrates during a pulse comes back as an
* anode tail after the pulse.
xmat    TAIL   VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ 1.5 uA
xmaa    MIR    SENSE  TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ weak inversion
xmab    GATE   VAN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches xmaa
xmam    MIR    MIR    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load
xman    GATE   MIR    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches xmam
xcc1    SENSE  GATE   sky130_fd_pr__cap_mim_m3_1 w=60 l=60                                                          $ 7.2 pF, three times the gate

* standing current
* Iq of 28 uA (the narrow units carry 1.7 uA each) keeps the input device's
* idle gm near 0.5 mS, which sets the anode's recovery after a pulse. Most of
* its copies are returned, so that SUM and the shaper see about 0.3 uA and
* 3.5 uA of it. The SUM return is a slightly longer unit, because the holder can
* only source and must see a net sink at SUM whatever the mismatch of the 1/16
* copy. A larger sink raises the holder's loop gain and costs its margin.
xmq1    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq2    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq3    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq4    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq5    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq6    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq7    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq8    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq9    ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq10   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq11   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq12   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq13   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq14   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq15   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmq16   ANODE  VBH    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
* The SUM return takes VBH, as the Iq units do, so that it follows Iq and not
* VBP: a reset kicks VBP by about 1 mV through the integrator's tail, and on
* VBP the return moved 10 nA, which at the sensitive range's 82 fF drifted
* QOUT by 100 mV/us after every release. xmse turns it off with the copies.
xmrs    SLOW   VBH    SRS    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2.3  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ 0.87 of a unit into SUM
xmse1   SRS    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ power down, under 1 mV at 1.5 uA
xmse2   SRS    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ second finger
xmrf1   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf2   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf3   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf4   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf5   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf6   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf7   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf8   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf9   FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf10  FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf11  FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf12  FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf13  FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmrf14  FAST   VBP    SWF    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ Iq unit
xmsf    SWF    RNG    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ sensitive range only

* power down
* The anode loop (Iq, the servo and the input cascode, on VBH) stays on while
* disabled, so that ANODE stays at VAN and xcc1 keeps its charge. Only the
* copies' switch and cascodes and the returns are turned off.
xmdf    VCF    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmdh    VCG    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends input_mirror
