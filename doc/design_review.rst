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
       {{gain_bright_range}} uV/fC over the corners (section 8's run).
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
       after the pulse still misses: {{late_range}} against QOUT's operating
       point in section 8's run, and it sets the sensitive figure at
       {{late_corners}}. The 2 mV and 0.3 mV first read here came from the
       first chain's circuit.
   * - 3
     - The anode loop's margin is checked only at idle, where it is best.
     - input_loop reports the worst margin over 0, 60 uA (sensitive) and
       1 mA (bright); the amplifier was compensated for that range.
     - input_loop takes the worst of seven points (idle, 60 uA and 1 mA,
       with 4 pF and with the chain's anode load): {{input_loop_range}} degrees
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
     - gain bench in section 8's run: {{gain_sensitive_range}} mV/fC and {{gain_bright_range}} uV/fC over the corners, all met; the gain budget closes within {{budget_closure}} (records run, doc/records.rst).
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
     - gain bench in section 8's run: {{gain_sensitive_tt}} mV/fC at tt,
       {{gain_sensitive_range}} over the corners (0.751 and 0.669 to 0.839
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
