=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The table below keeps each finding
with its severity, the fix that went into the plan, and the bench that
covers it with what the bench showed. Results in this section are from the
first chain's sign-off run on the schematic, before the anode loop was
rebuilt, unless a row names section 8's run; the current figures are in the
README (section 2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and result
   * - 1
     - Peak detector with an NMOS common-source charger: in hold the OTA
       output cannot fall far enough to turn the charger off, and PEAK runs
       toward VDD.
     - serious
     - The OTA output current feeds a diode-connected lvt PMOS mirrored onto
       the hold by a common-source PMOS; in hold the OTA output rises to VDD
       and the mirror carries nothing.
     - droop bench at 125 C after a 1.0 V pulse: 0.17 mV in 1 us at tt, and
       the DC check of the charger's gate in hold at PEAK = VB + 1.0 V
       (charger_vsg_mv) reads 0.006 mV; peak bench 5.5 mV at tt.
   * - 2
     - Unused bank plates held at VSUM push 1.275 pC into the VSUM line,
       close a positive loop through the OTA reference, and the PEAK reset
       to VSUM dumps up to 2 pC into it.
     - serious
     - In the sensitive range both plates go to QOUT through a transmission
       gate; PEAK resets to QOUT while QOUT is held at SUM; VSUM feeds only
       gates and is decoupled.
     - reset bench prints VSUM's deviation in the 100 ns after release
       (vsum_sensitive_mv, vsum_bright_mv, 1.8 and 1.5 mV at tt);
       integrator_loop keeps bias_gen's VSUM: 84 and 68 degrees at tt.
   * - 3
     - Plain flipped voltage follower at ff_hot: the input device's idle Vgs
       falls below VAN plus a Vdsat and the anode impedance rises to about
       13 kOhm.
     - serious
     - Error amplifier compares ANODE with VAN and drives the common gate;
       copies are cascoded at the input device's Vds.
     - input_loop at every corner, worst of 0, 60 uA and 1 mA: 58.8 degrees
       at tt; chain single-cell bursts at every corner (function_corners).
   * - 4
     - gain_bright with the bank built from 85 fF units misses at cap high.
     - serious
     - Switched 1.275 pF as large plates; mirror systematic error under 1%.
     - gain bench in both ranges at every corner, on the extracted core:
       41.1 (ss_hot) to 53.3 (ff_cold) uV/fC over the corners (section 8's run).
   * - 5
     - Integrator output stage budgeted at 60 uA cannot carry the bright
       full-scale slope and its load.
     - serious
     - Output stage sources at least 100 uA at 1.45 V through a capacitively
       driven PMOS; the bank no longer loads the sensitive range.
     - reset bench prints SUM's excursion during the bright full-scale
       burst (sum_excursion_bright_mv): 84 mV at tt, over the 20 mV that the
       plan allows, so it is listed; inl_bright 1.09% at tt.
   * - 6
     - Fast path as a PMOS fold inverts the signal and HIT never fires.
     - major
     - Diode-connected PMOS on the fast copy, mirrored into RL.
     - chain bursts in both ranges: one HIT edge on each of the six bursts
       at tt.
   * - 7
     - A transparent HIT behind a 20 ns CR gives two edges for bursts
       spread over 30 ns.
     - major
     - Bursts fixed at 0/6 ns and 0/4/8/12 ns with VTH 40 mV.
     - chain bench: one edge on each burst at tt.
   * - 8
     - Baseline holder winds up during long resets or while disabled.
     - major
     - Holder frozen while RST is high or EN is low.
     - holder_loop 56 degrees at tt in the first chain's run; the wake bench
       is built (section 3, finding 12); the model's pulse-train record is
       not made yet (pending, pulse_train_holder).
   * - 9
     - Iq of 5 uA makes too much shot noise for the 3 fC stretch row.
     - minor
     - Iq of 2 uA or less; holder source in strong inversion; contributions
       listed.
     - noise bench: 5.4 fC rms at tt, 70% of the output noise from the slow
       copy's unit, so the stretch row is missed.
   * - 10
     - A 21 MOhm shunt gives tau_f under 1 us at ff_hot.
     - minor
     - Shunt of about 23 MOhm in ten sections.
     - gain bench at ff_hot; the hand analysis with the kit's temperature
       coefficient is in the design notes (Shunt time constant): tau_f of
       2.17 us at ff_hot in the model bench of the run at 81e5ec4.

2. Cases from the second review
===============================

A second reading of the plan gave five more cases. Each was checked with the
shortest run that shows it. The table gives the case in brief, what was done
and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Action
     - State
   * - 1
     - A holder frozen only during RST integrates QOUT above SUM between
       pulses, so a 1.5 us pulse train reads about 40% low.
     - The control cell latches the freeze on HIT's rising edge and releases
       it when RST falls (freeze = RST or held, held set by HIT).
     - The latch was later replaced by a stateless freeze from a comparator
       (section 4, finding 20); the pulse-train record from the holder's
       periodic steady state is not made yet (pending, pulse_train_holder).
   * - 2
     - Charge along the distributed 23 MOhm shunt survives a 50 ns reset and
       keeps moving QOUT after release.
     - The shunt is ten 2.3 MOhm sections, each tap tied to QOUT by its own
       switch during reset; the reset bench runs RST 0.1 us and 2 us after
       the pulse.
     - The taps are cleared, but the reading 100 ns after a reset 2 us
       after the pulse still misses: 4.6 to 11.0 mV (sensitive) and 9.7 to 13.0 mV (bright) against QOUT's operating
       point in section 8's run, and it sets the sensitive figure at
       tt, ff_cold and ff_hot in the sensitive range and at every corner in the bright range. The 2 mV and 0.3 mV first read here came from the
       first chain's circuit.
   * - 3
     - The anode loop's margin is checked only at idle, where it is best.
     - input_loop reports the worst margin over 0, 60 uA (sensitive) and
       1 mA (bright); the amplifier was compensated for that range.
     - input_loop takes the worst of seven points (idle, 60 uA and 1 mA,
       with 4 pF and with the chain's anode load): 89.2 to 89.4 degrees
       over the corners in section 8's run. The 59, 89 and 94 degrees first
       read here came from the first anode loop, before design note 14.
   * - 4
     - Gain and model rows never see the extracted core, so layout coupling
       can move gain_bright under its limit unseen.
     - The rule is written into the pending list: the gain and model benches
       instantiate the extracted input_mirror and charge_integrator together
       and fail if either netlist is missing.
     - built: the models configuration gives both drawn blocks their
       layout key, so every bench that contains them (chain, gain, inl,
       reset, wake, noise, power, the anode, integrator and holder loops and
       the model) simulates the two extractions together, and a missing GDS
       fails the run. The comparator, droop, offset, peak and peak loop
       benches contain neither drawn block and simulate schematics only.
   * - 5
     - The linearity and reset benches apply fixed charges, which stop near
       0.78 V at ss_cold.
     - Both benches measure the one-cell swing at the corner first and scale
       the overvoltage so that the ideal swing runs from 0.05 to 0.95 V
       (inl) and to 1 V (reset).
     - fixed.

3. Findings on the first chain
==============================

The first whole chain was read as a design review at tt and ss_cold, with a
few extra runs. Each finding below was repaired or carried into the pending
list by the work that followed. Results are from the sign-off run named in
the README (section 2), on the extracted input mirror and integrator unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and result
   * - 11
     - Anode recovery at tt: the 1.5 uA error amplifier integrates through
       the pulse and slews its gate back, so ANODE undershoots and returns
       over about 1 us, and the reset rows miss.
     - critical
     - Standing current 28 uA, 7.2 pF from ANODE to the mirror's gate so the
       input device is a diode at signal frequencies, servo kept slow
       (design note 14).
     - reset bench: ANODE within 2.3 to 2.7 mV (sensitive) and 2.6 to 8.4 mV (bright) of rest at the release at the five corners; the integrator rows still miss (9.6 mV sensitive at tt, 16.5 to 22.1 mV at the other corners; bright 12.6 mV at ff_hot), now from the reset's own settling (design notes 30 to 32), pending.
   * - 12
     - EN wake-up at tt: EN low clamps ANODE to VSS and collapses the bias,
       and a burst 1 us after EN rises gives no HIT.
     - critical
     - The anode loop, VAN, VSUM and the holder's bias stay on while
       disabled; the internal reset is held about 1 us after EN rises.
     - wake bench (own rows): the two-cell burst 2 us after EN rises passes at all five corners, and ANODE is within 0.7 mV of its rest; QOUT's sensitive rest misses (34 mV at tt, 69 mV at ff_cold), pending.
   * - 13
     - ss_cold start: benches without a power-on reset start with the freeze
       latch set, and QOUT rails at VDD.
     - critical
     - Stateless, time-limited freeze from a comparator (QOUT above VSUM);
       no .nodeset in any bench.
     - no bench uses .nodeset; every row at ss_cold gives a value from the operating point (gain 0.671 mV/fC, integrator 89.6 / 72.6 degrees, holder 64.8 degrees); the reset, wake, range and chain benches now read their rests and first bursts 0.5 to 1 us after the power-on reset (design note 33).
   * - 14
     - Gain spread over corners larger than the MIM alone explains.
     - major
     - Feedback capacitors set for the extracted wiring so that tt sits at
       0.76 mV/fC and 47 uV/fC; a gain budget from block runs (gain_budget
       bench, now run by make records).
     - gain bench in section 8's run: 0.670 (ss_hot) to 0.848 (ff_cold) mV/fC and 41.1 (ss_hot) to 53.3 (ff_cold) uV/fC over the corners, all met; the gain budget closes within 1.4% (sensitive) and 0.07% (bright) (make records on 688c80a, doc/records.rst).
   * - 15
     - Held peak 37.9 mV at ff_hot, because the charger's dead zone grows
       with DIBL.
     - major
     - Wider load mirror, longer relay mirror, smaller sink and a 1.5 pF hold
       capacitor (design note 19).
     - peak bench: 1.3 to 13.9 mV over the corners, up to 11.5 mV over ten samples.
   * - 16
     - No linearity value at ss_hot and ff_hot, 'timestep too small' at
       ss_cold.
     - major
     - The compression came from the old anode loop; the bench's scaling is
       unchanged.
     - inl bench: 0.19 to 0.33% (sensitive) and 0.20 to 0.68% (bright) at all five corners, met.
   * - 17
     - The chain stops with 'timestep too small' at the first bright
       arrival with 2 ns rms jitter.
     - major
     - The SiPM model drew each arrival again at every use; it is now drawn
       once on the instance line (design note 20).
     - chain bench with 2 ns jitter: runs to the end at every corner: 6 bursts at four corners and 5 at ss_hot, where the bright four-cell burst reads -15.8% (pending).
   * - 18
     - input_loop checks only 4 pF, while the bright anode sees about 10 pF
       in the chain.
     - minor
     - input_loop runs each current with the chain's SiPM load and with a
       plain 4 pF.
     - input_loop: worst of seven points 87.8 to 88.1 degrees over the corners.

4. Findings on the revised plan
===============================

The revised plan was reviewed before it was built. Its rows and their state
are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and result
   * - 19
     - A flat 1 mV anode target cannot hold with 45 degrees up to 1 mA while
       the loop gain follows the input device's gm.
     - critical
     - Target from the reset rows (3 mV sensitive, 20 mV bright). The loop
       is made first order at every current rather than of constant gain:
       its crossover still moves about ten times from idle to 1 mA (15 to
       158 MHz at tt), with 86 to 93 degrees.
     - reset bench, ANODE at release: 2.3 to 2.7 mV (sensitive) and 2.6 to 8.4 mV (bright).
   * - 20
     - The holder latch gives two DC solutions and a 1 kHz holder cannot
       settle inside a run.
     - critical
     - Stateless freeze, limited to about 30 us (design note 16), holder
       started from the operating point; the supply-ramp start-up is a make
       target outside CI.
     - every bench starts from its operating point; the supply-ramp record (make startup at fddd036, doc/startup.rst) settles in 7.1 ms (sensitive) and 7.3 ms (bright) at tt and 8.7 and 9.1 ms at ss_cold, against 2 ms aimed at (pending, supply_ramp_startup).
   * - 21
     - function_corners inherits the MIM spread, and the first burst came
       45 ns after the power-on reset.
     - serious
     - The chain's first burst is 45 ns after the reset as before, with the
       integrator settled from the operating point; function_corners is
       carried with the gain rows.
     - The chain's first burst now comes 545 ns after the power-on reset (design note 33). chain bench: 6 bursts at tt, ss_cold, ff_cold and ff_hot, 5 at ss_hot (pending).
   * - 22
     - A circuit fault in a drawn block no longer reaches the simulated
       netlist.
     - major
     - slow_copy_two_units patches the layout script and the schematic and
       rebuilds the GDS.
     - fault run: caught by gain_bright in the sign-off run, with the GDS rebuilt.
   * - 23
     - Wake-up on a window around VAN has no workable threshold.
     - serious
     - The wake-up reset ends on an RC timer (sized for about 1 us at tt, longer at
       ss with res and cap high), and the anode loop never stops.
     - wake bench: a burst 2 us after EN passes at all five corners.

5. Review of the anode loop, wake-up and freeze
===============================================

The change to the anode loop, the wake-up and the holder freeze was given,
with the specification, the locked limits and the plan before and after the
change, to one reviewer who had no part in it. It worked concrete cases by
hand and with small decks of its own on the cells as first built, and
reported seven faults. The table gives each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and result
   * - R1
     - The freeze comparator's reference device on SUM coupled its tail's
       0.4 V step into SUM and cut the sensitive gain by about a third; on
       the VSUM line it still kicked VSUM by 5 mV during a reset.
     - critical
     - Reference taken from VSUM through 1 MOhm onto a local 1 pF, and a
       common-source gain stage before the logic (design note 17).
     - gain bench in section 8's run: 0.753 mV/fC at tt,
       0.670 (ss_hot) to 0.848 (ff_cold) over the corners (0.751 and 0.669 to 0.839
       when this was first mended).
   * - R2
     - At ff_hot the comparator's output could not reach a logic level and
       the operating point had three solutions, one with QOUT at VDD.
     - critical
     - Rail-to-rail gain stage; every bench starts from its operating point.
     - every row gives a value from the operating point at ff_hot; no bench uses .nodeset.
   * - R3
     - With EN low, the gate clamp drew 26 uA from an anode that only VAN's
       1.25 uA fed, so ANODE sat near 0 V and a burst 2 us after EN failed at
       ss_cold and ff_hot.
     - critical
     - Clamps removed; the anode loop stays on while disabled, the gated
       lines have 50 kOhm filters.
     - wake bench: passes at all five corners; QOUT's sensitive rest still misses (pending).
   * - R4
     - Reset rows at ss_cold: the bright reset leaves QOUT at 0.7 V at
       release and PEAK's NMOS reset does not conduct.
     - serious
     - PEAK reset is a transmission gate.
     - reset bench at ss_cold: bright integrator 457 mV before the integrator's reset became a transmission gate, 114 mV after, 7.0 mV with the bank's own reset gate (design note 27); PEAK 1.4 mV there.
   * - R5
     - The reset bench's calibration asks for 4.2 V of overvoltage when the
       one-cell swing is small, and the SiPM model then latches.
     - major
     - Removed with R1 (the one-cell swing is back near 0.25 V); no guard in
       the bench yet.
     - one-cell swings near 0.25 V at every corner, so the overvoltage stays near 3 V.
   * - R6
     - RANGE changed from bright to sensitive under a 100 ns RST gives a HIT
       without light and a drifting baseline.
     - major
     - Not mended; the range bench now checks the case (design note 34).
     - range bench at tt, ss_cold and ff_hot: the one-cell burst after the change passes both ways, but HIT rises without light and QOUT stands 21 to 50 mV off the sensitive rest after bright to sensitive (pending).
   * - R7
     - The larger standing current raises the noise of the stretch row from
       about 2 to 10 fC.
     - minor
     - Accepted: the stretch row gates nothing, and the reset rows need the
       idle gm.
     - noise bench: 28 to 47 fC over the five corners (37 fC at tt), against the review's 10 fC hand estimate.

6. Block changes without an outside review
==========================================

The changes of design notes 24 to 36 (source-stepping operating point,
transmission-gate pass switches, the slow cascode's replica bias, the bank's
own reset gate, the SUM return on VBH with its power-down switch, the peak
detector's own tail line, the larger compensation resistor, the recentred
feedback unit, and the benches read from a settled circuit) stay inside the
blocks and the benches and change no block, pin or budget of the plan. They
were not given to an outside reviewer; each was checked only by the runs its
design note names and by the sign-off run of the README.

7. Review of the pulse-width digitizer plan
===========================================

The digitizer adds a ramp stretcher of HIT's width (a 33-unit PMOS source
and a one-unit NMOS sink on a 2 pF MIM ramp held at a start level while
idle), an auto-zeroed inverter comparator that marks the ramp's return, the
output STR, and the logic ``pulse_width`` that counts CLK over the
discharge, saturates at 255 and holds WIDTH and DONE until RST. The plan
also moved the chain's bursts 2 us apart with RST after DONE. It was given
to a reviewer who had no part in it, with the requirements alone, and the
reviewer worked the cases below by hand and by small ngspice runs of its
own sizing. The stretcher and the comparator were not built after this
review, so no bench covers findings D1 to D6 and D10 yet; they stand with
the stretcher in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The self-biased inverter's current grows about 150 times from ss,
       -40 C, 1.62 V to ff, 125 C, 1.98 V. Sized for 10 ns of delay at tt at
       the 0.15 mV/ns discharge slope, it gave 156 ns at ss_cold and -17 ns
       at ff_hot, a spread of 8.6 counts that no fixed offset removes.
     - critical
     - To be replaced by an auto-zeroed preamplifier whose gm is set by a
       fixed current from VBN, or by a calibration of offset and gain from
       two CLK-derived pulses after each RST.
     - digitizer bench at every corner (not built)
   * - D2
     - Three inversions give STR low during the stretch, and with the first
       stage auto-zeroed STR's idle level depends on two trip points (out2 at
       0.85 V at tt, drawing 10.7 uA).
     - serious
     - An even number of inversions, a deliberate trip skew counted in the
       offset, STR forced low by ENB and RST.
     - digitizer bench (not built)
   * - D3
     - The 32:1 ratio comes from a PMOS line against an NMOS line, so it
       follows Ip/In. A 1% error is 0.75 count at 45.6 ns; 24 mismatch
       samples of a 0.3 uA pair gave 3.8% sigma, about 2.9 counts.
     - serious
     - Gain calibration as in D1; sf and fs corners in the digitizer bench.
     - digitizer bench (not built)
   * - D4
     - The plan's pass test, WIDTH within one count of round(W/0.625 ns),
       accepts up to 1.5 counts, and with edge counting at a random phase a
       systematic error of 0.5 count fails 12.5% of bursts.
     - serious
     - The chain check is WIDTH x 0.625 ns within 0.625 ns of HIT's width;
       the discharge is to start on a CLK edge, or both edges are counted,
       to halve the quantisation.
     - chain bench (digitizer not in it yet)
   * - D5
     - A whole-count offset constant leaves up to half a count of a 10 to
       12 ns delay.
     - serious
     - Half-count resolution (D4), or a delay designed to whole counts.
     - logic bench (OFFSET parameter, default 0)
   * - D6
     - Leakage is not in the budget: a 0.42/0.15 PMOS switch leaks 9 nA at
       ff_hot, 3% of the 0.3 uA discharge, 1.9 counts at 40 ns.
     - serious
     - L of 0.5 um or more for every device that is off during the
       discharge, or current steering.
     - digitizer bench at ff_hot (not built)
   * - D7
     - The stock flow on sky130hd defines no SLOW_LIB_FILES or
       FAST_LIB_FILES, so CORNERS = slow fast stops, and it has no derate.
     - serious
     - The design's flow configuration sets both lists from the kit's ss
       and ff Liberty, and the timing is read with a 5% derate.
     - logic_flow bench
   * - D8
     - The plan's chain has no RST before the first burst, so the logic's
       flip-flops start unknown.
     - serious
     - The chain's power-on reset (5 to 55 ns) is kept and also resets the
       logic.
     - logic bench reset test (unknown_outputs)
   * - D9
     - Saturation at 255 before the offset is taken off reads an
       over-range pulse as 254, a valid code.
     - minor
     - WIDTH reads 255 whenever the counter saturated.
     - logic bench
   * - D10
     - With the ramp capacitor 11% low, code 255 needs a 0.86 V swing,
       leaving 0.26 V at 1.62 V for the cascoded source and its switch.
     - minor
     - A lower start level or a shorter stated range.
     - digitizer bench at ss_cold (not built)

The reviewer also checked and found sound: the arithmetic of the plan
(0.625 ns a count, 159.4 ns at code 255, 1.47 us for the chain's longest
discharge), the ramp capacitor cancelling in the dual slope, the clamp's
leakage and the auto-zero switch's charge injection (0.19 count of spread),
two-flop synchronisers at 50 MHz, the logic's timing at 50 MHz, the power
(0.54 mW with the digitizer), and the chain's run time (1.83 times longer,
18% more time points with the clock).

