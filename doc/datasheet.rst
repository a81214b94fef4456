=====================================
okelo-pulse SiPM front end, datasheet
=====================================

1. Description
==============

okelo-pulse is a SiPM current front end on SKY130 for an underwater optical
receiver. For each optical pulse it gives the integrated charge (QOUT), the
held peak of that charge (PEAK) and a hit bit (HIT). A regulated NMOS mirror
holds the anode near VAN and makes two copies of its current; its input
units have a cascode of their own, so that the slow copy, which sinks from
SUM, keeps its ratio at full scale. The fast copy is
shaped by a 20 ns CR high-pass and compared with VTH. The slow copy, scaled
1/16, is integrated on a switched MIM feedback capacitor (84 fF in effect in
the sensitive range, 1.35 pF in the bright range) with a poly shunt and a
baseline holder, and a peak detector holds the integrator's maximum until
RST, which clears both in two phases (section 10). The charge gain reads
0.747 mV/fC at tt in the sensitive range (four microcells full scale; 0.665
to 0.839 mV/fC over the corners) and 46.6 uV/fC in the bright range (64
microcells; 41.1 to 53.3 uV/fC), against the specification's centres of
0.76 mV/fC and 47 uV/fC (section 4, the clean-clone run on e708af1).

::

 ANODE ─► input_mirror ──fast copy──► fast_shaper ──F──► hit_comparator ──► HIT
          └──slow copy x1/16──► SUM ─► charge_integrator ──QOUT──► peak_hold ──► PEAK
 IBIAS ─► bias_gen      EN, RST, RANGE ─► control ─► every block
 HIT ─► pulse_width logic (CLK) ─► WIDTH[7:0], DONE      (ramp stretcher not built)

2. Pins
=======

