# okelo-pulse

okelo-pulse is a transistor-level SiPM front end on SKY130 for an underwater
optical receiver. For each optical pulse it reports the integrated charge
(QOUT), the held peak of that charge (PEAK) and a hit bit (HIT). It works from
1.62 to 1.98 V and -40 to 125 C, uses only the kit's 1.8 V devices, resistors
and MIM capacitors, and has two charge ranges, centred on the specification's
0.76 mV/fC (sensitive, four microcells full scale) and 47 uV/fC (bright, 64
microcells full scale); section 2 gives what the transistors read.

## 1. Design

An NMOS mirror holds the SiPM anode near VAN and makes two copies of its
current. A 7.2 pF capacitor from the anode to the mirror's gate makes the
input device a diode at signal frequencies, and a slow servo amplifier sets
the anode's rest level against VAN. A standing current of 28 uA keeps the
input device's idle gm near 0.5 mS, so the anode is back within a few
millivolts of rest 150 ns after a full-scale pulse, and most of that current's
copies are returned before they reach the integrator and the shaper. The
fast copy is turned around by a PMOS mirror into a load resistor, shaped by a
20 ns CR high-pass and compared with VTH. The input units' drain has a
cascode of its own, so that it rises only by that cascode's overdrive when
the anode rises at full scale, and the slow copy, whose drain is SUM itself,
keeps its ratio well enough that the bright four-cell burst reads only 0.8
to 2.0 points below the one-cell burst (design note 38). The slow copy, scaled 1/16, is
integrated on a MIM feedback capacitor of 66 fF drawn, 84 fF in effect at tt
with its wiring (model bench, extracted core; 1.35 pF in the bright
range) with a 23 MOhm poly shunt and a baseline holder, and a peak
detector holds the integrator's maximum until RST. The slow copy's standing
current is returned from a PMOS on VBH, the line of the standing current
itself, so that the return follows it and takes no kick from the lines that
the integrator and the peak detector disturb; the peak detector's 50 uA tail
has a bias line of its own for the same reason.

```
 ANODE ─► input_mirror ──fast copy (x1, x1/16 bright)──► fast_shaper ──F──► hit_comparator ──► HIT
 (4 pF)   7.2 pF anode-to-gate,                         PMOS mirror, 80 kOhm,     ▲ VTH
          slow servo to VAN                             20 ns CR
          └──slow copy x1/16──► SUM ─► charge_integrator ──QOUT──► peak_hold ──► PEAK
                                        84 fF | 1.35 pF, shunt in ten taps,
                                        two-phase reset to VCL, baseline holder
                                                  ▲ freeze
                                        freeze_comparator (QOUT above VSUM)
 IBIAS ─► bias_gen ─► VBH (always on), VBN, VBP, VAN, VSUM, VCL   EN, RST, RANGE ─► control ─► every block
 HIT, CLK, RST ─► pulse_width logic ─► WIDTH[7:0], DONE   (ramp stretcher not built)
```

The hit comparator's input pair is lvt, so that VTH can reach 0.5 V at
1.62 V and -40 C with the tail still saturated, and its mirror load is a
wide lvt pair near weak inversion, so that VTH can go down to 40 mV at
125 C. Its first inverter's pull-up is starved from VBP and its NMOS runs
at the load's density, so that it trips close to the load's level at every
corner.

The baseline holder is frozen while the reset is active and while QOUT stands
more than about 47 mV above VSUM, for at most about 30 us, so it sees only
the baseline and the rest state has a single operating point. Its 30 pF hold
capacitor keeps its loop's crossover near 1 to 2 kHz, below the bright
range's integrator pole near 5 kHz, and sets how long it takes to settle
after power-up (RST, below). While EN is
low, the anode loop, VAN, VSUM and the holder's bias stay on, so the anode
stays at VAN, and after EN rises the internal reset is held while the gated
bias lines recharge, by a timer that charges 1.5 pF from a copy of IBIAS
(on VBH, which stays alive while EN is low) up to VDD/3, so that its time
follows IBIAS and not the process.

