* ---------------------------------------------------------------------------
* charge_integrator.spice : switched-feedback integrator with baseline holder
* ---------------------------------------------------------------------------

.subckt charge_integrator SUM SENSE QOUT QSENSE VSUM VCL VBN VBP VBH RNG RNGB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VDD VSS

* ---------------------------------------------------------------------------
* Miller OTA
* ---------------------------------------------------------------------------

* input pair and tail
xm1  mirror  SENSE   tail   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ wide for gm at 12 uA
xm2  first   VSUM    tail   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ matches xm1
xm3  tail    VBP     VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=25   l=2    ad=7.25  as=7.25  pd=50.58 ps=50.58  $ 25 uA from VBP
xm4  mirror  mirror  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ short for a fast mirror pole
xm5  first   mirror  VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches xm4

* output stage
xm6  QOUT    first   VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ four times xm5, 50 uA
xm7  QOUT    drive   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ ten times xm8, sources 100 uA at 1.45 V
xm8  pbias   pbias   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sets the output quiescent current
xm9  pbias   VBN     VSS    VSS sky130_fd_pr__nfet_01v8     w=5    l=2    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 5 uA from VBN

* The output PMOS gate follows the first stage through xcx, so the stage can
* source several times its quiescent current. xrg restores the bias in about 0.5 us.
xcx  first  drive  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xrg  drive  pbias  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135.6

* compensation
* xrz was 3 um (about 1 kOhm): the reset, where the OTA follows with unity
* feedback and slews 0.9 V, rang 70 mV below VSUM at ss_hot and SUM was
* still 13 mV off at the release. 6 um moves the zero well into the left
* half plane and takes 4 to 9 mV off QOUT's error 100 ns after a release.
xrz  cut    zero   VSS sky130_fd_pr__res_high_po w=1 l=6
xcc  zero   QOUT   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* Feedback capacitors and reset
* ---------------------------------------------------------------------------

* fixed feedback unit
* The extracted wiring from SUM to QOUT and to the bank adds about 10 fF. The
* drawn unit was 72 fF while the SUM return sat on VBP, whose kick during a
* pulse added about 6% to the sensitive gain (design notes 30 and 35); with
* the return on VBH it is 66 fF, which centres the gain over the corners.
xcf  SUM    QOUT   sky130_fd_pr__cap_mim_m3_1 w=5.61 l=5.61                $ 66 fF, with 10 fF of its wiring

* bright range part, 1.15 pF, which with its wiring and the frame's edges
* makes 1.34 pF in all at tt. The frame was widened by 1% of the bright
* range's Cf once the input units' cascode had raised the copy's ratio at
* small charges by about 0.5%: that centres the bright gain's spread over the
* corners (a ratio of about 1.29, from the capacitance itself) in its window
* (design notes, Bright gain centred after the input cascode).
xcb  plate  QOUT   sky130_fd_pr__cap_mim_m3_1 w=24.02 l=24.02              $ drawn as a frame round xcf
xm10 plate   RNG     SUM    VSS sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ under 200 Ohm against 1.275 pF
xm11 plate   RNGB    QOUT   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ only holds the plate at QOUT
xm12 plate   RNG     QOUT   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long to limit leakage in the bright range

