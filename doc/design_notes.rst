============
Design notes
============

Each design failure met while building the first whole chain is kept here,
with its cause and its fix. Figures come from schematic runs at tt, either
of the sign-off benches or of short decks around one block.

1. Unconnected NMOS bias line
=============================

The first bias_gen left VBN without a driver, so every NMOS current source
in the integrator and the shaper floated and the integrator's operating
point did not converge. VBN now comes from the IBIAS diode through a
200 kOhm xhigh_po resistor and a 2 pF MOS capacitor.

2. Measures evaluated twice
===========================

A deck that ran ``tran`` inside ``.control`` and also held netlist
``.meas ... param=`` lines printed each parameter twice, the second time as
``failed``, because ngspice evaluates the netlist measures again after the
control block. The gain and power decks now use a dot analysis and keep only
``set num_threads=1`` in ``.control``.

3. Vectors lost between runs
============================

The linearity deck computed the one-cell swing in the first transient's plot
and used it after the next ``tran``, where that plot is no longer current, so
every overvoltage came out empty. The swing is now kept in a ``set``
variable, which outlives the plot.

4. Anode loop unstable at idle
==============================

An error amplifier with a 40 uA tail and a 0.5 pF feed-forward capacitor
gave the anode loop about -7 degrees of margin at the 2 uA idle current and
rang after every pulse. The loop gain scales with the input device's gm,
which grows about 160 times from idle to 1 mA, so a fast amplifier that
suits a pulse is unstable at rest. The amplifier's tail is now 1.5 uA and a
4.1 pF capacitor from the anode to the common gate makes the input device a
capacitive diode above a few MHz. The input_loop bench gives 59, 89 and 94
degrees at 0, 60 uA and 1 mA.

5. Fast copy too slow for the comparator
========================================

With the stable anode loop, one cell's current reaches the fast copy spread
over about 100 ns, and the 20 kOhm load gave only 18 mV at F against the
40 mV threshold, so single cells raised no HIT. The load is now 80 kOhm of
xhigh_po and the high-pass capacitor was cut to 120 fF, because the load
resistor drives the CR and the time constant is Chp (RL + Rhp). A one-cell
burst now gives 79 mV at F in the sensitive range and 258 mV in the bright
range.

6. Holder frozen at a wrong level by the first reset
====================================================

A bench that held RST high from time zero solved the operating point with the
baseline holder frozen, so its hold node took an arbitrary value and QOUT
ran away at about 2 mV/ns after release. Benches now start with RST low, so
that the operating point settles the holder, and apply a power-on reset from
5 ns to 55 ns.

7. Peak hold starting high
==========================

The hold capacitor has no DC path at the operating point, and PEAK started
near 1.35 V, so the chain's first burst read 587 mV above the QOUT maximum.
The power-on reset of note 6 clears it.

8. Peak hold first cut
======================

Gate charge stored in the charger mirror reached PEAK when the input turned
over and overshot the hold. A bleed on the relay node and a pull-up on the
charger gate now turn both mirrors off actively, and the pull-up holds the
charger gate at VDD in hold. An lvt charger leaked tens of nA at 125 C, so
the charger is a regular-Vt device (droop 0.17 mV in 1 us at 125 C).

9. Integrator reset dummies
===========================

Dummies driven from RSTIB drew their charge through the reset switches,
which are still closed when RSTIB moves first at release, and cancelled
nothing. The dummies now take a local, later copy of RSTI. Every shunt tap
is also tied to QOUT during reset, because the line's own capacitance keeps
charge that a 50 ns reset through 23 MOhm cannot clear.

10. Baseline holder offset
==========================

Holder mirrors built from unequal widths and stacked units gave 10 to 40 mV
of offset in weak inversion. Both sides now reach the hold node through one
unit against a diode of sixteen equal units. A 1 MOhm filter on the holder's
SUM input left a 20 mV tail after reset, so both inputs go through 10 MOhm.

11. Phase margin above 180 degrees
==================================

The Middlebrook probe in the anode's SENSE wire leaves the local loop
through the feed-forward capacitor inside the measured loop, and its phase
rises instead of falling. The unwrapped margin then read 353 or 407 degrees.
The loop measurement now takes the margin modulo 360 into -180 to 180.

12. Microcell recovery measure
==============================

The SiPM check took its recovery time from the moment the junction voltage
equalled its own minimum, which the measure never finds once the tolerance
is tightened. It now takes the time constant from the 10% and 63% points of
the recharge (22.0 ns, 336.5 fC).

13. Slow anode recovery after a full-scale pulse
================================================

The error amplifier integrates while the anode sits above VAN during a
pulse. When the pulse ends, the common gate is left high, the input device
sinks more than the SiPM delivers, and the anode undershoots by about 25 mV
and returns over about 1 us. The integrator sees that as a negative tail:
QOUT drifts about 100 mV below its rest value after a sensitive reset, and a
reset 0.1 us after a full-scale pulse leaves 94 mV (sensitive) and 36 mV
(bright) at the read. A reset 2 us after the pulse reads 2 mV and 0.3 mV. A
faster amplifier cannot fix it without losing the idle margin of note 4, so
the fix needs a class-AB amplifier whose quiescent gm stays small. The rows
stayed on the pending list until the loop was rebuilt (note 14).

14. Anode loop rebuilt around a capacitive diode
================================================

The anode's recovery is set near idle, where the old input device ran at
2 uA and 57 uS, so no error amplifier could settle it within 150 ns without
losing its idle margin. The standing current is now 24 uA (16 PMOS units),
which puts the idle gm near 0.5 mS, and the ANODE-to-GATE capacitor is 7.2 pF,
about three times the mirror's gate, so that the input device works as a
diode at signal frequencies and the loop is first order at every current.
The 1.5 uA amplifier only sets the rest level. Most of Iq's copies are
returned, 0.8 of a unit at SUM and 14 units at FAST in the sensitive range.
At tt (schematic, scratch deck with the reset bench's timing) ANODE is within
3.2 mV (sensitive) and 5.2 mV (bright) of rest at the reset's release, and
the integrator reads -7.7 and +8.6 mV 100 ns after it. The crossover still
follows gm, from 15 MHz at idle to 158 MHz at 1 mA, with 87 to 93 degrees of
margin.

15. Returned standing current larger than the slow copy
=======================================================

The first return at SUM was one PMOS of w = 1.37 um against a single
w = 24 um Iq device. The narrow device carried 1.58 uA instead of 1.40 uA,
more than the slow copy's 1.54 uA, and the operating point settled with SUM
at 0.96 V, QOUT at 0 V and the holder off, because the holder can only
source. Iq is now built from the same w = 1.5 um units as the return, which
is one unit with a longer channel (0.8 of a unit), so that SUM always sees a
net sink of about 0.3 uA for the holder.

16. Untimed freeze gave a second operating point
================================================

With the freeze set by QOUT standing above the baseline, the operating point
settled with QOUT at VDD, SUM at 0.18 V and the holder frozen, because a
frozen hold node has no DC path and any hold voltage is a solution. The
freeze now lets go after about 30 us above the threshold, so at DC the holder
is always in its loop and the rest state has one solution.

17. Freeze comparator kicked SUM
================================

The freeze comparator first took SUM as its reference. When it trips, its
tail rises by about 0.4 V and pushes charge through the reference device's
gate into SUM, which the integrator read as a quarter of a one-cell pulse
(0.54 mV/fC against 0.73 without the comparator, gain bench at tt). The
reference is now VSUM, which the OTA holds SUM to, and the reference device
is half as large. The remaining kick moves VSUM by under 4 mV for about
30 ns and the sensitive gain by about 1%.

18. Extracted feedback capacitance
==================================

The drawn integrator added about 20 fF of wiring to the 85 fF unit (SUM's
exit over the dummies and the frame, Magic's edge capacitance of the plate)
and about 100 fF to the bank (the frame's strips, 66 fF from the plate to
QOUT), so the gain on the extracted core read 0.589 mV/fC and 41.9 uV/fC at
tt against 0.726 and 45.4 on the schematic. The drawn unit is now 62 fF
(5.4 um square) and the bank 562 um2, so that the totals are near 82 fF and
1.33 pF, the centres of the gain window. Because the wiring does not follow
the MIM's corners, the capacitor spread over corners also shrinks.

stay on the pending list.

19. Held peak above QOUT at ff_hot
==================================

The charger starts when the current in xm5 exceeds the threshold set by the
bleed at relay and the pull-up at charge, less the sink at drive. Every
mirror in that path copies at a drain voltage well above its diode's (xm4
against xm3, xm6 against xm5, xm9 against xm7). At ff_hot drive rests only
0.18 V below VDD, so xm4 leaves saturation and gives about 12% less than
xm3, while DIBL raises the copies of xm6 and xm9 1.6 and 1.2 times. The
charger then conducted until PEAK stood 30 mV above QOUT, against 1 mV at
tt, and the held peak read 38 mV high.

xm3 and xm4 are now four times wider, xm7 and xm9 twice as long at half the
width, and the sink is 2 uA. The charger now stops with PEAK between 11 mV
below and 2 mV above QOUT over the five corners, and the held peak is within
2.0 to 12.7 mV. Longer first-mirror devices (xm5,
xm6) tracked better still, but the load on drive cost 10 to 14 degrees of
loop margin. The wide load mirror in turn let the 1.0 V pulse at ss_cold
(QOUT at 1.52 V, charger gate at its floor) fall 35 mV short, so the hold
capacitor was cut from 2 pF to 1.5 pF. The droop stays under 0.25 mV in 1 us.
The peak_loop bench's sink follows the smaller capacitor (43 uA for a 0.5 V
rise in 20 ns), and the loop margin is 48 degrees at ff_hot.