8. Findings on the corners and the drawn core
=============================================

The landed circuit was read again as a design review, with runs of the
reset, chain and wake benches at every corner, decks that are not part of
the project, and a fresh clone tried as a new user would. Findings 24 to 27,
30, 37 and 39 are taken up with the reset, whose rows stand in
``signoff/pending``, and findings 33 to 35 with the digitizer logic, which
stand there as digitizer_logic_repairs. The rows below are those this change
answers, each with the run that covers it, which is the clean-clone run on
d3aea00 unless a row says otherwise. The slow copy's
cascode follows the plan's section 11 as revised after findings 37 to 41;
it was not given to a reviewer of its own, and the benches named in rows 28
and 38 are what was run on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and result
   * - 28
     - The bright four-cell burst at ss_hot reads -15.8% against -12.3% for
       one cell: ANODE rises 0.31 V at 716 uA while the copy's drain falls to
       its Vdsat and SUM dips 95 mV, and the copy's ratio falls from 0.984 to
       0.955.
     - serious
     - The input units have a cascode of their own (xmic), so that their drain rises only by its overdrive, and the slow copy sinks from SUM through a switch, with no cascode (design note 38). The bright bank's frame was then widened by 1% to centre the bright gain, which the copy's higher ratio at small charges had pushed to 0.3% under its limit at ff_cold (design note 43).
     - chain bench in section 8's run: six of six bursts at every corner, so function_corners is met. The bright four-cell burst reads -13.3% against -12.1% for one cell at ss_hot, and 0.7 to 1.8 points below one cell over the corners (ff_hot the worst, +11.1 against +12.9%), against the 1% aimed at; the rest is SUM's dip towards the copy's knee (pending, sum_excursion).
   * - 29
     - At ss_hot a two-cell burst 1.5 us after EN rises gives a 16 mV swing,
       because the internal reset still holds.
     - serious
     - The wake-up timer charges 1.5 pF from a copy of IBIAS to VDD/3
       (design note 39), and the wake bench prints the release time.
     - wake bench, release_us: 0.95 (ff_hot) to 1.09 (ss_cold) us over the five corners
       (own row wake_release, at most 1.5 us).
   * - 31
     - ``.ci/run`` took 39.6 minutes on 8 cores and 257 CPU-minutes, more
       than a 2-core machine can run inside CI's 120 minutes.
     - serious
     - The gain budget, overload and range benches run by ``make records``
       (doc/records.rst); the reset bench starts from its operating point,
       with no power-on reset before its runs (design note 40).
     - clean-clone ``.ci/run`` on d3aea00: 18.4 minutes on 8 cores and
       127 CPU-minutes.
   * - 32
     - On a fresh clone ``make chain`` stops for want of build/gds and then
       prints only bursts_passed.
     - serious
     - ``make chain`` installs the Python packages, draws the GDS and prints
       the chain's line for each burst.
     - ``make chain`` on a fresh clone with an empty HOME: on 90c7079 it drew the GDS and printed the six bursts at tt (charge, swing, gain error, held error, HIT edges) and bursts_passed = 6 in 3.3 minutes; the Python packages were already on the machine, so their installation was not exercised by this try.
   * - 36
     - 16 fF of the 82 fF sensitive feedback capacitance is extracted wiring
       and plate edge, which the cap corner does not move.
     - minor
     - The datasheet (section 4) states the share and its bound.
     - model bench, Cf: 82.1 fF at tt, 72.8 (ff_cold) to 92.5 fF (ss_hot) over the corners.
   * - 38
     - A drain-regulated slow copy cannot follow ANODE, since it sinks from
       SUM at 0.45 V while ANODE reaches 0.7 V.
     - serious
     - As 28: the input units' drain is brought towards the copy's level instead of the copy's drain being raised towards ANODE.
     - As 28. A second try in decks of its own, with the cascode's bias lowered, took the input units out of saturation at the four cells' peak and raised the copy's ratio to 1.19 (design note 38).
   * - 40
     - The wake-up reset ended 1.31 us after EN at tt and 1.93 us at ss_hot.
     - serious
     - As 29.
     - As 29.
   * - 41
     - 150 CPU-minutes cannot hold with the benches behind locked rows alone
       at about 173.
     - serious
     - A budget of 200 CPU-minutes, as 31.
     - As 31.