A reset works in two phases inside RST's 50 ns. For its first 18 to 23 ns
QOUT, SUM and the bank are clamped to VCL, a low-impedance copy of VSUM (an
lvt diode at VSUM's density and 80 uA, on 10 pF) that takes the reset's
charge, PEAK is cleared onto the clamped QOUT, and the OTA is parked near its
rest: its first stage sits on its mirror's diode and the Miller capacitor's
inner plate is clamped while QOUT falls. For the rest of the reset only the
small switches between SUM and QOUT, on the shunt's taps, on PEAK and on the
holder's input stay closed, and the OTA settles the last tens of millivolts
in unity feedback, so it never slews the 0.9 V it did before (datasheet,
section 10).

Each block is one hand-written SPICE subcircuit in `cells/`, and the top level
is `cells/okelo_pulse.spice`. input_mirror and charge_integrator are drawn by
`layout/okelo_core.py` and simulated from Magic's extraction. The pins are
listed below.

| Pin | Direction | Function |
|---|---|---|
| ANODE | in | SiPM anode current, sunk, held near 0.39 V |
| IBIAS | in | 5 uA bias current, sunk |
| VTH | in | hit threshold, 40 mV to 0.5 V above VSS |
| RANGE | in, static | 0 sensitive, 1 bright; changed only while RST is high |
| EN | in, static | 0 powers down the shaper, the comparator, the integrator's OTA and the peak detector, and holds both resets; the anode loop with its 28 uA standing current, VAN, VSUM, VCL with its 80 uA clamp, the holder's bias and the wake-up timer's divider and comparator stay on, and no bench reads the supply current with EN low. After EN rises the reset is held for 0.95 to 1.09 us (wake bench, five corners, EN low for 1 us); after a longer EN-low the frozen holder's node drifts on leakage, and a burst fails until the holder has settled as after a power-up (RST row) |
| RST | in | 1 clears the integrator and the peak hold in two phases, at least 50 ns (datasheet, section 10); assert it once after power-up, since with EN tied high the wake-up timer follows VDD and does not hold the reset. After power-up QOUT and PEAK read charge right only once the baseline holder has settled (the start-up record, `doc/startup.rst`: 21.0 ms at tt and 25.8 ms at ss_cold after the ramp); a burst before then fails, and RST pulses during that time make it longer, since each freezes the holder |
| QOUT | out | integrator output, rest level near 0.46 V, 1 V full scale |
| PEAK | out | held maximum of QOUT, reset to QOUT |
| HIT | out | high while F is above VTH; the wake-up hold does not gate it, and it can rise once without light while the reset is held after EN rises (wake bench), so it is valid only once the hold has ended |
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 50 MHz clock of the digitizer logic |
| WIDTH[7:0] | out | HIT's width in counts of 0.625 ns, valid while DONE is high |
| DONE | out | high from the end of a width measurement until RST |

The digitizer logic (`rtl/pulse_width.sv`) counts CLK while a ramp stretcher
discharges 32 times slower than it charged during HIT. The logic is built,
tested in Icarus and taken through the OpenROAD flow on sky130hd; the ramp
stretcher is not built, so the chain does not run the digitizer yet
(`doc/datasheet.rst`, section 7). The datasheet is `doc/datasheet.rst`.

## 2. Results

The table gives the typical figures and the range over the five corners of
the clean-clone run of `.ci/run` on commit e708af1, which runs `signoff run`
on the three configurations in `signoff/`; later commits change the
documents only. input_mirror and
charge_integrator are simulated from Magic's extraction of their layout, and
the other blocks from their schematics with junction areas and estimated
wire loads; signoff labels such rows "on the schematic" because not every
block is drawn. The model's rows compare the Python model of the charge
gain (`okelo_pulse/model.py`, fed by block runs at the same corner) with the
extracted core. Rows that are not met stand in `signoff/pending` with their
figures.

| Row | Limit | tt | Range over the corners | State |
|---|---|---|---|---|
| Whole chain, six bursts, 2 ns arrival jitter | 6 | 6 | 6 at every corner | met |
| Charge gain, sensitive | 0.646 to 0.874 mV/fC | 0.747 | 0.666 (ss_hot) to 0.839 (ff_cold) | met |
| Charge gain, bright | 39.95 to 54.05 uV/fC | 46.6 | 41.1 (ss_hot) to 53.3 (ff_cold) | met |
| Gain, ten mismatch samples | as above | 0.710 to 0.765 mV/fC, 46.0 to 49.0 uV/fC | | met |
| INL, sensitive / bright | 2% of 1 V | 0.15 / 0.11% | 0.11 to 0.22% / 0.10 to 0.21% | met |
| Held peak error | 20 mV | 6.3 mV | 1.3 to 13.9 mV (ff_hot) | met |
| Held peak, ten mismatch samples | 20 mV | 3.7 to 14.7 mV | | met |
| Droop in 1 us at 125 C | 5 mV | 0.08 mV | 0.06 to 0.10 mV | met |
| Hit delay at 20 mV overdrive, VTH 50 mV and 0.5 V | 10 ns | 6.4 ns | 5.4 (ff_cold) to 7.6 ns (ss_hot) | met |
| Hit offset sigma, 30 samples | 5 mV | 4.0 mV | | met |
| Integrator margin, sensitive / bright | 55 deg | 87 / 68 deg | 86 to 91 / 65 to 73 deg | met |
| Anode loop margin, seven points | 45 deg | 89.4 deg | 89.2 to 89.4 deg | met |
| Peak detector margin, tracking a 0.5 V rise in 20 ns (43 uA) | 45 deg | 59.0 deg | 47.1 (ff_hot) to 70.5 deg | met |
| Baseline holder margin, sensitive / bright | 45 deg | 76.6 / 64.9 deg | 74.7 to 79.5 / 60.2 (ss_cold) to 72.1 deg | met |
| Integrator 100 ns after reset, against its operating point, sensitive / bright | 10 mV | 4.0 / 10.4 mV | 4.0 to 9.2 (ss_hot) / 7.9 to 15.8 mV (ff_hot) | met / open |
| Same, sensitive, ten mismatch samples | 10 mV | 2.5 to 5.6 mV | | met |
| PEAK 100 ns after reset, sensitive / bright | 10 mV | 2.6 / 2.8 mV | 2.3 to 4.2 / 2.7 to 5.6 mV | met |
| Power, idle, after a reset | 1.1 mW | 0.631 mW | | met |
| Noise charge, stretch | 3 fC rms | 38 fC | 28 to 49 fC | missed, gates nothing |
| Model gain against the transistors, sensitive / bright | 5% | 0.48 / 1.36% | 0.28 to 2.35 / 1.24 to 1.53% | met |
| Digitizer logic: testbench failures, unknown outputs after reset | 0 | 0, 0 | | met |
| Digitizer logic after the flow: violations | 0 | 0 | | met |
| Setup / hold slack, slow corner, 5% derate | 0 ns | 14.2 / 0.23 ns | | met |
| Setup / hold slack, fast corner, 5% derate | 0 ns | 15.4 / 0.14 ns | | met |

The project's own rows and figures of the same run are below. ANODE is back
within 2.1 to 2.6 mV of rest (sensitive) and 1.8 to 7.9 mV (bright) at the
release of a reset 150 ns after a full-scale pulse, and within 0.7 mV of its
rest 1.9 us after EN rises, at every corner.

| Own row | Limit | tt | Range over the corners | State |
|---|---|---|---|---|
| Two-cell burst 2 us after EN rises, EN low for 1 us | 2 | 2 | 2 | met |
| Internal reset released after EN rises | 1.5 us | 1.00 us | 0.95 (ff_hot) to 1.09 us (ss_cold) | met |
| QOUT's rest after wake-up, sensitive / bright | 10 mV | 0.6 / 0.8 mV | 0.6 to 18.5 (ss_hot) / 0.8 to 3.5 mV | open / met |
| QOUT from its rest, 100 ns to 1 us after a reset, sensitive / bright | 10 mV | 13.8 / 10.7 mV | 5.9 to 20.1 / 8.2 to 16.3 mV (ff_hot) | open |
| Holder offset, three sigma of 30 samples | 5 mV | 5.00 mV | | open |
| Hit delay at 20 mV overdrive, 1.62 V and -40 C, tt / ff | 10 ns | 5.9 ns | 5.7 ns (ff) | met |

The bright range's four-cell burst in the chain reads 0.8 to 2.0 points below
its one-cell burst (design note 38), and every burst passes at every corner.
The bright gain keeps 1.5% at ff_cold and 2.9% at ss_hot (design note 43), and
its margins cannot be made much larger: the feedback capacitance alone spans a
ratio of about 1.29 over the corners against the window's 1.353, and 17 fF of
the sensitive range's 84 fF is extracted wiring whose own spread no corner
models (datasheet, section 4). The gain budget, the recovery from three times
full scale and the range change are run outside CI by `make records`; their
rows and figures, misses included, are in `doc/records.rst` (`make records`
on commit 50819141bf43, with the holder's earlier 10 pF hold capacitor, not
run again since: a cell 500 ns after
three times full scale passes at every corner; a cell 900 ns after RANGE
changed under a reset passes at every corner, but after a change to
sensitive QOUT's rest reads 18 to 51 mV off and HIT rises once without
light; the gain budget closes within 0.65% sensitive and 0.03% bright at
four corners, and its deck loses its operating point at ss_cold).

The standing current that the anode's recovery needs (28 uA) and the reset's
clamp level VCL (80 uA), with the hit comparator's 62 uA, raise the idle
power to 0.63 mW after a reset, and the standing
current gives way on the noise stretch row, which gates nothing. The
integrator's level 100 ns after a reset is met at every corner and over the
mismatch samples in the sensitive range. In the bright range, and over the
microsecond after the release in both ranges, QOUT follows the slow copy
while the anode loop recovers from the full-scale pulse before the reset
(ANODE 11 to 13 mV low in the bright range 250 ns after it); a reset with no
pulse before it stays within 4 mV of rest, and a reset 2 us after the pulse
reads within 3 mV in the bright range (design note 50). Those rows, QOUT's
rest after wake-up and the holder's offset (5.00 mV at three sigma against
5 mV) stand in `signoff/pending`. The failures met
so far are in `doc/design_notes.rst`, and the review of each change in
`doc/design_review.rst`. `doc/crossings.rst`, `doc/startup.rst` and
`doc/records.rst` hold the records made outside CI.