20. Chain stopped by arrival jitter
===================================

With 2 ns rms jitter the chain bench stopped with 'timestep too small' at
101.4 ns at tt. The arrivals were drawn with agauss in a .param inside the
microcell, and ngspice draws such a parameter again at every use. Each
point of a trigger pulse therefore got its own time, and the first sensitive
cell's pulse rose from 96.3 ns to 101.4 ns and then stepped back to
100.8 ns. ngspice only warns about a PWL that runs backwards, and the step
failed at that point. The blamed node (the EN source of the bright front end)
played no part. The draw is now made once for each arrival, on the
microcell's instance line, so every pulse keeps its 10 ps edges and 300 ps
width. The SiPM check still reads 336.5 fC and 22.0 ns.

21. Holder margin at the real SUM sink
======================================

With the standing current's return at SUM, the holder sources the difference
between the slow copy and the return, 0.41 uA at tt on the extracted core
(1.83 uA against 1.41 uA). The holder's loop gain follows that current
through its output device, and its second pole was the 10 MOhm input filter
against the 600 um2 input pair, near 5 kHz, so the holder_loop bench gave
25 degrees once it ran with the real input mirror instead of a fixed 125 nA
sink. The input pair is now 64 um2 (still about 1 mV of offset at three
sigma by area), which moves that pole about ten times higher, the hold
capacitor is 10 pF, and the return is 0.87 of a unit. The bench gives 65 to
72 degrees at the five corners.

22. Reset switch line beside SUM
================================

On the drawn integrator, SUM's track ran beside rstlate, the gate line of the
reset dummies, with 3.7 fF between them. rstlate rises by VDD at every
reset's release and put about 7 fC on SUM, which read as an 88 mV step at
QOUT in the sensitive range (wake bench at tt, after the power-on reset). SUM
now runs between VSS and the OTA's mirror node. The move also took 4 fF from
SUM to the bank plate and about 5 fF more in all, so the drawn unit was set
to 72 fF (5.86 um square) for the same total.

23. Transient print step on the extracted core
==============================================

The long decks asked for a 0.1 ns step, which ngspice also takes as its
largest internal step, so every run took about 15,000 points whatever the
signal did. On the extracted core each point costs about five times what it
did on the schematic, and a 1.5 us run took over 12 minutes. The decks now
ask for 1 ns and keep reltol at 1e-4. The gain bench at tt read 0.77345 and
47.3475 against 0.77353 and 47.348 with the 0.1 ns step, in a sixth of the
time. The comparator, peak and droop decks keep their short steps.

Gain budget
===========

The charge gain is the slow copy's ratio over 16, times the share of the
charge that the anode loop and the shunt leave, over the feedback
capacitance: G = r/16 (1 - a)(1 - b) / Cf. The ``gain_budget`` bench
measures each term on its own block and compares their product with the gain
of the whole front end, measured as the gain bench measures it, in the same
run. Cf is the charge of a rectangle drawn from SUM of the integrator alone
over the QOUT step 70 to 130 ns after it starts. The rectangle is 1 ns wide in
the sensitive range and 10 ns in the bright range, where 1 ns pulled SUM
0.34 V below ground. The ballistic loss b is the shortfall of the QOUT peak
for the same charge with the SiPM's 22 ns decay. The ratio r is sixteen times
the slow copy's increment 100 to 150 ns after an anode step of 15 uA or
250 uA, with SLOW held at VSUM. The anode loss a is the slow-copy charge of a
two-cell burst in the front end, from 95 to 700 ns, that is missing against
r times the SiPM charge, so that r is not counted twice.

The table gives the terms at each corner from
``signoff sim signoff/okelo_pulse.toml gain_budget --corner CORNER --samples 0``
(extracted input mirror and integrator, the other blocks as schematics).

========================== ======= ======= ======= ======= =======
Term                       tt      ss_cold ss_hot  ff_cold ff_hot
========================== ======= ======= ======= ======= =======
Cf, sensitive (fF)         82.08   91.94   92.52   72.85   74.23
Cf, bright (fF)            1330    1505    1506    1168    1173
Ballistic, sensitive (%)   0.30    0.16    0.09    0.38    0.42
Ballistic, bright (%)      0.03    0.00    -0.03   0.05    0.05
Ratio, sensitive           1.019   1.017   1.019   1.020   1.020
Ratio, bright              0.989   0.990   0.979   0.993   0.979
Anode loss, sensitive (%)  1.70    1.68    1.82    1.77    2.68
Anode loss, bright (%)     -0.06   -0.05   -0.32   0.04    -0.10
Predicted (mV/fC)          0.761   0.679   0.675   0.857   0.832
Measured (mV/fC)           0.752   0.671   0.669   0.847   0.827
Closure, sensitive (%)     1.18    1.07    0.96    1.18    0.67
Predicted (uV/fC)          46.48   41.15   40.77   53.13   52.19
Measured (uV/fC)           46.46   41.13   40.75   53.10   52.16
Closure, bright (%)        0.05    0.05    0.05    0.05    0.05
========================== ======= ======= ======= ======= =======

The circuit's share is the product r (1 - a)(1 - b), which is 1 for an ideal
chain, and the MIM's share is the change of the gain that Cf alone makes
against tt, which is mostly the capacitor corner. Cf holds about 20 fF (sensitive) and 100 fF (bright) of extracted
wiring that does not follow the capacitor corner, so the MIM's share is a
little smaller than the capacitor's own spread. The table gives both shares in
percent of the nominal gain.

=========================== ======= ======= ======= ======= =======
Share (%)                   tt      ss_cold ss_hot  ff_cold ff_hot
=========================== ======= ======= ======= ======= =======
Circuit, sensitive          -0.1    -0.2    -0.1    -0.1    -1.2
Circuit, bright             -1.1    -0.9    -1.7    -0.7    -2.1
MIM against tt, sensitive   0       -10.7   -11.3   +12.7   +10.6
MIM against tt, bright      0       -11.6   -11.7   +13.9   +13.4
=========================== ======= ======= ======= ======= =======