9. Review of the wake-up timer, the reset bench and the records
===============================================================

The wake-up timer, the reset bench read from the operating point and the
move of three own benches to ``make records`` were given, with the
requirements and the changed plan, to one reviewer who had no part in them.
It worked the cases by hand and with decks of its own (the timer with
bias_gen alone, and the whole chip at tt and ss_cold), and ran the project's
reset bench with its mismatch samples at tt and ss_hot and the wake bench at
ss_cold. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - EN low for 2 to 20 ns after the timer has charged: VBN empties in
       4 ns, but the timing capacitor stays above VDD/3, so the reset is
       released about 1 ns after EN returns with VBN at 1 mV, and both HIT
       outputs fire without light (whole chip, tt, 8 ns pulse).
     - critical
     - The clear device is 5 um wide and empties the capacitor within about
       2 ns (design note 41).
     - The review's timer decks: a 10 and an 18 ns pulse at ss_cold and a
       4 ns pulse at tt now release the reset 1.10, 1.10 and 1.01 us after
       EN returns. No bench of the project pulses EN this short.
   * - W2
     - At ss_cold the reset is released 1.08 us after EN while VBP is still
       13.9 mV above its rest, so VBP's currents are 11% low, and VBP is
       within 1 mV only about 1.8 us after EN.
     - major
     - Not mended. The release time meets 1.5 us, but the circuit is not
       settled by then at ss_cold. The wake bench still reads its burst
       2 us after EN.
     - wake bench at ss_cold: the two-cell burst passes; pending
       (wake_settled).
   * - W3
     - The pending row of wake_rest_sensitive named ss_cold as met while it
       misses there with the new timer.
     - major
     - The row gives each corner's figure.
     - ``signoff/pending``.
   * - W4
     - In a mismatch sample at ss_hot source stepping failed on the
       full-scale run, and ngspice's fallback put QOUT at VDD; the figure
       read 939 mV.
     - major
     - The reset bench stops with an error when its full-scale run starts
       more than 1 mV from the calibration run's operating point, so such a
       sample gives no value instead of a wrong one.
     - reset bench; the sign-off's samples at tt all found the same point.
   * - W5
     - The moved rows have no record, and ``make records`` exits 0 when the
       run fails.
     - major
     - ``make records`` writes doc/records.rst whatever the verdict, misses
       included, as ``make crossings`` does, and stops only when no report
       was left. The records run is committed.
     - ``make records`` on 688c80a (clean clone): doc/records.rst with all
       seven rows at the five corners, SIGNOFF OPEN, misses on
       range_rest_sensitive, range_false_hits and overload_recovery (ss_cold).
   * - W6
     - With EN tied high and a 100 us supply ramp, the timer's capacitor
       follows VDD and the internal reset is never asserted.
     - minor
     - RST must be asserted once after power-up (README, pins). The RC
       timer before it behaved the same.
     - The chain and other benches apply RST after start.
   * - W7
     - The timer draws 4.5 uA at tt while EN is low (divider, comparator and
       the VBH copy), which is neither the anode loop nor a reference.
     - minor
     - Not mended: switching the divider and the comparator's tail with EN
       risks a glitch of the comparator at EN's rise, which would release
       the reset at once. Stated in the datasheet's pins.
     - power while disabled is not a row; about 8 uW at tt.

