# klorx

klorx is a 10 GBd PAM4 receiver slice (20 Gb/s) in IHP SG13G2 for mesochronous chip-to-chip links, where
both chips take their clock from one board reference and only phase and slow wander are unknown. The slice
runs from the pad to sixteen 1.25 Gb/s CML outputs and a CMOS 1:4, and SystemVerilog logic trains it. A
delay-locked loop around a modified triwave phase detector moves the 10 GHz reference clock onto the data,
so nothing oscillates and jitter does not accumulate. The CML is npn13G2 at 2.5 V and the CMOS is sg13_lv at
1.2 V.

```
 bench TX - channel - RXP/RXN - term - CTLE -+- slicer x3 - therm2gray - CML 1:8 x2 - cml2cmos x16 - CMOS 1:4
             (pads)   replica, TERM_CMP      |   ^ thresholds (8-bit DAC each)                         |
                                             +- limiter - triwave PD - pump, trim DAC, integrator,     |
                                                          2 poles, buffer -+                            |
 CLKP/CLKN 10 GHz - clk_in - phase shifter (10 cells) <--------------------+                   D312, CLK312
                                  +- clock tree - slicers, PD, /2 /2 /2 - demultiplexers               |
                                     logic (rtl/): sequencer, checker, adaptation, trims, recentring <-+
```

## Results

Every figure below comes from transistor schematics in ngspice (kit devices, junction areas, estimated wire
loads) or from the model built on block decks of those schematics. No block is drawn yet, so nothing is
extracted. The figures come from one run of `.ci/run` on the CI host, in a fresh clone with an empty HOME,
on commit 4317480. The commit after it changes only the documents.

| Row | Limit | typ | slow | fast | slow_cold | Source |
|---|---|---|---|---|---|---|
| bit errors, 128 bits compared | 0 | 0 | 0 | 0 | 0 | lane, schematic |
| smallest eye at the slicer inputs (mV) | at least 60 at slow, slow_cold | 115.9 | 126.7 | 101.2 | 120.9 | lane, schematic |
| energy (pJ/bit) | at most 28 at typ | 25.7 | 23.4 | 27.8 | 23.0 | lane, schematic |
| model against lane, smallest eye (%) | at most 20 | 0.29 | 9.23 | 0.66 | 4.75 | lane and model |
| sampling instant after the eye centre (UI) | none of its own | -0.04 | 0.02 | -0.025 | 0.205 | lane, schematic |
| duty cycle at the detector's clock | none of its own | 0.503 | 0.502 | 0.503 | 0.501 | block decks in the lane, schematic |
| least tail Vce of any gate family (V) | at least 0.3 at slow_cold (goal) | 0.468 | 0.319 | 0.600 | 0.316 | block decks in the lane, schematic |
| differential return loss to 5 GHz (dB) | at most -10 (stretch -13) | -11.98 | -11.43 | -12.46 | -11.65 | rx, schematic |
| termination code from TERM_CMP | none | 14 | 23 | 9 | 20 | rx, schematic |
| phase-shifter range (ps) | at least 120 | 213.4 | 242.8 | 177.8 | 244.5 | ps, schematic |
| steering drain to bulk in the shifter (V) | at most 1.6 (kit rating) | 1.25 | 1.18 | 1.34 | 1.10 | ps, schematic |
| static phase error (UI) | at most 0.08 at slow, slow_cold | | 0.017 | | 0.016 | pd, schematic |
| static phase error, five mismatch samples at typ (UI) | at most 0.08 | 0.077, 0.156, 0.088, 0.026, 0.109 | | | | pd, schematic, not met |
| lock from the worst start (UI) | at most 400 | 118 | 144 | 117 | 127 | model |
| checker errors, drift toward later data | 0 | 0 | 0 | 0 | 0 | model |
| checker errors, drift toward earlier data | 0 | 0 | 0 | 0 | 0 | model |
| threshold error after adaptation (mV) | at most 8 | 3.33 | 0.62 | 1.70 | 1.14 | model and logic |
| threshold error, five mismatch samples at typ (mV) | at most 8 | 1.64, 3.62, 2.50, 3.53, 2.55 | | | | model and logic |
| eye width at 1e-12, estimate (UI) | stretch, at least 0.35 | 0.547 | 0.548 | 0.514 | 0.576 | model |
| logic bench failures, cases, unknown outputs after reset | 0, at least 4, 0 | 0, 5, 0 | | | | logic (cocotb, Icarus) |

Notes on the table:

- The detector is the modified triwave detector (Bulzacchelli, "Delay-locked loop clock recovery", appendix
  A, section A.4), whose null moves by -(D - 0.5) UI with the duty cycle D of its clock, against 3(D - 0.5)
  for the standard one (review N20). The clock tree's root takes the shifter's clock through MIM capacitors,
  which halves the shifter's duty-cycle error in mismatch (review N23). In the five typical samples the
  detector's clock ran at 0.44 to 0.58 and every sample gave its figures.