The tables are from the sign-off run of the README (section 2). The
sensitive prediction lies within 0.67 to 1.18% of the measured gain and the
bright one within 0.05%, so both closure rows are met. An earlier run of
this bench, before the SUM return left VBP (design note 35), missed the
sensitive closure by up to 4.6%: the return then took a kick from VBP
during each pulse, which added to the front end's gain but to no block
term. The measured gains at tt equal the gain bench's (0.752 mV/fC and
46.46 uV/fC), so the probe in the slow copy's wire leaves the front end
undisturbed.

Shunt time constant
===================

ngspice drops the poly resistor's temperature coefficient, so the shunt's
time constant at the hot corners is worked by hand from the kit's model
(res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs, about -2.47e-3 /K with rs near
2 kOhm, and tc2 = 2.7e-6 /K2, about 25 C). The ten sections make 23 MOhm at
27 C. The table takes the resistor corner as 15% and the feedback
capacitance from the gain budget bench.

========== ============== ================ =========== ========
Corner     Resistor share Temperature term Cf (fF)     tau_f
========== ============== ================ =========== ========
ff_hot     0.85           0.780            72.2        1.10 us
ss_hot     1.15           0.780            89.4        1.84 us
tt         1.00           1.000            79.6        1.83 us
ss_cold    1.15           1.172            88.9        2.76 us
========== ============== ================ =========== ========

The shortest is 1.10 us at ff_hot, above the 1 us that the shunt must give,
with 10% to spare. The gain bench at ff_hot does not see the temperature
term. For a 22 ns recovery into a leaky integrator the peak falls short by
7.8% with 1.10 us and by 6.4% with the 1.41 us that ngspice simulates, so
the simulated gain at ff_hot is about 1.5% higher than the hand figure, on
the side where the window has the least room.

24. Operating point lost in a poly resistor
===========================================

On the extracted integrator, ngspice's first Newton solve of the operating
point at tt sent one xhigh_po segment's body to about 1e155 V and printed an
error before it went on to gmin stepping, which found the right point. The
error voids the run, so the gain, chain, noise, integrator loop and several
mismatch samples gave no value at tt. The configurations then set noopiter,
so the operating point started with gmin stepping. The gain bench's rest
level at tt moved by 0.07 mV.

noopiter was not enough: the clean-clone sign-off run still lost the
linearity and noise rows at tt, one holder-offset sample and one reset
mismatch sample to the same error. The log of the linearity run at tt shows
ngspice's dynamic gmin stepping failing at every one of the six operating
points, and at the sixth it sent a body to 3.7e240 V before the true gmin
stepping found the point. The configurations now also set gminsteps=0, so
that ngspice goes straight to source stepping. A copy of that run with only
this change found all six points with no error and gave 1.46% and 0.36%;
its operating point matches the earlier one within reltol (VSUM 60 uV).

25. Bias line slow to wake at ss_cold
=====================================

The wake bench failed at ss_cold: the one-cell bursts 2 us after EN rose
gave no right charge, and QOUT's rest stood 1.02 V (sensitive) and 204 mV
(bright) away from its level before EN fell. A copy of that run with the
bias lines probed showed VBP still 219 mV above its rest 0.8 us after EN
rose and 178 mV above it at 3 us, falling by about 40 mV a microsecond.
VBP's pass switch was a lone PMOS with its gate at VSS, passing 0.72 V,
which at ss_cold is about its threshold. With VBP high the SUM return
sourced too little, SUM sank, QOUT rose above the freeze threshold once the
wake reset ended, and the frozen holder could not bring it back. Both pass
switches are now transmission gates. The wake bench at ss_cold then passed
both bursts, with QOUT's rest within 31 mV (sensitive) and 0.7 mV (bright);
the sensitive rest is the release step of note 26.

26. Slow cascode holding the reset
==================================

reset_integrator_sensitive read 31.7 mV at tt with ANODE within 2.5 mV of
rest at the release, and the late reset (2 us after the burst) only
4.3 mV. A copy of the tt run with the bias lines and the slow copy probed
showed QOUT rising by 40 mV within 20 ns of the release. Doubling the
decoupling of VBP and VBN by 100 pF moved it only to 26 mV. The node that
moved was DS, the slow copy's cascode source: the cascode was regulated by
an lvt device whose 40 um2 gate sat on DS, and the reset's swing of SUM
(SUM rose to 1.07 V 10 ns into the reset, when the switch met QOUT) threw DS
46 mV down and left it 13 mV low at the release. DS then settled through
the cascode, taking about 0.4 pF times 13 mV, some 5 fC, from SUM.

The cascode's gate now comes from a replica stack (xmsr over xmsb as a
diode at VAN's density), so DS carries no large gate and follows SUM's
swing only through the cascode's output conductance, settling in about a
nanosecond. The same run with the extracted mirror rewired that way gave
7.1 mV sensitive and 9.0 mV bright at tt.

27. Bank cleared through the switch on SUM
==========================================

reset_integrator_bright read 114 mV at ss_cold, and still did with the peak
hold cleared to VSS (note 28). The bright feedback bank (1.33 pF) was
cleared only through the reset switch between SUM and QOUT, which is a 0.84
um transmission gate kept small for its charge on SUM in the sensitive
range; at ss_cold both its halves are near threshold at mid-supply. A
transmission gate across the bank's own plates (plate to QOUT, 4 um NMOS and
8 um PMOS) now clears it; in the bright range the bank's plate meets SUM
through the 5 um range switch, and in the sensitive range the plate stands
at QOUT, so the new switch puts no charge on SUM there. A copy of the
ss_cold reset run with the extracted integrator rewired that way (and the
earlier slow cascode) gave 5.7 mV for the bright integrator and 2.4 mV for
the bright held peak.

28. Overload at ss_cold
=======================

After three times full scale at ss_cold the overload bench's one-cell
bursts both failed (attempt 1). Probed, the OTA's first stage sat at the
rail ('first' at 10 mV) for the first 20 ns of the 50 ns reset, and QOUT
then slewed down at about 33 mV/ns, carrying the peak hold's 1.5 pF, which
its reset switch hangs on QOUT. At the release QOUT stood at 0.58 V and SUM
at 0.83 V; the OTA took QOUT below VSUM to pull SUM back, and QOUT rested
0.3 V low for microseconds, while PEAK kept the level it had at the release.

Attempt 2 cleared the peak hold to VSS instead of into QOUT. The overload
run at ss_cold then passed both bursts (gain errors -11.5% and -13.2%), but
the reset runs showed PEAK never returning to QOUT's rest: at rest the
detector's NMOS input pair sees QOUT near 0.46 V, its tail source sits in
triode about 7 mV above VSS, and the charger gives about 2 uA, so PEAK crept
up over microseconds (0.10 V at 95 ns, 0.35 V at 350 ns at ff_hot). That
leaves the held peak's rest undefined, and the change was not kept. The
bank's own reset switch of note 27 was kept; with it and the peak hold
cleared into QOUT the run at ss_cold still failed both bursts (held errors
+671 mV and +230 mV). The row stays listed. A detector whose input pair has
headroom at the rest level, or a peak reset in two phases (to VSS, then to
QOUT), would remove the hold from the OTA's load; neither is built.

29. Holder input bypass not kept
================================

After a reset 150 ns after a full-scale burst, QOUT drifts down by about
45 mV over the next microsecond at tt. The early reset reads near zero, the
late one (2 us after the second burst) about -7 mV against the rest before
the first burst. Part is the holder's offset: a reset sets QOUT equal to SUM
(switch drop aside), while the rest level is SUM plus the holder's offset
(7.5 mV at tt on the extracted core), which QOUT regains through the shunt
over about 2 us. The rest is the anode loop's tail: ANODE is still 2.5 mV
low 150 ns after the burst and recovers over microseconds, and the slow copy
sinks a few nA less meanwhile. A transmission gate that tied the holder's
SUM filter to its QOUT filter during the reset, so that both would start
equal at the release, made both readings 4.4 mV more negative and was not
kept.