The reviewer also found sound the timer's spread (1.00 us at tt, 1.10 us at
ss_cold and 0.94 us at ff_hot in its decks, about 5% sigma from the copy's
mismatch and the comparator's offset by hand), the timer's kick on VBH (at
most 34 uV), long and late EN pulses, the calibration window of the reset
bench (the one-cell peak 269 ns after the cell at ss_cold, bright), and the
reading of PEAK against QOUT's rest. It did not check the timer over
mismatch, EN pulses in the whole chip at ss and ff, or the moved benches
themselves.

10. Review of the two-phase reset
=================================

The reset in two phases was given, with the requirements and the changed
plan only, to one reviewer who had no part in it, before it was built. It
worked the cases with decks of its own built from the plan's numbers (ideal
bias sources, a lumped SUM, the shunt as two sections, a one-way peak
charger) at ss_cold, ss_hot and the fast corners. Its findings are below,
each with what was done and the run that covers it; the sign-off run is the
one named in the README (section 2). The circuit that was built differs
from the reviewed plan where rows R2, R3 and R6 say so: the Miller
capacitor's inner plate is clamped and cut from 'first' instead of 'drive'
being shorted to 'pbias' (design notes 44 and 45), VCL runs at 80 uA, and
the PEAK-QOUT gate clears PEAK in both phases instead of a switch of its own
to VCL. Those changes were not given to a reviewer again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A regular-Vt holder pair (8/8 um at 6 nA, gate at 0.52 V) puts its
       source at 1.565 V at ss_cold and 1.62 V, which leaves 55 mV for the
       tail against the 80 mV it needs (30 mismatch pairs in the review's
       deck). An lvt 16/16 pair gives 0.76 mV sigma with 0.43 V of headroom.
     - serious
     - The pair stays lvt and is 16/16 um; a cascode on xh6 and mirrors of
       twice the area remove most of the systematic part (design note 47).
     - holder_loop bench: 5.08 mV at three sigma of 30 samples at tt (7.0
       before; pending, holder_offset), holder margin 49.6 to 60.0 degrees
       over the corners (64.7 to 72.2 before).
   * - R2
     - The wake-up reset gets no first phase: RSTI stays high from EN low
       through the wake-up timer, and when the bias returns 'first' rises,
       xcx lifts 'drive' to 1.92 V, and only xrg's 0.5 us brings it back
       (QOUT 93 mV off at ss_cold 400 ns after the bias returns).
     - serious
     - Not built. The timer ends the reset about 1 us after EN rises, two of
       xrg's time constants; the wake bench reads the rest 1.9 us after EN.
     - wake bench: both bursts pass at every corner; QOUT's rest reads 2.0
       to 18.4 mV from before EN fell (11.6 to 63.6 before this change),
       listed as wake_rest_sensitive.
   * - R3
     - Shorting 'drive' to 'pbias' in the first phase leaves 'drive' 23 to
       30 mV from its rest, which decays with 0.5 us and moves SUM by
       1.5 mV at ss_hot 100 ns after the release.
     - minor
     - 'drive' is left on its bias; 'first' is held on the mirror's diode and
       the Miller capacitor is clamped while QOUT falls, so 'drive' follows
       'first' (design note 44).
     - copies of the reset deck without the burst (extracted integrator):
       'drive' is within 1 mV of its rest 50 ns after the release at tt and
       ss_hot.
   * - R4
     - The first phase is 23.5 ns at tt and 26.5 ns at ss_hot with the
       switches' and inverter's load, against 20 ns in the plan, which
       leaves 23.5 ns for the second phase at ss_hot.
     - minor
     - Taken as it is: the second phase settles SUM within 1.1 mV at the
       release at ss_hot once the Miller capacitor's recharge is moved into
       the first phase (design note 45).
     - reset bench deck copies: RSTC 17.7 ns at tt and 23 ns at ss_hot.
   * - R5
     - With the OTA pair's well tied to its sources, the pair has 78 mV of
       Vsd at ff_hot and QOUT reads -23 mV 100 ns after the release.
     - minor
     - No change: the pair's well is at VDD in the integrator.
     - reset bench at ff_hot: the sensitive reading is 5.3 mV.
   * - R6
     - VCL rises 112 to 133 mV in the dump, and with 2.2 to 3.0 kOhm on
       about 14 pF it still stands 36 to 56 mV high at the end of the first
       phase.
     - minor
     - VCL now runs at 80 uA from a diode four times as wide, so it returns
       in about 7 ns (design note 45's deck: 27 mV high at the first
       phase's end at ss_hot instead of 61 mV).
     - reset bench; power row 0.624 mW at tt against 1.1 mW (0.510 mW
       before).
   * - R7
     - The error budget has no margin at ss_hot: -5.2 mV 100 ns after the
       release before any holder offset.
     - minor
     - The release step and the control lines' coupling were budgeted on the
       extracted integrator (design notes 46 and 49).
     - reset bench: 9.1 mV at ss_hot, sensitive, the largest of the five
       corners, and 2.6 to 6.3 mV over the ten mismatch samples at tt.

The findings of the earlier review that this change answers are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The reset rows read against a rest taken after a power-on reset,
       itself a release that decays with the shunt.
     - critical
     - The reset bench reads every row against QOUT's operating point (PEAK
       has no DC path, so against QOUT's too), and an own row follows QOUT's
       distance from it from 100 ns to 1 us after the early release.
     - reset bench: reset_distance_sensitive 6.1 to 20.3 mV and
       reset_distance_bright 8.2 to 16.4 mV, both listed: a copy of the deck
       without the burst stays within 4 mV, and the rest is the slow copy
       following the anode loop's recovery (design note 50).
   * - 25
     - Control edges of the drawn integrator couple into SUM and the bank's
       plate (rstlate 7.5 fF to the plate).
     - serious
     - The plate's tracks run between pbias and QOUT, rstlate has no track
       among the nmos row's sources and drains, and SUM's tracks lie beside
       a supply (design note 49); the tap switches and their dummies are
       sized for the 40% of the channel charge that reaches a tap (design
       note 46).
     - extracted integrator: every capacitance from RSTI, RSTIB, rstlate,
       FRZ, FRZB, RSTC, RSTM or RSTMB to SUM, a tap or the plate is 0.16 fF
       or less; a copy of the reset deck at ss_hot without the burst reads
       2.4 mV 100 ns after the release.
   * - 26
     - The reset slews the OTA in unity feedback by 0.9 V and is not settled
       at the release at the slow corners; the holder's SUM filter takes the
       reset's charge as SUM rises 0.3 to 0.65 V.
     - critical
     - The reset in two phases: QOUT, SUM and the bank clamped to VCL while
       the OTA is parked, then only the small switches (design notes 44 and
       45). SUM no longer rises in the reset (100 mV for a few ns at VCL's
       peak), so the holder's filter was left without a switch of its own.
     - reset bench: reset_integrator_sensitive 3.9 to 9.1 mV over the
       corners (4.6 to 22.9 before), met; reset_integrator_bright 7.9 to
       15.8 mV, listed, its early reading set by the anode loop's recovery
       (design note 50); make records on 50819141bf43: the cell after three times full
       scale passes at every corner, ss_cold included (0 of 2 before).
   * - 27
     - Every reset leaves QOUT at SUM while the rest is SUM plus the holder's
       offset; holder_offset 9.2 mV at three sigma; one reset mismatch
       sample gives no value.
     - serious
     - As R1.
     - reset_integrator_mismatch: ten values, 2.6 to 6.3 mV at tt, met.
   * - 37
     - A clamp with the OTA's output stage on sinks up to 0.8 mA, and QOUT
       jumps 0.4 V when it opens.
     - critical
     - The output stage stays near its rest in the first phase (design note
       44), and PEAK is cleared through its gate onto the clamped QOUT.
     - reset bench: the held-peak rows 2.3 to 5.6 mV over the corners, met.
   * - 39
     - The holder's offset cannot reach 5 mV at three sigma by a larger lvt
       pair or by sampling in the reset.
     - serious
     - As R1: the systematic part is found (xh6's drain) and cascoded, and
       the mirrors are larger.
     - holder_offset 5.08 mV, listed with this analysis.

11. Review of the hit comparator's input stage
==============================================

The comparator's new input stage was given, with the requirements and the
changed block only, to one reviewer who had no part in it, before it
landed. Its decks and numbers are in design note 53.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With VTH at 0.5 V the pair's sources reached 1.6 V at ss_cold. The
       lvt pair's input capacitance shrinks F's one-cell pulse 12% at tt.
     - serious
     - lvt pair and load, starved inverter (design note 53).
     - comparator and chain benches