![Chain at tt](doc/chain_tt.png)

The figure shows the chain bench at tt: one, two and four cells in each
range with 2 ns arrival jitter, each followed by RST (drawn by `doc/plots.py`
from the same run's chain folder, extracted core).

![Drawn integrator](doc/layout_charge_integrator.png)
![Drawn input mirror](doc/layout_input_mirror.png)

## 3. Use

Two commands set up and run everything on a fresh machine with the kit and
the tools below:

```
make chain     # the whole chain at typical: one line a burst (charge, swing, gain error, held error, HIT edges) and bursts_passed
make test      # everything CI runs: Python packages, pytest, the SiPM check, the GDS, signoff run, the pending list
```

Both first install the Python packages they use (numpy, scipy, pytest and
matplotlib, and the klayout module for the layout script) where they are
missing, and draw the GDS of the two drawn blocks. `.ci/run` installs any
missing system tools and then calls `make test`. On a clean clone with an
empty HOME, `.ci/run` on commit ba07f4c took 17.8 minutes on
8 cores and 130 CPU-minutes (user time of `time .ci/run`), with all 185
figures as in the run on e708af1 (22.6 minutes, 162 CPU-minutes), against
30 minutes and 200 CPU-minutes, so that it also fits inside CI's 120
minutes on a 2-core machine.

`make datasheet` draws the datasheet's figures and its table of electrical
characteristics from the sign-off run in `build/signoff/okelo_pulse`.

`make records` runs the project's long benches at every corner outside CI
(the gain budget, the recovery from three times full scale, and RANGE
changed under a reset; `signoff/records/okelo_pulse_records.toml`) and
writes `doc/records.rst`, misses included; it took 5.4
minutes on 8 cores and 32 CPU-minutes on commit 688c80a.

`make crossings JOBS=3` runs each block's shortest bench at the six corner
crossings that CI leaves out (`signoff/crossings/okelo_pulse_crossings.toml`)
and writes the results to `doc/crossings.rst`, misses included. `make
startup` runs the front end's start-up from a supply ramp at tt and ss_cold
(`signoff/startup/okelo_pulse_startup.toml`, one ngspice run at a time, 40 ms
of simulated time; 53 minutes on commit 8a974d2, on a machine shared with
other runs) and writes `doc/startup.rst`.

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every miss stands in `signoff/pending` |
| ngspice | every bench |
| SKY130 under `PDK_ROOT` | device models |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn blocks, through `signoff` |
| Python 3 with numpy, scipy and the klayout module | the measurements and the model in `okelo_pulse/` and the layout script |
| Icarus Verilog | the digitizer logic's testbench and reset test |
| OpenROAD-flow-scripts under `FLOW_HOME`, with Yosys and OpenROAD | the digitizer logic's flow on sky130hd |

## 4. Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level |
| `layout/` | the klayout.db script that draws input_mirror and charge_integrator |
| `benches/` | ngspice decks, the SiPM bench model and the front end's bench wrapper |
| `okelo_pulse/` | measurements run as a bench's post, and the model with its bench command |
| `rtl/` | the digitizer logic in SystemVerilog, its d_cosim wrapper, testbenches and stretcher model |
| `flow/` | the OpenROAD flow configuration and script of the digitizer logic |
| `tests/` | pytest on the measurements, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (front end, drawn blocks, crossings, start-up), the copied locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossings, start-up, and the generators with their output |