30. SUM return on a kicked bias line
====================================

With the settled rest of note 33, QOUT still drifted by 50 to 110 mV/us for
about a microsecond after every release, even after the late reset, whose
ANODE stood within 0.05 mV of rest. A copy of the tt reset run with 0 V
sources in every branch that meets SUM (slow copy, SUM return, holder,
shunt, holder filter, reset switches, feedback capacitor, bank switch)
showed the SUM return (xmrs) sourcing 10 nA more after the late reset: its
gate was VBP, which the integrator's 25 uA tail kicks by about 1 mV in every
reset, and at the sensitive range's 82 fF each nA is 12 mV/us at QOUT. The
branch currents had to be averaged over time: ngspice's trapezoidal rule
made every capacitive branch alternate by tens of nA from one step to the
next, which read point by point looked like a 25 nA leak through the off
reset switch.

The return now takes VBH, as the Iq units do, so that it follows Iq, and a
PMOS switch on ENB (xmse, two 2 um fingers) turns it off with the copies,
since VBH stays alive while disabled. In the same probed run the return
then moved by 2 nA at the late reset, and QOUT 100 ns after it read within
1 mV of its later level.

31. Peak-hold tail kicking VBN
==============================

The probed runs of note 30 showed VBN 15 to 19 mV low after each reset and
high after each burst, recovering over microseconds. The peak hold's 50 uA
tail (w=50, l=2) hung on VBN: its drain follows QOUT down by 0.9 V in a
reset and enters triode, and its gate charge went into VBN's 2 pF. VBN also
biases the integrator's output stage (xm9 into the diode xm8), so 'pbias'
moved by up to 19 mV at ss_hot and the OTA's output current with it. The
tail now has a bias line of its own inside the peak hold (a 5 uA PMOS on
VBP into a diode at VBN's density, with about 1 pF), which also turns off
with VBP. In a copy of the ss_hot reset run VBN then stayed within 2.6 mV
and 'pbias' within 6 mV. The held-peak reset rows were met at every corner
in the next reset run (7.1 mV sensitive, 4.6 mV bright at ss_hot).

32. Reset ringing at the slow corners
=====================================

At ss_hot, after note 31, QOUT still read 29 mV low 100 ns after the early
reset. In a reset the OTA follows with unity feedback, slews QOUT and the
peak hold's 1.5 pF down by 0.9 V, undershoots by 70 mV 35 ns into the reset
and is still ringing at its end: SUM stood 13 mV above VSUM at the release,
and QOUT, whose SUM charge is then fixed, moved by that step times
(Cf + Csum)/Cf, about 2.7, as SUM returned. Copies of the ss_hot run with
the compensation resistor xrz at half, once and twice its 3 um gave 38, 29
and 20 mV at the early reading; xrz is now 6 um. The reset rows stay
listed: the loop in reset is not settled within 50 ns at the slow corners,
and the late reading stands 10 to 18 mV from rest at four corners (release
step and holder offset, note 29). A reset in two phases, with QOUT first
clamped near VSUM by a strong switch, or a peak hold cleared from its own
buffer, would take the slew out of the OTA; neither is built.

33. Reset bench read against an unsettled rest
==============================================

The reset bench read the rest 5 to 40 ns after the power-on reset, with the
first burst at 100 ns; in that window QOUT moved by about 0.1 V/us (VBN and
the output-stage bias recovering from the power-on reset, note 31). The
bursts now come 1 us after the power-on reset and the rest is read over the
last 95 ns before the first one. The run after notes 30 to 32
(signoff sim of the reset bench at five corners, extracted mirror and
integrator, schematic elsewhere) gave reset_integrator_sensitive 8.6 mV at
tt and 18.4 mV at ss_hot (four corners outside 10 mV), and
reset_integrator_bright 8.8 mV at tt and 12.5 mV at ff_hot.

The other benches that read a rest or judge a first burst had the same
fault and were moved with it: the wake bench read QOUT's rest before EN fell
65 to 140 ns after the power-on reset, and now 1 us after it, with EN, the
burst and its reset 1 us later; the chain's first burst came 45 ns after the
power-on reset and now comes 545 ns after it, the others 500 ns later; the
range bench reads its rests 1.35 us after the power-on reset instead of
0.35 us.

34. RANGE changed under a reset
===============================

The range bench (new) changes RANGE halfway through a 100 ns reset. Bright
to sensitive raised HIT 30 ns after the release for 67 ns without light, and
QOUT stood 28 mV above the settled sensitive rest 100 ns after the release
(tt, attempt 1). In the bright range the 15 fast units' cascode is off
(VCG pulled to VSS) and their returns are open; at the change the returns
turn on at once, while VCG recharges through 2 uA into about 1.2 pF of
diode and cascode gate, some 300 ns, so FAST sees the returns' 25 uA
unbalanced and the shaper fires. A VCG held just below conduction in the
bright range, or a HIT blanked until the fast path has settled, would
remove it; neither is built, and the rows are listed.

The sign-off run at commit ab9ecbf (make signoff, extracted mirror and
integrator, schematic elsewhere) ran the range bench at all five corners
before its rows were cut to tt, ss_cold and ff_hot to keep CI short. The
one-cell burst after the change passed both ways at every corner; QOUT's
rest after bright to sensitive read 35.0 mV at tt, 20.8 at ss_cold, 27.8 at
ss_hot, 40.3 at ff_cold and 50.4 at ff_hot; after sensitive to bright it
read 0.9 to 1.7 mV; and the change raised one HIT without light at every
corner.

35. Sensitive gain carried by a bias-line kick
==============================================

The sign-off run after note 30 read the sensitive gain 6% lower at every
corner (0.699 mV/fC at tt, 0.622 at ss_hot, below the window), with nothing
changed in the integrator's gain path. A copy of the tt gain run with the
SUM return put back on VBP gave 0.744 mV/fC, and with it on VBH 0.699. In
the same run VBP rose by 2 mV during a two-cell burst and relaxed over a
microsecond, while VBH moved by 0.05 mV: on VBP the return sourced tens of
nA less during each pulse, which the integrator counted as signal. The
feedback capacitors had been centred on a gain that held this error. The
drawn feedback unit is now 66 fF (5.61 um square) instead of 72 fF, which
gave 0.751 mV/fC at tt and 0.668 to 0.846 over the corners, and 46.5 uV/fC
and 40.7 to 53.1 in the bright range (signoff sim of the gain bench at five
corners, extracted mirror and integrator).

36. Step cap on the long transients
===================================

The long benches (reset, inl, chain, wake, range, overload, gain and
gain_budget) gave ngspice a print step of 1 ns and no maximum step, so the
step was capped at 1 ns and a 4.4 us reset run took 4,400 steps even where
nothing moved; the sign-off run took about 45 minutes of 8 cores. They now
cap the step at 4 ns; the truncation-error control still takes small steps
at every edge. A copy of the tt reset run took 211 s instead of 527 s, and
its figures moved by 0.4 mV (integrator, sensitive: 8.95 against 8.56 mV),
0.03 mV (integrator, bright) and 0.2 mV (held peak).

37. Digitizer logic: short HIT and a saturated count
====================================================

The first cut of the digitizer logic started its count on the synchronised
fall of HIT. In its testbench a HIT of 10 to 20 ns could fall between two
clock edges without ever being sampled high, so no count started and DONE
never rose. The count now also starts on the synchronised rise of STR while
HIT reads low; no clock edge fell inside such a HIT, so the count is still
right to within one clock. STR's synchroniser resets to 1, so a STR that is
already high at the release of the reset does not read as a rise.

The plan's review (design review, D9) showed that with an offset constant
taken off after saturation, an over-range pulse read as a valid code. WIDTH
now reads 255 whenever the counter saturated; the testbench's saturation
case with OFFSET = 3 expects 255 (logic bench, failures = 0).

38. Slow copy losing its ratio at full scale
============================================

At ss_hot the bright four-cell burst of the chain read -15.8% against -12.3%
for one cell. At 716 uA ANODE rose 0.31 V, and with it the input units'
drain, while the slow copy's drain, held under SUM by a cascode regulated
from a replica, fell towards its Vdsat as SUM dipped 95 mV; the copy's ratio
fell from 0.984 to 0.955. A copy that sinks from SUM at about 0.41 V cannot
follow a drain that rises to ANODE's 0.7 V. The input units now have a
cascode of their own (xmic, lvt, 256/0.5 um, its gate from a replica on VBH),
so that their drain DI rests a few millivolts under ANODE and rises only by
xmic's overdrive, and the copy sinks from SUM through a switch, with no
cascode. signoff sim of the chain at the five corners on the new circuit
(extracted mirror and integrator, schematic elsewhere) gave the bright
bursts below (gain error, one cell and four cells, in %).

=============  =======  =======  =======  =======  =======
Bright burst   tt       ss_cold  ss_hot   ff_cold  ff_hot
=============  =======  =======  =======  =======  =======
one cell       +0.7     -11.1    -11.2    +15.0    +14.1
four cells     -0.2     -11.8    -12.4    +14.0    +12.3
=============  =======  =======  =======  =======  =======

All six bursts passed at every corner, so function_corners is met. The four
cells still read 0.7 to 1.8 points below one cell, against the 1% aimed at.
Decks that measured the copy's current directly (a source in series with the
copy unit, bright range only) gave a ratio of 1.0047, 1.0061 and 1.0054 for
one cell and 0.9973, 0.9932 and 0.9893 for four cells at tt, ss_hot and
ff_hot. What is left is the two drains moving apart: in the same decks SUM
dips 88, 99 and 112 mV at the four cells' peak, down to 0.27 V at ff_hot,
where the copy unit carries about 86 uA with an overdrive near 0.25 V (by
hand), and DI rises by xmic's overdrive, 130 to 155 mV. Twice xmic's width
would take about 30% of DI's rise away (by hand) and leave SUM's dip;
the dip is the integrator's (pending, sum_excursion), and that is where the
rest of the loss is to be removed.