- The static phase error over mismatch samples is not met. In samples 2, 3 and 5 the loop locks 0.156,
  0.088 and 0.109 UI from the model's eye centre at the logic's code, which comes from block decks that draw their
  mismatch apart from the loop's own (review N7, `signoff/pending`).
- The least tail Vce at slow_cold is therm2gray's XOR (0.316 V). The seven families are printed at every
  corner by the lane (`tail_vce_FAMILY_v`), and at slow_cold each is a printed row held by a goal.
- The detector bench lets its loop settle from 64 UI, checked every 32 UI, and refuses a loop that still moves
  at 192 UI (review S10). Six of its seven runs settled at 64 UI, and typical sample 1 at 96 UI.
- The -13 dB return-loss stretch is missed at every corner. The eye-width stretch is met.
- The three [[fault]] entries (termination replica fed by one IREF copy, integrator capacitors ten times
  too large, the logic's termination search reversed) are run by CI. The trim DAC's sign bit drawn like the
  other bits is not entered (`fault_pd` in `signoff/pending`).
- Outside CI, every deck in `bench/` ran at the four corners and the three crossings of
  `bench/crossed_corners.toml`, and the lane ran at the three crossings through `signoff sim` (last section
  of `doc/crossed_corners.rst`), all on transistor schematics, on commit 4cf0c71's cells. The lane compared 128 bits without error at each crossing, with a smallest
  eye of 92.6 mV or more. At fast_devices_slow_passives it drew 28.2 pJ/bit, over the 28 that the
  specification sets at typical, and what else the crossings missed is in `block_decks_corners` in
  `signoff/pending`.
- The lane proves no low error rate: it compares 128 bits a corner, and ngspice's devices are silent in
  transient. The eye width is a model estimate under the noise and jitter that `klorx/model_eye.py` states.

Every row that is not met, and every part not built yet, is in `signoff/pending` with its reason, and CI
prints that list. `doc/design_review.rst` keeps the review's cases with the run that covers each,
`doc/failures.rst` the design failures with cause and fix, `doc/crossed_corners.rst` every block deck
and the lane at the crossed corners, and `doc/logic.rst` the logic. `doc/img/lane_eye_typ.png` is the eye at the slicer inputs
of a lane run at typical (`make eye`), and `doc/img/channel_loss.png` the channel's loss
(`channel/plot_channel.py`).

### CPU time of the benches

Every bench runs its own block decks and the logic's bring-up, in its own run folder, every time. The table
gives CPU minutes of single-bench runs at one corner on commit a5cd13c, one bench at a time on the CI host
(Xeon at 2.0 GHz, 8 cores) with nothing else running, from `time -v` around `signoff sim ... --samples 0
-j 1`, with ngspice's own CPU per deck as the benches log it. The same block decks at typical took 341 and
344 CPU s in two of these runs, with single decks 10 to 20 % apart, so a figure holds to about 10 %.

| Bench and corner | Block decks (clock deck) | Own transistor runs | Model, cocotb and Python | Whole bench | Runs in one sign-off | Budget a run |
|---|---|---|---|---|---|---|
| lane, typ | 5.7 (3.6) | preset 0.3, lane 13.2 | 1.1 | 20.3 | 4 | 10 |
| pd, slow | 4.5 (2.8) | preset 0.3, loop 8.0 (settled at the first check, 64 UI) | 1.0 | 13.8 | 2, and 5 samples at typ | 10 |
| model, typ | 5.7 (3.6) | | 1.0 | 6.8 | 4, 5 samples at typ, and 4 for its fault | 2.5 |
| logic, typ | 5.7 (3.4) | | five cocotb cases 4.0 | 9.9 | 1, and 1 for its fault | 4 |
| ps, typ | | 2.1 | | 2.1 | 4 | 3 with rx |
| rx, typ | | 0.1 | | 0.1 | 4, and 4 for its fault | |

Taking each bench's figure for all its runs, one sign-off comes to about 296 CPU minutes against the 150 that
the sign-off may take. The budget is not met (`sim_budget` in `signoff/pending`). The block decks are about
half of it: each of the 26 bench runs that need the model makes them for itself, at 4.5 to 5.7 CPU minutes
against 1.5, and the clock deck alone takes 2.8 to 3.6. That deck clocks the detector as the slice does,
through clk_in, the ten-cell shifter and the tree (review S6), and the shifter is 40 % of each of its time
steps. Where its time goes, and what was tried, is in `doc/failures.rst` ("Where the clock deck's time goes").
The transistor transients are Newton-bound at the 2.5 ps largest step: the lane's transient at typ takes 6659
time points (the run above), all but 0.8 % at that step in an earlier count, with about 4.5 Newton iterations
a point. A 5 ps step stops the lane, the detector loop and the clock deck with a timestep too small, and moves
the shifter deck's delays by up to 10 ps.

The run of `.ci/run` that gave the results above (commit 4317480, in a fresh clone with an empty HOME) took
1469 s on an 8-core AMD EPYC host: spec runs 1119 s and fault runs 323 s, with the pytest tests (103 s) beside
them. That is within the 45 minutes that CI must keep. The CPU table above comes from the earlier CI host, a
Xeon at 2.0 GHz, and was not measured again on this one. On that host the run of commit b69c742 took 3398 s
(spec runs 2633 s, fault runs 710 s, pytest 3.3 minutes beside them), the run of commit 3c73da4 3605 s, and
the run of commit 18e0e1c, whose detector bench settled for a fixed 128 UI, 3709 s. The spec runs cannot take
less than two waves of the longest jobs: there the eleven lane and detector runs took 950 to 1750 s each under
CI's load, and only eight run at once.

## Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
bash .ci/run       # installs what the project needs, builds, runs the tests and sign-off
make lane          # runs the lane at the typical corner (CORNER=slow, fast or slow_cold for others)
```

`.ci/run` installs make, python3-venv and python3-pip from Debian, builds a virtual environment in
`build/venv` from `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), and runs
`make check`. That netlists every xschem cell into `build/xschem`, then runs the pytest tests (561,
2 to 4 minutes) beside `signoff run` on every configuration in `signoff/`, with one sign-off job a core.
The sign-off ends with the pending list. Results land in `build/signoff/klorx/` (`report.json`,
`spec/table.md`, `spec/values.csv` and each run's decks and logs). `make lane` runs the lane bench at one
corner in about 20 CPU minutes on the CI host (block decks 5.7, the logic's bring-up and the preset 1.4,
lane 13.2) and leaves its run in `build/signoff/klorx.sim.lane/spec/lane/typ`.

The machine provides the rest, and `.ci/run` does not install it: ngspice 45, xschem, Icarus Verilog 13,
Yosys, the `signoff` command and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the
project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

Other targets: `make sim DECK=bench/X.sp CORNER=typ` runs one block deck, `make eye` draws the lane's eye
at typical, and `make crossed` runs the block decks at the crossed corners (`doc/crossed_corners.rst`);
`bench/sim.sh` takes a crossing's name as its corner too.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a cell |
| `spice/` | hand-written SPICE levels above the leaves, and the slice as the lane runs it |
| `bench/` | block testbenches (ngspice decks), `bench/sim.sh` to run one at a corner, the crossed corners |
| `bench/behavioural/` | behavioural stand-ins of every block, for testbenches only |
| `channel/` | the channel model, its generator and plot |
| `klorx/` | PRBS, bench transmitter, measurements, block decks for the model, the model, the lane, logic and detector benches |
| `rtl/` | the training logic, SystemVerilog |
| `tests/` | pytest tests, `tests/logic/` the cocotb benches and the Icarus reset test, `tests/faults/` planted bugs, `tests/cases/` inputs we wrote |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the logic, crossed corners and plots |

## Benches

Every transient deck starts from zero with ramped supplies, because ngspice finds no operating point for
the HBT stacks, and runs with KLU and a 2.5 ps largest step. The bias cell brings vbn within 0.5 % of its
value 1.9 to 2.6 ns after power-up at the locked and crossed corners, so resets are released at 3 ns and the
block decks measure from 4 ns.

**Block decks** (`klorx/blocks.py`). Short transistor decks at the bench's own corner give the model its
parameters, and every bench that needs them runs them itself, two at a time, in its own run folder:

- the front end's AC response, input impedance and noise, from an operating point seeded by a short
  start-up transient of the same circuit,
- the CTLE's levels and each slicer's offset and DAC step,
- the phase shifter's delay against control, its kick and the narrowest shortened phase of the running
  clock that it passes, with the control taken from cp_buf as in the slice,
- the control path's transfer and leak, and the pump's currents,
- the termination replica's code,
- one clock deck, where the reference passes clk_in, the ten-cell shifter at the centred control and the
  clock tree with its real loads. The slicers drive therm2gray, and the detector and pump see PAM4 at the
  CTLE's levels. It gives each slicer's aperture and memory, the detector's gain and null with the trim
  step, the delays from the reference to the slicer and detector clock ports, the duty cycle at the
  detector's port (`pd_clock_duty`) and the worst tail Vbc and least tail Vce of each gate family.

The phase-shifter deck adds ps_cell's tail to the families. The lane bench prints the families as
`tail_vbc_FAMILY_v` and `tail_vce_FAMILY_v`, and at slow_cold each least Vce is a printed row held to 0.3 V
by a goal. Mismatch samples reach the decks through the header's seed.

**Model** (`klorx/model*.py`, bench `model`). The bit-by-bit model takes the channel from
`channel/channel.spice` (its own AC run), loads it with the measured front end, and runs the loop symbol by
symbol: modified triwave detector with its pattern jitter, pump, leaking integrator, two poles, the phase shifter's
measured delay table, drift and recentring in two half-UI steps with the clock edges kept in order. Each
slicer decides with its input moved by its measured memory toward its last decision, and the eye centre is
where the eyes that the slicers see in this way are largest. It prints
`lock_ui` (worst start over 1/16 UI steps and the unstable null), `drift_late_errors` and
`drift_early_errors` (1 ps/us from 0.05 UI short of a trip, 200 k symbols, one recentring), `thr_err_mv`
(after the logic's bring-up around the model) and `eye_width_ui`. A rate or width from the model is an
estimate. It assumes the CTLE's output noise from `.noise` (0.55 to 0.64 mV rms, common to the three
slicers, with no preamp noise), 0.2 ps rms on the reference, and the detector's pattern jitter as the loop
passes it. It takes the kick measured at the control's centre as HANDBACK/63 of its full-drive size, the
termination's resistance as moving 79 % of 50 ohm over 31 codes around the replica's code, and merges every clock
phase narrower than the shortened phase that the phase-shifter deck measured.

**Logic** (`rtl/`, bench `logic`). The cocotb bench in Icarus closes the termination and threshold loops
around the model at typical: a bring-up, a bring-up that starts 0.35 UI early with 1 ps/us of drift so that a
trip falls inside a sweep, a recentring toward later and one toward earlier data, and an input too small,
where adaptation must time out with its error code. Each of the five cases runs in a simulator of its own,
side by side. An Icarus reset test fails on any unknown output. `doc/logic.rst` has the phases,
error codes, register map and both recentrings.

**Lane** (`klorx/lane.py`, bench `lane`). At its corner the lane runs the block decks, the logic's bring-up on
the model, then the whole transistor slice on the codes that the logic found (thresholds, termination,
detector trim) with the integrator preset to the model's locked voltage. It carries Gray-coded PRBS7 PAM4
from the bench transmitter (1.6 Vppd open circuit behind 50 ohm a side, 25 ps edges, DC blocks) through the
channel model and pads, with the 10 GHz reference from 50 ohm a side (600 mVppd, 20 ps edges) and IREF at
100 uA. After 40 UI of settling it compares 64 symbols (128 bits) at the sixteen CML outputs on whole
8-symbol words in their fixed slot order. It prints `errors`, `bits`, `eye_mv` (the smallest of the three
eyes at the slicer inputs at the recovered instants), `pj_per_bit` (both supplies, the CMOS 1:4 counted
sixteen times), `phase_err_ui` (the slicers' mean instant against the eye centre of the same CTLE waveform)
and `model_agree_pct` (the model's smallest eye against the lane's on the same symbols and instants). The
run proves no low error rate: it compares the stated number of bits, and ngspice's devices are silent in
transient.

**rx** and **ps** are plain decks: `bench/fe_rl.sp` trims the termination by binary search on TERM_CMP, as
the logic does, and gives the return loss to 5 GHz. `bench/ps_range.sp` drives the ten-cell shifter from
cp_buf, with the real bias, over the integrator's +-0.5 V, and gives the delay against control, its centre,
Kphi at the trips, the kick, the steering pair's highest gate-bulk and drain-bulk voltages and its tail's
least Vce.

**Detector** (`klorx/pd_bench.py`, bench `pd`). At its corner the bench runs the block decks and the logic's
bring-up on the model, as the lane does, then closes the loop on transistors from the transmitter through
channel, front end, slicers, detector, pump, integrator, control path, phase shifter and clock tree, with
the demultiplexers left out. The integrator starts at the model's locked voltage and CP_HOLD is released
as in the lane. From 64 UI of settling, and every 32 UI after it, ngspice halts and the loop's phase over
the last 32 UI is compared with the phase over the same symbols a period earlier. Once they agree within
0.02 UI the run ends there; a loop that still moves at 192 UI gives no value. The bench then averages the
middle slicer's sampling instant over the PRBS7 period (127 UI) before that stop against the model's eye
centre, because the detector's pattern moves the lock by a few hundredths of a UI within the period. It
prints `settled_ui`, `static_err_ui`, the worst of the locked error and the same error moved by the control path's leak at
+-0.5 UI of control offset (`static_err_centre_ui`, `static_err_plus_ui`, `static_err_minus_ui`).
It also refuses a run in which vbn has not settled within 0.5 % before the window (`vbn_settled_ns`).
In a mismatch sample the loop runs at the logic's code, which comes from block decks that draw their
mismatch in their own netlist order, so the figure includes the loop's own detector and pump offsets
untrimmed (review N7). The loop deck uses Gear integration.