* Reset, first phase (RSTC): QOUT and SUM are clamped to VCL, and with them
* the bank, whose plate meets SUM in the bright range and QOUT in the
* sensitive one. 'first' sits on the mirror's diode, so the output stage
* stays near its rest and puts only its imbalance into the clamp. While QOUT
* falls (RSTM, the clamp's first 7 ns) the Miller capacitor's inner plate is
* clamped too and cut from 'first', which would otherwise be pulled to 50 mV
* and let the output PMOS source milliamperes into the clamp. The capacitor
* then takes its rest charge from 'first' while QOUT is still clamped.
xmc1 QOUT    RSTC    VCL    VSS sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ about 65 Ohm, QOUT and PEAK in 10 ns
xmc2 SUM     RSTC    VCL    VSS sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ takes the bank's 1.3 pC in the bright range
xmc3 first   RSTC    mirror VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ first stage balanced
xmc4 zero    RSTM    VCL    VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ Miller capacitor's 0.4 pC
xmc5 first   RSTMB   cut    VSS sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ a few hundred Ohm beside xrz's 12 kOhm at ss_cold

* reset, a transmission gate with half-size dummies on SUM
* At the start of a reset QOUT and SUM meet near 1.3 V, where the NMOS alone
* is off at 1.62 V, and a bright reset then lasted longer than 50 ns.
xm13 QOUT    RSTI    SUM    VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ about 1 kOhm, small charge
xm14 SUM     rstlate SUM    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xm13
xm17 QOUT    RSTIB   SUM    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ conducts near 1 V, where xm13 stops at 1.62 V
xm18 SUM     RSTI    SUM    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xm17, on after it

* The dummies take their gate from RSTI through a local inverter, so they turn
* on after the switches turn off. RSTIB leads RSTI at release, and dummies on
* RSTIB drew their charge through the closed switches and cancelled nothing.
xm15 rstlate RSTI    VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ 100 ps edge into ten dummies
xm16 rstlate RSTI    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ 100 ps edge into ten dummies

* ---------------------------------------------------------------------------
* Shunt, ten sections of 2.3 MOhm
* ---------------------------------------------------------------------------

xr1  SUM    tap1   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr2  tap1   tap2   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr3  tap2   tap3   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr4  tap3   tap4   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr5  tap4   tap5   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr6  tap5   tap6   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr7  tap6   tap7   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr8  tap7   tap8   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr9  tap8   tap9   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7
xr10 tap9   QOUT   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=311.7

* Every tap is tied to QOUT during reset, because the line's own capacitance
* keeps charge that a 50 ns reset through 23 MOhm cannot clear.
xs1  tap1    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs2  tap2    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs3  tap3    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs4  tap4    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs5  tap5    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs6  tap6    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs7  tap7    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs8  tap8    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap
xs9  tap9    RSTI    QOUT   VSS sky130_fd_pr__nfet_01v8     w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66  ps=2.66   $ takes 40% of its charge from the tap

* tap dummies
xd1  tap1    rstlate tap1   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs1
xd2  tap2    rstlate tap2   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs2
xd3  tap3    rstlate tap3   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs3
xd4  tap4    rstlate tap4   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs4
xd5  tap5    rstlate tap5   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs5
xd6  tap6    rstlate tap6   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs6
xd7  tap7    rstlate tap7   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs7
xd8  tap8    rstlate tap8   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs8
xd9  tap9    rstlate tap9   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ half of xs9

* ---------------------------------------------------------------------------
* Baseline holder
* ---------------------------------------------------------------------------

* Both inputs reach the holder pair through 10 MOhm, which keeps its 2 pF of
* gate capacitance off SUM and QOUT. The filter on SUM returns the charge it
* took during a pulse over 10 us, and 1 MOhm here gave a 20 mV tail after
* reset. The QSENSE side is bypassed during reset, so that the holder wakes
* with the present QOUT and not the last pulse.
xr11 QSENSE hsense VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1355
xr12 SUM    hsum   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1355
xh11 QSENSE  RSTI    hsense VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ settles 1 pF in 5 ns
xh12 QSENSE  RSTIB   hsense VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ passes QOUT above 1 V

* input pair and tail
xh1  hleft   hsense  htail  VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=16   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ lvt for the tail's headroom at ss_cold, area for offset
xh2  hright  hsum    htail  VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=16   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ matches xh1
xh3  htail   VBH     hstack VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ two in series, about 12 nA
xh4  hstack  VBH     VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ two in series, about 12 nA

* QSENSE side turned up
* xh6 copied 6% high with its drain at hturn, 0.56 V above xh5's, which was
* most of the holder's 1.9 mV of systematic offset; the cascode on htail
* keeps its drain within about 0.15 V of xh5's.
xh5  hleft   hleft   VSS    VSS sky130_fd_pr__nfet_01v8     w=16   l=16   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ area for matching
xh6  hcas    hleft   VSS    VSS sky130_fd_pr__nfet_01v8     w=16   l=16   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ equal copy of xh5
xh13 hturn   htail   hcas   VSS sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ holds xh6's drain near xh5's

* Both sides reach hold through one unit against a diode of sixteen equal
* units, which keeps the slow mirror nodes at the full branch current.
* Unequal widths and stacked units gave 10 to 40 mV of offset in weak inversion.
xp1  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp2  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp3  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp4  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp5  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp6  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp7  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp8  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp9  hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp10 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp11 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp12 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp13 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp14 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp15 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp16 hturn   hturn   VDD    VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit
xp17 hold    hturn   hpsrc  VDD sky130_fd_pr__pfet_01v8     w=6    l=16   ad=1.74  as=1.74  pd=12.58 ps=12.58  $ PMOS unit, 1/16 of the branch

xn1  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn2  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn3  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn4  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn5  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn6  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn7  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn8  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn9  hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn10 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn11 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn12 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn13 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn14 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn15 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn16 hright  hright  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit
xn17 hold    hright  hnsrc  VSS sky130_fd_pr__nfet_01v8     w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NMOS unit, 1/16 of the branch

* The freeze opens the sources of the two output units, so the hold node
* never meets a railed output node and takes no charge when the holder wakes.
xh7  hpsrc   FRZ     VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, drop under 0.1 mV
xh8  hnsrc   FRZB    VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, drop under 0.1 mV

* hold capacitor and current source into SUM
* xh9 sets the holder's crossover near 1 kHz (0.8 to 1.8 kHz over the
* corners), well below the bright range's pole, 1.35 pF against the 23 MOhm
* shunt near 5 kHz.
xh9  VDD     hold    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=240  l=20   ad=69.6  as=69.6  pd=480.58 ps=480.58 $ 30 pF, inverted at every corner
xh10 SUM     hold    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long for Vov near 0.5 V at 125 nA

* The estimated wire loads (10 fF on SUM, 20 fF on QOUT, 5 fF on first, drive
* and plate) are gone: the block is drawn, and its extraction carries them.

.ends charge_integrator