A second try in the same decks lowered DI instead, with xmcr sixteen times
wider, so that CGI fell by about 0.17 V: DI then stayed at 0.33 V (ss_hot)
and 0.30 V (ff_hot) through the pulse, but the input units left saturation
at the four cells' peak (about 94 uA a unit, an overdrive near 0.3 V), the
gate rose, and the copy's ratio went to 1.04, 1.06 and 1.19 for one, two
and four cells at ss_hot (1.21 at ff_hot). DI has no room below about 0.4 V
at full scale, and the copy, under SUM's dip, has already lost that room:
the units' width and SUM's dip set the loss, not the cascode's bias. The
replica was left as it was.

The copy now rests with its drain at SUM, 70 to 90 mV above DI, so its ratio
at small charges is about 0.5% above one. signoff sim of the gain bench at
ff_cold and ff_hot gave 53.88 and 53.41 uV/fC bright (at most 54.05) and
0.848 and 0.828 mV/fC sensitive, against 53.1 uV/fC and 0.847 mV/fC at
ff_cold in the clean-clone run on 81e5ec4: the bright row keeps 0.3% at
ff_cold. The same circuit's
input_loop bench at tt gave 89.4 degrees (88.0 before) and its noise bench
37 fC (37 before).

39. Wake-up timer on a fixed current
====================================

The wake-up reset was timed by 1.5 MOhm of xhigh_po into a 1 pF MIM, read by
an inverter, so its length followed the resistor's and the capacitor's
corners as well as the inverter's threshold. The wake bench now prints
release_us, the time from EN's rise at the pin to RSTI falling through
VDD/2 in the sensitive front end. With the RC timer it read 1.32 us at tt
and 1.94 us at ss_hot, where a burst 1.5 us after EN rose still met the
reset. ngspice drops the poly resistor's temperature coefficient, which
would have added about 0.3 us at ss_cold.

The capacitor (1.5 pF) is now charged by a copy of IBIAS and compared with
VDD/3 from a divider of three equal resistors, so the time goes as C VDD/(3 I)
and the MIM's high corner meets the low supply of the same corner. The copy
is taken from VBH by five devices of the reference's size in series and
carried into local NMOS and PMOS lines, and it is never switched. A source
on VBH switched at EN's rise kicked VBH by 13 mV, and a single narrow copy
read 11 to 37% above its ratio (short schematic decks of bias_gen and
control). While EN is low the capacitor is held at VSS and the reset stays
asserted. With EN tied high, the reset is still released at about 1 V of a
10 us supply ramp (short deck, tt). The same short decks put the release
0.94 to 1.10 us after EN at the five corners, where VBN and VBP settle
within 2 mV 0.45 to 0.86 us after EN, and 0.81 to 1.26 us with each process
corner taken at the other supply and at sf and fs.

The first divider was xhigh_po. With it the wake bench's operating point at
ss_cold failed in source stepping, and ngspice's fallback started the
sensitive QOUT at VDD, so one burst failed. The divider is now res_high_po,
which the kit models as a linear resistor, and every run below found its
operating point by source stepping.

The table gives the wake bench's figures before and after the change
(``signoff sim`` of the wake bench at each corner, extracted input mirror
and integrator, the other blocks as schematics).

=================================== ======= ======= ======= ======= =======
Figure                              tt      ss_cold ss_hot  ff_cold ff_hot
=================================== ======= ======= ======= ======= =======
Release (us), RC timer              1.316   1.674   1.937   0.909   1.007
Release (us), fixed current         0.998   1.082   1.039   0.945   0.944
Bursts passed, RC timer             2       2       2       2       2
Bursts passed, fixed current        2       2       2       2       2
Sensitive rest (mV), RC timer       34.30   9.38    0.87    68.52   7.40
Sensitive rest (mV), fixed current  52.19   26.85   22.34   68.54   17.86
Bright rest (mV), RC timer          0.87    0.67    1.23    5.29    1.70
Bright rest (mV), fixed current     2.91    1.45    0.21    5.71    0.73
=================================== ======= ======= ======= ======= =======

The sensitive rest reads higher because the release now comes earlier.
QOUT steps by about 10 mV at the release and then climbs by about 40 mV/us
at tt and 35 mV/us at ss_cold, on the same course whether the release comes
at 1.0 or 1.3 us, and the rest is read 1.9 us after EN rose. With the RC
timer at ss_hot the release fell inside that reading, so its 0.87 mV was
read under the reset. The climb is the release state of note 26 and is not
changed here. With the new timer the power bench at tt read 0.510 mW and
the chain bench at tt passed all six bursts.

40. Reset bench read against the operating point
================================================

The reset bench read the rest 1 us after a power-on reset (note 33), but a
reset's release error decays with the shunt (about 2 us sensitive, 30 us
bright), so that rest was itself 4.8 mV below QOUT's operating point at tt
and the early and late readings were compared with a level the circuit was
still leaving. The bench now has no power-on reset. Each range starts from
its operating point, the rest is QOUT's average over the 95 ns before the
first burst, and both QOUT and PEAK are read against it (PEAK has no DC
path, so its rest is QOUT's, and the first reset clears whatever it starts
at). The bursts keep their spacing, 1 us earlier, and the calibration run
ends 400 ns after its one cell, where the largest peak came 248 ns after it
(bright, ss_cold). signoff sim of the old and the new bench at tt and
ss_cold on the same circuit (extracted mirror and integrator, schematic
elsewhere) gave the figures below.

==============================  =======  =======  ===========  ===========
Figure (mV)                     tt, old  tt, new  ss_cold,     ss_cold,
                                                  old          new
