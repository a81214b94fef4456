* ---------------------------------------------------------------------------
* peak_hold.spice : peak detector with hold capacitor
* ---------------------------------------------------------------------------

.subckt peak_hold QOUT SENSE PEAK VBN VBP RSTI RSTIB VDD VSS

* input pair and tail
xm1   drive  QOUT   tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 $ weak inversion, low Vgs
xm2   load   SENSE  tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 $ matches xm1
xmt   tail   vbk    VSS    VSS  sky130_fd_pr__nfet_01v8     w=50  l=2    ad=14.5  as=14.5  pd=100.6 ps=100.6 $ 50 uA from vbk

* The tail has a bias line of its own. Its drain follows QOUT down by 0.9 V
* in a reset and drops into triode, and on VBN that kicked the shared line by
* 15 mV, which moved the integrator's output-stage bias for microseconds.
xmkp  vbk    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=5   l=2    ad=1.45  as=1.45  pd=10.6  ps=10.6  $ 5 uA, as bias_gen's xmp5; off with VBP
xmkn  vbk    vbk    VSS    VSS  sky130_fd_pr__nfet_01v8     w=5   l=2    ad=1.45  as=1.45  pd=10.6  ps=10.6  $ VBN's diode density
xmkc  VSS    vbk    VSS    VSS  sky130_fd_pr__nfet_01v8     w=10  l=10   ad=2.9   as=2.9   pd=20.6  ps=20.6  $ about 1 pF, takes the tail's kick

* active load
xm3   load   load   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ wide, load sits near drive at rest
xm4   drive  load   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ matches xm3, saturated at ff_hot

* first mirror, lvt
xm5   drive  drive  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ low Vsg, small node capacitance
xm6   relay  drive  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1:1 copy

* second mirror, NMOS
xm7   relay  relay  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 50 uA, raises relay toward drive
xm9   charge relay  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1:1 copy, long against DIBL

* Charger on PEAK. Regular Vt keeps its hot leakage near 10 pA per um, where
* an lvt device would leak tens of nA and droop the hold in well under 1 us.
xm10  charge charge VDD    VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ charger unit, diode
xm11a PEAK   charge VDD    VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ k = 3, 130 uA peak
xm11b PEAK   charge VDD    VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ repeated unit
xm11c PEAK   charge VDD    VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ repeated unit

* Threshold currents. The bleed at relay and the pull-up at charge switch both
* mirrors off actively, so that no stored gate charge reaches PEAK when the
* input turns over, and the pull-up holds the charger gate at VDD in hold.
* The sink at drive gives part of that threshold back to leave a small dead
* zone. Each mirror copies at a drain voltage well above its diode's, so any
* DIBL in xm4, xm6 or xm9 turns the charger on early. xm3 and xm4 are wide,
* so that xm4 stays saturated where drive rests 0.2 V below VDD (ff_hot), and
* xm7 and xm9 are long, so that relay sits higher and xm9 copies nearly 1:1.
xmc   drive  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 uA, dead zone under 11 mV
xm8   relay  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4 uA bleed
xm12  charge VBP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4 uA pull-up

* Hold capacitor, 1.5 pF. At ss_cold the charger gate bottoms out before a
* 1.0 V pulse peaks, and a smaller capacitor lets PEAK catch up in time.
xch   PEAK   VSS    sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* reset
* A transmission gate, because the NMOS alone stops conducting while QOUT is
* still near 1 V at the start of a reset at ss_cold.
xmr   PEAK   RSTI   QOUT   VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ clears 1 V well inside 50 ns
xmrp  PEAK   RSTIB  QOUT   VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.25 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ upper half of the swing
xmq   drive  RSTIB  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ stops the charger in reset

* wire loads
cw1   PEAK   VSS    10f
cw2   drive  VSS    5f
cw3   relay  VSS    3f
cw4   charge VSS    5f

.ends peak_hold
