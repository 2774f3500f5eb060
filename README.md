# klorx

klorx is a 10 GBd PAM4 receiver slice (20 Gb/s) in IHP SG13G2 for mesochronous chip-to-chip links, where
both chips take their clock from one board reference and only phase and slow wander are unknown. The slice
runs from the pad to sixteen 1.25 Gb/s CML outputs and a CMOS 1:4. A delay-locked loop around a triwave
phase detector moves the 10 GHz reference clock onto the data, so nothing oscillates and jitter does not
accumulate. The CML is npn13G2 at 2.5 V and the CMOS is sg13_lv at 1.2 V.

```
 bench TX - channel - RXP/RXN - term - CTLE -+- slicer x3 - therm2gray - CML 1:8 x2 - cml2cmos x16 - CMOS 1:4
             (pads)                          |                 ^ thresholds (8-bit DAC each)
                                             +- limiter - triwave PD - pump, integrator, 2 poles, buffer -+
 CLKP/CLKN 10 GHz - clk_in - phase shifter (6 cells) <-------------------------------------------------+
                                  +- clock tree - slicers, PD, /2 /2 /2 - demultiplexers
```

## Results

Every figure below comes from the transistor schematics in ngspice, with kit devices, junction areas and
estimated wire loads. No block is drawn yet, so nothing is extracted.

| Row | Limit | typ | slow | fast | slow_cold | Run |
|---|---|---|---|---|---|---|
| bit errors, 128 bits compared | 0 | 0 | 0 | 0 | 0 | lane |
| smallest eye at the slicer inputs (mV) | at least 60 at slow, slow_cold | 102.0 | 82.3 | 100.3 | 101.2 | lane |
| energy (pJ/bit) | at most 28 at typ | 22.8 | 21.1 | 24.6 | 20.4 | lane |
| sampling instant after the eye centre (UI) | none of its own | 0.13 | 0.19 | 0.14 | 0.075 | lane |
| differential return loss to 5 GHz (dB) | at most -10 | -12.2 | -11.7 | -12.8 | -11.9 | rx |
| phase-shifter range (ps) | at least 120 | 144.6 | 160.4 | 127.0 | 161.4 | ps |

The lane and rx figures come from `signoff run signoff/klorx.toml` as `.ci/run` calls it. The ps figures
come from `signoff sim signoff/klorx.toml ps` at each corner, because `signoff run` refuses that deck (see
`signoff/pending`). The last lane row is not the `static_phase` row, which needs the extracted detector and
is not built. It shows that the detector still locks late of the eye centre (`doc/failures.rst`). The
-13 dB return-loss stretch is missed at every corner. At fast the lane takes about 95 minutes of one core,
the longest of the four corners.

The lane run proves no low error rate. It compares the stated number of bits, and ngspice's devices are
silent in transient. Every row that is not met or not built yet is listed in `signoff/pending` with its
reason, and CI prints that list. `doc/img/lane_eye_typ.png` is the eye at the slicer inputs of the lane
run at typical, drawn by `make eye` (`klorx/plot_lane.py`), and `doc/img/channel_loss.png` is drawn by
`channel/plot_channel.py`.

## Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
bash .ci/run       # installs what the project needs, builds, runs the tests and sign-off
make lane          # runs the lane at the typical corner (CORNER=slow, fast or slow_cold for others)
```

`make check` is the test command that `.ci/run` calls. It netlists every xschem cell, runs the pytest
tests and runs `signoff run` on every configuration in `signoff/`.

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, xschem
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a cell |
| `spice/` | hand-written SPICE levels above the leaves, and the slice as the lane runs it |
| `bench/` | block testbenches (ngspice decks), `bench/sim.sh` to run one at a corner |
| `bench/behavioural/` | behavioural stand-ins of every block, for testbenches only |
| `channel/` | the channel model, its generator and plot |
| `klorx/` | PRBS, bench transmitter, measurements and the lane bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the logic's rules and plots |

## Lane bench

The lane bench (`python3 -m klorx.lane`, run by signoff at every corner) carries Gray-coded PRBS7 PAM4
from the bench transmitter (1.6 Vppd open circuit behind 50 ohm a side, 25 ps edges, DC blocks) through the
channel model and pads into the transistor slice. The reference is 10 GHz from 50 ohm a side, 600 mVppd
into the clock input's terminations, with 20 ps edges, and IREF is 100 uA.

Every deck starts from zero with ramped supplies, because ngspice finds no operating point for the HBT
stacks. The bias needs about 10 ns to settle, so the resets are released and the data starts at 11 ns.
The integrator is held at its centre by the pump's reset until then. The run then gives 40 UI of settling
and compares 64 symbols (128 bits) at the sixteen CML outputs on whole 8-symbol words in their fixed slot
order, about 150 UI in all.

Until the model and the logic exist, the lane takes its settings from short transistor runs at the same
corner, made by the same script before the lane:

- the thresholds come from the CTLE output levels at the eye centre of a front-end run, with the DAC
  step per corner from `bench/slc_thr.sp`,
- the slicers' sampling instant comes from an aperture run, in which thirteen slicers see input steps at
  8 ps spacing around one clock edge,
- the reference clock's phase is set from the measured clock-path delay at the control that the reset
  integrator gives, so that the slicers start at the eye centre,
- the termination code comes from `bench/fe_rl.sp`.

These are not yet the codes that the logic finds on the model, which `signoff/pending` records.

The lane prints `errors`, `bits`, `eye_mv` (the smallest of the three eyes at the slicer inputs at the
recovered sampling instants), `pj_per_bit` (both supplies, the CMOS 1:4 counted sixteen times) and
`phase_err_ui`, the slicers' mean sampling instant against the eye centre of the same CTLE waveform.