==============================  =======  =======  ===========  ===========
reset.integrator_sensitive_mv   9.6      4.7      21.4         18.1
reset.integrator_bright_mv      8.9      10.6     7.0          9.5
reset.peak_sensitive_mv         1.4      4.6      5.9          2.3
reset.peak_bright_mv            1.8      5.3      1.4          4.4
==============================  =======  =======  ===========  ===========

Against the operating point the bright range misses at tt, as the rows'
meaning requires, and the held-peak rows, which before read PEAK against its
own level after the power-on reset, still hold. A run of the new bench at
ss_cold took 2.4 CPU-minutes against about 2.9 for the old one, and the tt run
with its ten mismatch samples took 27.8 CPU-minutes, four runs at a time. Sample
9 still stops with an ngspice value out of range.

41. Short EN pulse released the wake-up reset
=============================================

A review deck of bias_gen and control alone dropped EN for 2 to 20 ns after
the timer had charged. ENB emptied VBN within about 4 ns, but the 0.42 um
clear device left the 1.5 pF timing capacitor above VDD/3 (1.05 V at tt
after 6 ns, 0.81 V at ss_cold after 10 ns), so the reset was released about
1 ns after EN rose again, with VBN at 1 mV and VBP near VDD, and both HIT
outputs fired without light in a whole-chip deck at tt. The clear device is
now 5 um wide and empties the capacitor within about 2 ns. The same decks
with a 10 ns pulse at ss_cold, an 18 ns pulse at ss_cold and a 4 ns pulse at
tt released the reset 1.10, 1.10 and 1.01 us after EN rose again, as after a
long disable.

42. Operating point check lost with its vectors, and one lost in the fallback
=============================================================================

The reset bench's check that its full-scale run starts from the calibration
run's operating point (design review, section 9, W4) compared
vectors of the first run after ``reset`` had dropped them, so ngspice printed
an error and the clean-clone run on 7d0603e lost every reset row at every
corner. The calibration's rest is now kept as a variable across the
``reset``; signoff sim of the reset bench at tt then gave 4.6 mV and 10.7 mV
(integrator, sensitive and bright) and 4.8 and 5.3 mV (held peak).

The same run lost both linearity rows at ff_hot: on the largest of the six
points (95% of full scale, the cathode at its highest) source stepping
failed, and ngspice's fallback, a transient of its own that ends after
10 us, left QOUT at VDD with the holder frozen, inside the freeze's 30 us
limit, so the point's swing read 0.2 mV. The failure is the same on a deck
that runs that point alone. A longer fallback (``optran`` with 300 us) still
ended with QOUT at VDD, and a fixed source stepping (srcsteps=20) failed as
well. A ``.nodeset`` that starts QOUT and PEAK near their rest found the
point, with the rest within 6 uV of the other points'. The linearity deck
now has it; the other decks, whose operating points were all found in that
run, are left as they were.

43. Bright gain centred after the input cascode
===============================================

The input units' cascode (note 38) leaves the slow copy's drain, SUM, 70 to
90 mV above the input units' drain at rest, so the copy's ratio at small
charges rose by about 0.5%. The clean-clone run on 0f63871 gave gain_bright
53.88 uV/fC at ff_cold against its 54.05 limit, the chain's one-cell bright
burst read +15.0% at ff_cold (a burst passes within 15%), and ``make
records`` on the same commit failed the overload bench's bright cell at
ff_cold with +15.6%. The bright range's capacitance alone spans a ratio of
about 1.29 over the corners against the window's 1.353, so its spread is
fixed and only its centre can move. The bank's frame is now 5.02 um wide
instead of 4.97 um (6.7 um2 more, xcb 24.02 um square in the schematic),
about 1.1% more bright capacitance by hand. charge_integrator's own sign-off
(DRC, LVS, extraction and its loop) passed. signoff sim of the gain bench
gave 53.31 uV/fC at ff_cold and 41.14 at ss_hot (53.88 and 41.57 before),
and the chain bench at the five corners passed every burst, with the bright
one-cell burst at +13.7% (ff_cold) and the four-cell burst at -13.3%
(ss_hot) at the window's two ends. The sensitive range does not use the
bank and kept its figures (0.848 and 0.670 mV/fC).