The analog pins of the top cell ``okelo_pulse`` and the pins of the
digitizer logic ``pulse_width`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Pin
     - Direction
     - Function
   * - ANODE
     - in
     - SiPM anode current, sunk, held near 0.39 V
   * - IBIAS
     - in
     - 5 uA bias current, sunk
   * - VTH
     - in
     - hit threshold, 40 mV to 0.5 V above VSS
   * - RANGE
     - in, static
     - 0 sensitive, 1 bright, changed only while RST is high
   * - EN
     - in, static
     - 0 powers down the shaper, the comparator, the integrator's OTA and
       the peak detector, and holds both resets; the anode loop with its
       28 uA standing current, VAN, VSUM, VCL with its 80 uA clamp, the
       holder's bias and the wake-up timer's divider and comparator stay on,
       and no bench reads the supply current with EN low. After EN rises the
       reset is held for 0.95 to 1.09 us (wake bench, five corners, EN low
       for 1 us); after a longer EN-low the frozen holder's node drifts on
       leakage, and a burst fails until the holder has settled as after a
       power-up (section 11)
   * - RST
     - in
     - 1 clears the integrator, the peak hold (in two phases, section 10)
       and the digitizer logic, at least 50 ns; assert it once after
       power-up, since with EN tied high the wake-up timer follows VDD and
       does not hold the reset. After power-up QOUT and PEAK read charge
       right only once the baseline holder has settled (section 11); a
       burst before then fails, and RST pulses during that time make it
       longer, since each freezes the holder
   * - QOUT
     - out
     - integrator output, rest near 0.46 V, 1 V full scale
   * - PEAK
     - out
     - held maximum of QOUT, reset to QOUT
   * - HIT
     - out
     - high while the shaped fast copy is above VTH; the wake-up hold does
       not gate it, and it can rise once without light while the reset is
       held after EN rises (wake bench), so it is valid only once the hold
       has ended
   * - CLK
     - in
     - 50 MHz clock of the digitizer logic
   * - WIDTH[7:0]
     - out
     - HIT's width in counts of 0.625 ns, valid while DONE is high
   * - DONE
     - out
     - high from the end of a measurement until RST
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

3. Operating conditions
=======================

The sign-off corners are listed below. A row of section 4 is run at every
one of them unless its limit names fewer (the main function at typical alone,
the power at tt, the mismatch samples at tt, and the logic rows, which no
corner reaches), and a row marked open misses at one corner or more.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C

The bench supplies IBIAS through 10 MOhm and 1 pF and VTH (40 mV in the chain
bench) through 10 kOhm and 1 pF. QOUT is loaded with 0.5 pF, PEAK with
0.2 pF and HIT with 20 fF.

4. Electrical characteristics
=============================

The table gives each row's limit and its minimum, typical and maximum over
the corners (and over the mismatch samples where a row has them). A bench
that contains input_mirror or charge_integrator simulates them from Magic's
extraction of their layout, and every other block from its schematic with
junction areas and estimated wire loads; the Source column says which. Rows marked open stand in ``signoff/pending``
with their reasons (section 9).

.. include:: datasheet_figures.rst

peak_loop_pm is read while the peak detector tracks a 0.5 V rise in 20 ns,
43 uA of charging current into its hold capacitor and load; no bench reads
it at smaller currents. holder_loop_pm is the lesser of the baseline
holder's two margins, one for each range: in the same run the sensitive
range gives 76.6 degrees at tt and 74.7 (ss_cold) to 79.5 degrees (ff_hot),
and the bright range 64.9 degrees at tt and 60.2 (ss_cold) to 72.1 degrees
(ff_hot), on the extracted integrator. Its 30 pF hold capacitor keeps the
crossover below the bright range's integrator pole, 1.35 pF against the
23 MOhm shunt near 5 kHz (design note 56).

The sensitive range's feedback capacitance is 83.6 fF at tt in the model
bench (extracted core, 74.6 to 93.8 fF over the corners): 66.4 fF of MIM,
which the kit's cap corner moves, and about 17.2 fF of extracted wiring,
plate edge and the reset clamp's junction on SUM, which no corner moves. A
10% error in that part would move Cf by 2.1% and the charge gain by as much
the other way, so the gain rows' margins (1.5% for the bright range at
ff_cold, the tightest) are bounded by the wiring's own spread, which the kit
does not model.

The logic rows come from the ``logic`` and ``logic_flow`` benches, which run
once. The flow's slow corner is the kit's ss Liberty at 100 C and 1.60 V and
its fast corner the ff Liberty at -40 C and 1.95 V, the nearest the kit
gives to the specification's corners.

5. Typical curves
=================

The curves are drawn by ``doc/plots.py`` from the same sign-off run.

.. image:: chain_tt.png

The chain bench at tt: one, two and four cells in each range with 2 ns
arrival jitter, each followed by RST.

.. image:: gain_corners.png

The charge gain of the two-cell burst at each corner, against the
specification's window in each range.

.. image:: inl_tt.png

The integral nonlinearity of six charges from 5% to 95% of full scale at tt,
in both ranges.

.. image:: peak_error.png

The held peak against QOUT's maximum for pulses of 0.2 to 1.0 V at each
corner.

.. image:: comparator_delay.png

The hit comparator's delay against overdrive at each corner, with VTH at
50 mV and at 0.5 V, F stepped from rest through 68 kOhm (the shaper's output
impedance near 10 MHz).

.. image:: noise_tt.png

The largest contributions to the noise at QOUT in the sensitive range at tt,
from .noise. The input mirror's two input devices carry nearly all of it,
because the anode's recovery needs their standing current (noise charge is
a stretch row and gates nothing).

6. Drawn core
=============

input_mirror and charge_integrator are drawn by ``layout/okelo_core.py``.
The feedback unit sits in the centre of a 3 x 3 array of dummies inside a
frame of four plates that form the bright range's part, and the mirror's
units are interdigitated with dummies. The reset's clamp switches stand in
the integrator's NMOS row, and its control lines keep away from SUM, the
shunt's taps and the bank's plate (0.16 fF or less from any of them to any
of those nodes in the extraction). Each block has zero DRC errors in
KLayout and Magic and matches its schematic in netgen, and its own
configuration holds its loop's phase margin on the extraction. The DRC runs
are the kit's rule decks without the antenna rules, which were not run. The
baseline holder's 30 pF hold capacitor is a row of its own at the top of
the integrator, twelve 20 um fingers, so that every point of its diffusion
stays within reach of the ring's taps; the integrator is 401 x 225 um.

.. image:: layout_charge_integrator.png

.. image:: layout_input_mirror.png

7. Pulse-width digitizer
========================

HIT's width is to be stretched onto a ramp capacitor that charges while HIT
is high and discharges 32 times slower afterwards, while the logic counts
CLK over the discharge, so one count is 0.625 ns of HIT's width. The logic
(``rtl/pulse_width.sv``) synchronises HIT, the stretcher's comparator output
and the release of RST through two flip-flops each, counts while the
discharge runs, saturates at 255, loads WIDTH and raises DONE when the
discharge ends, and holds both until RST. Its testbench and reset test run
in Icarus (``logic`` bench), and it goes through the stock OpenROAD flow on
sky130hd (``logic_flow`` bench).

The ramp stretcher and its comparator are not built. The review of their
plan (design review, section 7) found that the planned self-biased
comparator's delay at the discharge's slope of about 0.15 mV/ns moves by
8.6 counts over the corners and that the 32:1 ratio follows two bias lines,
so the stretcher needs a preamplifier biased by a fixed current or a
calibration from CLK before it is built. The chain bench therefore does not
run the digitizer yet, and the stretcher and the chain's WIDTH check stand
in ``signoff/pending``.

8. Model and its agreement
==========================

``okelo_pulse/model.py`` computes the charge gain at QOUT's peak as

    gain = (ratio / 16) x (1 - anode loss) x kept share / Cf

where Cf and the shunt's time constant come from the integrator alone, the
copy's ratio from the mirror alone under an anode step, the anode loss from
the mirror alone under the two-cell burst, and the kept share from that
burst's anode current seen through the shunt's decay. The ``model`` bench
runs those block benches and the gain bench on the same corner's netlists
and prints the model's error against the transistors. The table below gives
the model bench's figures at every corner in the clean-clone ``.ci/run`` on
commit e708af1 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12

   * - Corner
     - Cf sens. (fF)
     - Shunt tau (us)
     - Model (mV/fC)
     - Transistors (mV/fC)
     - Error sens. (%)
     - Error bright (%)
   * - tt
     - 83.6
     - 3.94
     - 0.743
     - 0.747
     - 0.48
     - 1.36
   * - ss_cold
     - 93.3
     - 6.23
     - 0.673
     - 0.668
     - 0.63
     - 1.24
   * - ss_hot
     - 93.8
     - 6.18
     - 0.667
     - 0.665
     - 0.28
     - 1.53
   * - ff_cold
     - 74.6
     - 2.39
     - 0.822
     - 0.839
     - 2.01
     - 1.24
   * - ff_hot
     - 75.9
     - 2.35
     - 0.799
     - 0.818
     - 2.35
     - 1.52

The model does not yet compute the comparator's offset, the mirror's
mismatch, the droop or the noise, and the long records (linearity over 200
charges, the gain under a pulse train, pile-up against rate) are not made.
Both stand in ``signoff/pending``.

9. Figures not met
==================

Every row that is not met, and every part not yet built, stands in
``signoff/pending`` with its best figure, the number of attempts and its
reason. In the sign-off run of section 4 the main ones are the bright
range's level 100 ns after a reset 150 ns after a full-scale pulse (10.4 mV
at tt, up to 15.8 mV at ff_hot), QOUT's distance from its rest over the
microsecond after that reset (up to 20.1 mV sensitive and 16.3 mV bright),
both set by the anode loop's recovery from the pulse rather than by the
reset (section 10), QOUT's rest after wake-up (up to 18.5 mV at ss_hot,
sensitive), the holder's offset (5.00 mV at three sigma against 5 mV) and
the digitizer's stretcher. The sensitive range's level after a reset is met
at every corner (4.0 to 9.2 mV) and over the ten mismatch samples (2.5 to
5.6 mV). The records run outside CI (``doc/records.rst``) adds QOUT's rest and one
false hit after RANGE changed to sensitive under a reset, and the gain
budget's deck, which loses its operating point at ss_cold. The bright four-cell burst
reads 0.8 to 2.0 points below the one-cell burst (design note 38) and
passes at every corner.

10. Reset
=========

RST, at least 50 ns long, clears the integrator and the peak hold in two
phases. For the reset's first 18 to 23 ns (RSTC, timed by a 40 fF capacitor
charged from a copy of IBIAS) QOUT, SUM and the bright range's bank are
clamped to VCL, a copy of VSUM that takes the reset's charge (an lvt diode
at VSUM's density and 80 uA, on 10 pF), and PEAK is cleared onto the clamped
QOUT. Meanwhile the OTA's first stage sits on its mirror's diode, and the
Miller capacitor's inner plate is clamped while QOUT falls (RSTM, about
7 ns), so the output stage stays near its rest and puts only its imbalance
into the clamp. For the rest of the reset only the small switches between
SUM and QOUT, on the shunt's taps, on PEAK and on the holder's QOUT input
stay closed, and the OTA settles QOUT, SUM and PEAK in unity feedback from
VCL's level to VSUM plus its own offset. A reset leaves QOUT at SUM, while
QOUT's rest is SUM plus the holder's offset, which QOUT regains through the
shunt.

A reset with no pulse before it leaves QOUT within 4 mV of its rest from
100 ns to 1 us after the release (copies of the reset deck at tt and ss_hot,
extracted integrator). A reset 150 ns after a full-scale pulse is released
while the anode loop is still recovering from it: ANODE is 2 mV low in the
sensitive range and 11 to 13 mV low in the bright range 250 ns after the
pulse, and the slow copy follows it, so QOUT moves by up to 20 mV over the
following microsecond (design note 50; section 9). A reset 2 us after the
pulse reads within 3 mV of rest in the bright range at every corner.

11. Wake-up
===========

After EN rises the internal reset is held by a timer that charges 1.5 pF
from a copy of IBIAS up to VDD/3. The wake bench holds EN low for 1 us and
gives the release 1.00 us after EN at tt and 0.95 (ff_hot) to 1.09 us
(ss_cold) over the corners (own row wake_release, at most 1.5 us), and a
two-cell burst 2 us after EN passes at every corner. At ss_cold VBP still
stands 13.9 mV above its rest at the release and is within 1 mV about
1.8 us after EN (a review deck; pending, wake_settled), so a burst is best
sent 2 us after EN. Those 2 us hold only after an EN-low as short as the
one that was run. While EN is low the reset is held, so the baseline
holder is frozen and its node has no DC path; after a longer EN-low that
node drifts on leakage, and a burst fails until the holder has settled as
after a power-up. The hold does not gate HIT: in the wake bench of the
run of section 4, HIT rises once without light 0.2 to 0.6 us after EN
rises, inside the hold, at every corner and in both ranges, so HIT is
valid only once the hold has ended.

With EN tied high the timer follows VDD during a supply ramp and does not
hold the reset: RST must be asserted once after power-up. The holder's node
starts near VDD and reaches its rest at the holder's slew onto its 30 pF,
so QOUT and PEAK read charge right only once the holder has settled: in the
start-up record (section 12, ``doc/startup.rst``) QOUT comes within 10 mV of
its final value 21.0 ms (tt) and 25.8 ms (ss_cold) after the ramp. A burst
before then fails, and RST pulses during that time make it longer, since
the reset freezes the holder while it lasts and QOUT above its threshold
then keeps it frozen for up to about 30 us (``signoff/pending``,
supply_ramp_startup).

12. Records made outside CI
===========================

The project's own rows whose benches cost more than they guard run outside
CI, by ``make records`` (``doc/records.rst``, generated from the run, misses
included). The table gives their worst figure over the five corners in the
run on commit 50819141bf43 (extracted core, other blocks schematic), with
the holder's earlier 10 pF hold capacitor; it was not run again for the
30 pF one.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 12

   * - Row
     - Limit
     - Worst figure
     - State
   * - range_function (one cell 900 ns after RANGE changed under a reset)
     - at least 2
     - 2 at every corner
     - met
   * - range_rest_sensitive (QOUT's rest after a change to sensitive)
     - at most 10 mV
     - 51.5 mV (ff_hot), 18.5 at best (ss_cold)
     - open
   * - range_rest_bright
     - at most 10 mV
     - 2.3 mV (ss_hot)
     - met
   * - range_false_hits
     - at most 0
     - 1 at every corner
     - open
   * - overload_recovery (one cell 500 ns after three times full scale)
     - at least 2
     - 2 at every corner
     - met
   * - gain_budget_closure_sensitive
     - at most 3%
     - 92.5% (ss_cold, operating point lost), 0.65% at the other corners
     - open
   * - gain_budget_closure_bright
     - at most 3%
     - 196.9% (ss_cold, operating point lost), 0.032% at the other corners
     - open

``doc/startup.rst`` (``make startup``) holds the start-up from a supply
ramp, made at commit 8a974d26648c with this circuit (the front-end wrapper's
nodesets and the reset bench's second attempt came after it).
``doc/crossings.rst`` (``make crossings``) holds the block benches at the
corner crossings, made on an earlier circuit at commit fddd0368884a, as it
says, and not run again for this one; its decks have not run with the
reset's clamp switches or the 30 pF hold capacitor.