The same change reordered the devices of the extracted integrator (its
capacitors now come at other places in Magic's netlist), so each mismatch
sample draws its deviations onto other devices. In the clean-clone run on
688c80a the ten reset mismatch samples read 4.0 to 9.9 mV, where the run on
0f63871 gave 1.8 to 11.2 mV and an earlier one 7.4 to 12.7 mV: the row is
met in this run by 0.1 mV, a new draw rather than a better circuit, and the
holder's offset reads 7.0 mV at three sigma (7.7 before).

44. Clamp phase with the Miller capacitor on 'first'
====================================================

The reset in two phases (design review, section 12) first parked the OTA by
shorting 'first' to the mirror's diode and 'drive' to 'pbias' while QOUT and
SUM were clamped to VCL. In a scratch copy of the reset deck (tt, sensitive
range, schematic cells) QOUT's fall of 0.9 V pulled 'first' to 50 mV through
the Miller capacitor, 'drive' followed through xcx to 0.69 V, and the output
PMOS sourced milliamperes into the clamp: VCL rose to 0.64 V, and SUM with
it. The Miller capacitor's inner plate ('zero') is now clamped to VCL while
QOUT falls, and cut from 'first' by a switch in series with xrz (xmc5), so
the capacitor's 0.4 pC goes to VCL; 'drive' is left on its bias. In the same
deck 'first' then stayed within 30 mV of its rest and VCL rose by 0.1 V.

45. Miller capacitor's recharge at the end of the clamp
=======================================================

With the Miller capacitor held for the whole clamp phase, it took its rest
charge (0.25 V across it) from 'first' in the second phase, and QOUT jumped
by 30 mV (tt) and 85 mV (ss_hot) as the clamp opened, leaving the second
phase too short at ss_hot. The capacitor is now held only while QOUT falls
(RSTM), so that it recharges while QOUT is still clamped. With RSTM ending on
a low-threshold inverter of the clamp's ramp (14 ns of 23 at ss_hot) the
recharge still ran into the second phase on the extracted integrator; RSTM
now has a ramp of its own (15 fF, about 7 ns). A copy of the ss_hot reset
deck with the extracted integrator then put SUM 1.1 mV from its rest at the
release, against 4.3 mV before. In the same deck VCL, a diode at 20 uA on
10 pF, still stood 61 mV above its rest at the end of the first phase, which
the second phase had to remove; at 80 uA (a diode four times as wide) it
stood 27 mV above, and the idle power rose from 0.51 to 0.66 mW.

46. Tap dummies over-compensating
=================================

At the release the tap switches (0.84 um) and their half-size dummies left
tap5 11.2 mV above the shunt's line (scratch deck, tt, schematic); without
the dummies it went 47.6 mV below. The switch gives about 40% of its channel
charge to the tap, against the half that a half-size dummy cancels, and the
dummy cannot be narrower than 0.42 um. The tap switches are now 1.04 um, and
tap5 ends 2.4 mV above its line in the same deck.

47. Holder offset: xh6's drain and the pair
===========================================

The operating point of the holder loop deck (tt) showed the systematic part
of the holder's offset: xh6, the copy of xh5 that turns the QSENSE side up,
carried 6% more than xh5 because its drain sat at hturn, 0.56 V above xh5's,
and xn17 2.1% more than its diode units for the same reason; the net 4% was
1.9 mV at the input. An NMOS cascode on htail (xh13) now holds xh6's drain
near xh5's. The design review's first row showed that a regular-Vt pair has
no tail headroom at ss_cold, so the pair stays lvt at 16/16 um, and the
mirror units are twice as wide, xh5 and xh6 twice as large. signoff sim of
the holder_loop bench at tt (30 samples, schematic) gave, for the offset's
mean and sigma: 2.14 and 2.09 mV before, 2.06 and 1.48 mV with the larger
pair, -0.65 and 1.79 mV with the pair and the cascode, and 0.35 and 1.51 mV
with the larger mirrors too (phase margin 72.4 degrees before and 58.2
after). With four times the unit area instead the sigma was 1.41 mV and the
margin 48.6 degrees. The cascode leaves a systematic part of -1.8 to +1.5 mV
over the five corners (schematic, nominal).

48. Operating point of the integrator's own loop deck
=====================================================

After the clamp switches were drawn, the loop deck of the drawn integrator
gave no margin at tt: ngspice's dynamic gmin stepping failed on the deck's
last operating point (sensitive range, QOUT at the top), and the fallback
found a point where the OTA stood saturated, so the loop gain never reached
one. A fresh operating point at the same conditions was sane. The
integrator's configuration now finds its operating points by source
stepping, as the front end's does. In the same run the series switch xmc5
(2 um) gave 47.3 degrees at ss_cold against 55; at 8 um it gives 64.9 to
73.2 degrees over the five corners.

49. Control lines beside SUM and the taps in the drawn integrator
=================================================================

The first drawing of the two-phase reset read 24.8 mV at tt 100 ns after
the early release and fell 53 mV over the following microsecond (signoff sim
of the reset bench, extracted integrator). Moving the holder's devices out
of the nmos row had left rstlate's track beside tap1's, 2.27 fF, which put
about 4 fC on the shunt at each release. rstlate no longer has a track in
that row (its inverter stands in the holder's NMOS row). The holder row's
SUM track also ran next to the pmos row's FRZ track (0.36 fF); SUM now lies
next to VDD there and pbias is the pmos row's top track. The extracted
couplings from RSTI, RSTIB, rstlate, FRZ, FRZB, RSTC, RSTM and RSTMB to SUM,
the taps and the bank's plate are now 0.16 fF or less each.

50. Drift after the release from the slow copy
==============================================

With the two-phase reset, QOUT still drifted 10 to 20 mV over the
microsecond after the early release, but only after a burst: a copy of the
reset deck without the burst stayed within 1 to 4 mV of rest (ss_hot and
tt). A copy with 0 V sources in every branch at SUM (ss_hot, schematic)
showed the slow copy sinking 8.3 nA above its rest in the 50 ns after the
release and 1.4 nA below it for the rest of the microsecond, while the
shunt, the holder's filter and its source, the clamp and the reset switch
each moved by 0.3 nA or less. The anode loop is still recovering from the
full-scale burst then (ANODE 2 mV low at tt, 12 mV in the bright range), and
the slow copy follows it.

51. Operating points of the block decks
=======================================

The first sign-off run with the clamp switches lost four operating points.
In the integrator's own loop deck (integrator_loop) at ss_cold, source
stepping failed on the first point and ngspice's fallback left the loop with
no gain at low frequency; the model's deck found the sensitive integrator
with QOUT at VDD and SUM at 11 mV at ss_cold (model_gain_sensitive 99.996%);
and one point of the linearity deck at ff_hot gave no swing. Copies of the
model's deck at ss_cold found the right point when either the QOUT and SUM
clamps or the 'first' and Miller clamps were left out, and by dynamic gmin
stepping with all of them in; a fresh operating point of the loop deck at
the same conditions was sane. The two block decks now find their points by
dynamic gmin stepping, and the loop deck starts its search with RSTC and
RSTM low and QOUT and SUM near rest, takes the sensitive top point first
and resets the circuit between points: with dynamic gmin stepping alone the
top point, found after another point's, still failed at ff_cold. The
linearity and reset decks also start the holder's two filtered inputs near
rest, which gave all twelve points of the linearity deck at ff_hot. Written
as three .nodeset lines, the fourth point failed again in the sign-off run;
with the same nodes on one .nodeset line with continuations, a copy of that
run by hand found all twelve points, but the next sign-off run lost the same
point again, and a copy of its deck run by hand did not (the sign-off run's
first point also differed from the hand run's by 12 uV, so the two runs do
not take the same path). Source stepping failed there with a singular
matrix at a node inside the holder's SUM filter, a chain of xhigh_po
segments. The front end's configuration now adds rshunt = 1e12 Ohm, a
conductance from every node to ground that removes the singularity; it
draws 1.4 pA from PEAK at 1.4 V, 0.001 mV/us on the hold capacitor. signoff
sim of the linearity bench at ff_hot then found all twelve points.

52. Reset spike in the anode current
====================================

The chain bench at ff_cold found four bursts in the sensitive range's anode
current instead of three. At each reset's start the clamp lifts VCL, and SUM
with it, by 0.1 to 0.2 V, which reaches the anode through the slow copy and
its common gate as a spike of 3 to 7 uA for about 0.3 ns; at ff_cold one
spike passed the burst detector's level, a twentieth of the largest current.
A spike of a femtocoulomb is no light, so a rise that carries less than a
tenth of a microcell (30 fC) in the 20 ns after it is no longer taken for a
burst, with a test of both. A first rule, a rise that falls back within
2 ns, lost the one-cell burst after the overload in ``make records``: at a
twentieth of the overload's peak that burst's current stands above the level
for less than 2 ns.

53. Hit comparator at the top of VTH's range
============================================

The comparator bench ran VTH at 50 mV alone. Read also with VTH at 0.5 V,
F stepped through 68 kOhm, the regular-Vt input pair gave 17.05 ns at
ss_cold, 13.72 ns at tt and 11.37 ns at ff, both at 1.62 V and -40 C
(signoff sim, schematic). The pair's sources stood near 1.6 V there, so the
lvt tail left saturation and Y slewed on what current was left.

An lvt pair keeps the sources near 1.3 V at ss_cold, but three limits then
meet. With VTH at 50 mV at 125 C the pair's sources fall to about 0.7 V,
and the load's diode X must stay a Vdsat below them, so the load is a wide
lvt device near weak inversion. In the kit's mismatch the lvt PMOS has 10.9
mV um against 5.9 for the regular one, and a load in weak inversion reaches
the input with 1.5 to 2 times its own Vt mismatch, so both need area. The
load's width then loads Y, whose swing from rest to the inverter's trip is
most of the delay. A fixed inverter trips outside Y's range at the hot
corners, because X moves by about 0.1 V over the corners and the inverter's
threshold does not follow it. Copies of the comparator bench at tt, the four
sign-off extremes, tt and ff at 1.62 V and -40 C, ff at 1.62 V and 125 C and
ss at 1.98 V and -40 C gave the steps below, with the offset from signoff
sim of the offset bench at tt.

* An lvt pair with the old load and inverter met the top, but with VTH at
  50 mV HIT never rose at 125 C.
* A 20/0.7 um pair, a 20/0.25 um lvt load and an inverter whose pull-up is
  starved from VBP, with its NMOS at the load's density so that it trips
  near X, gave 3.6 to 5.8 ns but 8.9 mV offset sigma. A 16 times larger
  load in the same deck gave 4.1 mV, so the small load carried most of it.
* A 24/1 um pair on a 20/1 um load gave 4.4 mV and up to 10.7 ns at
  ss_hot. Wide, short pairs gave less offset but put the pair in triode at
  125 C with VTH at 50 mV, 6 to 15 mV of systematic offset.
* The built circuit has a 48/0.7 um pair, a 48/0.5 um load, both folded in
  four fingers, and a 60 uA tail: 4.03 mV offset sigma, 7.6 ns at most over
  those corners with VTH at 50 mV and at 0.5 V, and within 1.8 mV of
  systematic offset at the sign-off corners (2.8 mV at ff, 1.62 V, 125 C).
  The power row reads 0.631 mW at tt after a reset (design note 55), and
  the chain's one-cell F pulse at tt is 12% smaller from the pair's input
  capacitance.

With EN low the starved pull-up is off, and YB drifted from 1.8 to 1.48 V
in 200 us at tt on leakage, on its way to raising HIT. A PMOS on ENI now
holds YB at VDD while EN is low.

The change was reviewed before it landed, with decks of the reviewer's own
(design review, section 11). The pair's input capacitance, 54 to 68 fF
against 20 to 29 fF before, divides the shaper's 120 fF: copies of the
chain bench with the old and the new comparator gave a one-cell F pulse of
193 and 169 mV at tt, 198 and 175 mV at ss_hot and 109 and 92 mV at
ff_hot in the sensitive range, against VTH at 40 mV, and every burst of the
chain passed at those corners and at ss_cold, ff_cold and ff at 1.62 V and
125 C. After EN rises the comparator stays slow until VBP has recharged:
in the reviewer's deck at ss_cold a step of F gave no HIT in the first
0.15 us and 30 ns or more of delay up to 0.3 us, all within the 0.95 to
1.09 us for which the wake-up timer holds the reset.

54. False operating point in the extracted shunt
================================================

The first sign-off run with the new comparator lost the gain rows at ff_hot
and in two mismatch samples, the chain at ff_hot, one reset mismatch sample
and the model at ff_hot, none of them for a reason of the circuit. Source
stepping either failed (ff_hot, where the transient fallback then settled in
a wrong state) or ended in a false solution with the shunt's inner nodes of
the extracted integrator near 1e8 V. Each xhigh_po body is a resistor whose
voltage coefficient turns it negative at a few hundred volts, so that at
large voltages it carries a nearly constant current. Two such segments in
series with rshunt's 1e-12 S at the node between them form a solution far
from the real one. Which decks fall into it changes with any change to the
netlist: six variants of the comparator lost one to five of the 35 gain,
chain and reset decks, the old comparator lost none, and pivrel = 0.1 or
klu moved the losses to other decks.

The configuration's rshunt is now 1e13 Ohm, which moves the false solution
ten times further out. Copies of the operating points of the front end's
sign-off decks (131 runs, every bench but the comparator, offset, sipm and
logic ones) with the new comparator all completed source stepping with no
node above 30 V. With the old
comparator and 1e13 one gain sample out of 61 decks still fell into it, so
the value is chosen for this netlist and stays fragile. The integrator's
own loop deck, which has no comparator and finds its points by dynamic gmin
stepping, lost its tt and ff_cold points under 1e13 (the loop gain never
crossed 1), so it keeps 1e12 by an option line of its own and finds the
same points as before (87.4 and 68.5 degrees at tt). At tt the reset rows
moved by 0.2 mV or less and the gains by under 0.01%. gmin = 1e-11 also found every point,
but moved reset_distance_sensitive from 14.0 to 8.9 mV, a change of the
circuit's leakage and not of the solver, and was not kept. The records',
crossings' and start-up configurations keep their own options and were not
run again with the new comparator.

55. Idle power set by the held peak
===================================

The power row read 0.679 mW at tt with rshunt at 1e12 and 0.712 mW with
1e13 on the same circuit. The operating point had left PEAK at 0.66 V in
one run and 1.29 V in the other, since a held peak has no DC value, and
the peak detector's tail current followed it. The power bench now pulses
RST for 100 ns before it reads the supply from 1 to 2 us, and gives
0.631 mW at tt with either value of rshunt (copies of the bench, schematic
with the extracted core).

56. Baseline holder margin in the bright range
==============================================

The holder_loop bench ran only the sensitive range, and its 49.6 to 60.0
degrees were that range's. Run in both ranges (signoff sim, drawn
integrator), the bright loop gave 29.6 degrees at tt, 22.8 at ss_cold and
42.1 at ff_hot, with the crossover near 3 kHz. Below its pole the
integrator turns the holder's current into QOUT through the shunt alone, so
the holder's crossover is the same in both ranges; in the bright range
1.35 pF against the 23 MOhm shunt puts that pole near 5 kHz, beside the
crossover, and in the sensitive range the 84 fF puts it near 80 kHz. A
scratch harness of the bench with the schematic integrator (about 5 degrees
more than the drawn one) placed the rest of the phase: a 2.5 MOhm filter on
the QSENSE side instead of 10 MOhm gave 4 to 5 degrees, the SUM filter none,
and the hold capacitor set the crossover. With 20, 25 and 30 pF the worst
bright figure over the five corners and tt at 1.98 V and -40 C was 49.5,
56.3 and 61.2 degrees at typical resistance and capacitance. xh9 is now
30 pF, as twelve 20 um fingers in a row of their own, since 40 um fingers
left the middle of the diffusion over 15 um from the ring's taps (Magic's
LU.3). On the drawn integrator the bench gives 64.9 degrees at tt, 60.2 at
ss_cold, 63.2 at ff_cold, 67.8 at ss_hot and 72.1 at ff_hot in the bright
range, and 59.8 to 74.3 over the 30 mismatch samples at tt.

The holder's slew onto its capacitor is three times slower, so the start-up
from a supply ramp is longer; its record now runs 40 ms instead of 10 ms,
and make startup on 8a974d2 gives QOUT within 10 mV of its final value
21.0 ms (tt) and 25.8 ms (ss_cold) after the ramp, against 7.1 and 8.7 ms
with 10 pF.

The holder's offset, the reset rows and the wake rows at tt, ss_hot, ff_hot
and ff_cold (signoff sim of the reset and wake benches) moved by at most
0.9 mV: wake_rest_sensitive reads 14.2 mV at ff_cold against 13.4 before
(14.3 in the clean-clone run on e708af1).

In the same bench, three of the 30 mismatch samples at tt read a dead loop
once the capacitor was larger. Each AC run found its operating point from
the state that the run before it left, and source stepping from there
ended in the false solution of note 54, with SUM at 2.86 V. The bench now
clears that state with reset before each AC run. The other loop decks were
not checked for the same effect.

57. Operating point of a gain mismatch sample
=============================================

The clean-clone run after the 30 pF hold capacitor (note 56) lost the gain
rows in mismatch sample 8 at tt: 0.0001 mV/fC and 0.12 uV/fC. Source
stepping had failed, and ngspice's transient fallback, 10 us long, had
ended with QOUT at VDD, the freeze on and the hold node at 1.44 V, a state
that the freeze's 30 us and the holder's slew keep for milliseconds and
that is not the circuit's operating point. The same deck with only an op
command in place of the transient found the right point, so the two
analyses' operating points take different paths. A scratch harness reran
the first analysis's operating point of the run's 121 front-end and block
decks (every bench but the comparator, offset, sipm, model and logic ones,
each cut to one time step): with the configuration's options only that
sample failed; without noopiter 13 failed, with rshunt at 1e14 three and
with dynamic gmin stepping 41. The front end's bench wrapper now gives
QOUT and the hold node as nodesets, 0.45 V and 0.5 V, and all 121 found
their points with no node above 30 V and no QOUT above 1.5 V. On a
two-node latch a nodeset inside a subcircuit chose the latch's state when
direct iteration ran, and did not when noopiter sent ngspice straight to
source stepping, so how the nodeset acts here was not shown; as in note
54, which decks fall into a false point can change with the netlist.

58. Operating point of a reset mismatch sample
==============================================

With the nodesets of note 57, the clean-clone run on d9a1dff found every
gain sample, but the reset bench's full-scale run of mismatch sample 8 at
tt, whose operating point is found a second time after the calibration,
failed source stepping and started from QOUT at VDD; the bench's own check
flagged it and the row had no value. A scratch harness that cut every
deck's runs to one time step no longer showed that failure, so it does not
predict such cases. Copies of the whole deck found the right point with
gmin at 1e-11 or 1e-15 S or rshunt at 1e12 Ohm. The reset bench now makes
the full-scale run once more, with gmin at 1e-15 S, when its rest differs
from the calibration's by over 1 mV, and keeps its check after that; a
copy of that sample's deck then read a rest within 0.04 mV of the
calibration's and 2.5 mV on the sensitive reset row. Runs whose first
attempt finds the right point are unchanged. In the clean-clone run on
e708af1 only that sample took the second attempt, and read 2.53 mV.
