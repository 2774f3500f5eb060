Crossed corners
===============

The locked corners pair slow silicon with the hot end and the low supply, fast silicon with the cold end
and the high supply, and add slow silicon cold. We ran each block's shortest deck once, outside CI, at the
three crossings in ``bench/crossed_corners.toml`` (``make crossed``, one ngspice process at a time, transistor
schematics with estimated wire loads):

- ``fast_hot_low``: fast MOS, HBT and passives at 105 C with VCC 2.375 V and VDD 1.14 V,
- ``slow_devices_fast_passives``: slow MOS and HBT with fast resistors and capacitors at -20 C on the low
  supplies,
- ``fast_devices_slow_passives``: fast MOS and HBT with slow resistors and capacitors at 105 C on the high
  supplies.

The last section, "Every deck at the corners and the crossings", holds the newest run of every deck and of
the lane. The sections before it are kept as they were run.

Every one of the 54 runs finished, and every block worked. One budget of the plan was missed: the
integrator's leak time constant fell below 500 ns when fast devices run hot. It was mended by moving the
integrator's reference to 0.62 vcc, and the leak is now 685 ns or more at the three crossings (see
"Redrawn integrator and ten-cell phase shifter" below). The integrator's common mode at fast_hot_low
settles 5.01 ns after the supply ramp, 0.01 ns past the plan's 5 ns, and was left as it is.

Results
-------

The runs were made on the cells as committed with this note. The phase shifter, detector and pump decks
were run after their last changes, the others on cells that have not changed since.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Plan or row
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - ``fe_bias``
     - vbn (V), droop (mV)
     - settles
     - 0.858, 5.0
     - 0.982, 4.4
     - 0.875, 5.4
   * - ``fe_rl``
     - return loss after trim (dB)
     - at most -10
     - -12.96
     - -12.87
     - -11.82
   * - ``fe_term_trim``
     - code, resistance error (%)
     - within 7 %
     - 11, -5.0
     - 12, -4.9
     - 13, +4.7
   * - ``fe_ctle_ac``
     - peaking at 5 GHz (dB), current (mA)
     - about 8 mA
     - 3.75, 8.1
     - 3.69, 7.7
     - 5.25, 8.4
   * - ``fe_ctle_slowcold``
     - compression (%), least tail Vce (V)
     - under 5 %
     - 0.15, 0.82
     - -0.04, 0.69
     - -0.02, 0.98
   * - ``fe_limiter``
     - first crossing delay (ps)
     -
     - 11.2
     - 12.5
     - 12.4
   * - ``slc_thr``
     - DAC step (mV)
     - ratiometric
     - 2.32
     - 2.22
     - 2.83
   * - ``slc_tran``
     - clock-to-Q (ps), master Vbc (mV), tail Vce (mV)
     -
     - 11.1, 363, 611
     - 11.9, 362, 356
     - 12.5, 446, 846
   * - ``slc_t2g``
     - supply current (mA)
     - 4 mA
     - 3.91
     - 3.80
     - 4.00
   * - ``pd_tran``
     - null against the input clock (UI), gain (fC/UI)
     -
     - 0.036, 27.3
     - 0.049, 26.3
     - 0.044, 25.9
   * - ``cp_dc``
     - leak time constant (ns), trim (UI/code)
     - at least 500 ns
     - **342**, 0.0184
     - 724, 0.0162
     - **426**, 0.0171
   * - ``ps_range``
     - range (ps), UI above / below the centre, kick (ps)
     - at least 120 ps, 0.6 UI each side
     - 137.2, 0.68 / 0.69, 65.4
     - 144.6, 0.68 / 0.76, 62.6
     - 172.8, 0.88 / 0.85, 84.3
   * - ``clk_tree``
     - slicer clock delay (ps), duty (%)
     - 50 +- 0.5 %
     - 7.5, 49.94
     - 8.4, 49.94
     - 8.7, 49.92
   * - ``dmx_tran``
     - errors in 104 bits
     - 0
     - 0
     - 0
     - 0
   * - ``c2c_tran``
     - rise and fall delay at 200 uA (ps)
     -
     - 252, 185
     - 317, 290
     - 240, 179
   * - ``cdm_tran``
     - errors in 36 bits, setup and hold (ps)
     - 0
     - 0, 273 / 522
     - 0, 230 / 544
     - 0, 268 / 516

Notes
-----

- The leak comes from the control path's DC load, which grows hot on fast silicon. At the rail trip it moves
  the lock by 0.0068 UI (fast_hot_low) and 0.0056 UI (fast_devices_slow_passives), against the plan's
  0.005 UI line. The static phase budget keeps most of its margin, but the plan's line is missed.
- ``bench/clk_tree.sp`` measures the 1.25 GHz clock's period from 3.5 ns in a 5 ns run. At fast_hot_low and
  slow_devices_fast_passives the second rising edge falls after the run, so that figure is not measured
  there. The dividers' first edges after reset are in the same order at every crossing.
- The phase shifter's range at fast_hot_low (137 ps) meets the row but is the narrowest seen.

Redrawn integrator and ten-cell phase shifter
---------------------------------------------

After cp_int's common-mode loop was redrawn and the phase shifter went to ten cells, we ran the decks of
those blocks again at the same three crossings (``bench/crossed.sh`` on ``cp_dc``, ``cp_cm_tran``,
``ps_range`` and ``cp_trim_tran``, schematics of commit 7332667, one ngspice process at a time). All twelve
runs finished. The integrator's leak time constant fell below 500 ns when fast devices run hot (447 ns at
fast_hot_low), and the trim DAC's reference is as slow at the crossings as at the locked corners. The
``cp_dc`` and ``cp_cm_tran`` rows below come from a later run of the working tree, after vref moved to
0.62 vcc (``doc/failures.rst``, "Integrator leak at fast_hot_low"), with the trim DAC and the pump redrawn
and with ``bench/cp_dc.sp`` holding U1 off from t = 0. Before those changes they gave 447, 685 and 702 ns.
The common mode at fast_hot_low settles 5.01 ns after the supply ramp, 0.01 ns past the plan's 5 ns. We
left it, because CP_HOLD is held until about 6.6 ns in the lane and the benches preset the integrator.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Plan or row
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - ``cp_dc``
     - leak time constant (ns), integrator (pF a side)
     - at least 500 ns
     - 685, 2.03
     - 823, 2.03
     - 1051, 2.41
   * - ``cp_cm_tran``
     - held to running (mV), settled after release (ns), after power-up (ns)
     - at most 50 mV, within 5 ns
     - -37.6, 1.96, **5.01**
     - -26.5, 1.66, 3.54
     - -27.9, 1.67, 3.33
   * - ``ps_range``
     - range (ps), above and below the centre (UI)
     - at least 120 ps, 0.70 UI
     - 150.9, 0.72, 0.79
     - 167.1, 0.79, 0.89
     - 189.8, 0.92, 0.97
   * - ``cp_trim_tran``
     - reference settled (ns), code -9 at 5 and 20 ns (uA)
     - within a few ns
     - 43.6, -0.21, -14.7
     - 35.2, -0.19, -10.6
     - 45.3, -0.25, -13.0

Trim reference after the redraw
-------------------------------

After the trim DAC's mirror was resized (``doc/failures.rst``, "Trim reference that follows the bias") we ran
``bench/crossed.sh bench/cp_trim_tran.sp`` on the working tree, one ngspice process at a time. All three runs
finished, and the reference now follows vbn at the crossings as it does at the locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - nref settled within 0.5 % (ns)
     - 9.7
     - 5.3
     - 5.0
   * - vbn settled within 0.5 % (ns)
     - 7.1
     - 8.3
     - 4.3
   * - code -9 at 5 and 20 ns (uA)
     - -23.5, -23.3
     - -14.9, -18.3
     - -22.0, -21.8

Bias, divider, detector XOR, termination and phase-shifter control
------------------------------------------------------------------

After the bias cell, clk_div2, pd_xor, the termination, cp_buf and ps_cell's steering pair were changed, we ran
the decks of those cells once more at the three crossings, on the merged cells (``bench/crossed.sh``, one
ngspice process at a time, schematics with estimated wire loads). Every run finished except one, and every
block worked where it ran.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Plan or row
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - ``fe_bias``
     - vbn within 0.5 % (ns), load within 1 % (ns)
     - settles before the 4 ns start
     - 2.05, 3.48
     - 2.01, 2.31
     - 2.45, 5.37
   * - ``cp_trim_tran``
     - trim reference within 0.5 % (ns)
     -
     - 4.27
     - 4.33
     - 4.65
   * - ``fe_rl``
     - code, return loss after trim (dB)
     - at most -10
     - 14, -12.59
     - 14, -12.44
     - 15, -11.53
   * - ``fe_term_trim``
     - code, resistance error (%), pad load (fF)
     - within 7 %
     - 14, -4.0, 118
     - 14, -2.0, 121
     - no operating point
   * - ``clk_tree``
     - divided periods c5, c2 (ps), least divider tail Vce (V)
     - divides, 0.3 V
     - 200.0, 400.0, 0.600
     - 200.0, 400.0, 0.334
     - 200.0, 400.0, 0.813
   * - ``pd_tran``
     - null against the input clock (UI), gain (fC/UI)
     -
     - 0.032, 29.7
     - 0.041, 27.2
     - 0.025, 26.8
   * - ``cp_dc``
     - leak time constant (ns), control common mode below VCC (V)
     - at least 500
     - 661, 0.57
     - 800, 0.48
     - 1032, 0.68
   * - ``ps_range``
     - range (ps), Kphi at the centre (UI/V), kick (ps)
     - at least 120
     - 180.0, 3.60, 60.4
     - 200.4, 4.31, 60.9
     - 225.8, 4.72, 81.1
   * - ``ps_range``
     - steering gate-bulk, drain-bulk (V), tail Vce (V)
     - 3.0 and 1.6 V of the hv card, 0.3 V
     - 2.07, 1.67, 0.39
     - 2.17, 1.55, 0.40
     - 2.22, 1.93, 0.49

Three results were not met in these runs. The first two are mended in the next section.

- ``fe_term_trim`` found no operating point at fast_devices_slow_passives (timestep too small in the bias
  cell's npn after 346 s), where it ran before the bias cell changed.
- The steering pair's drains reached 1.67 and 1.93 V at fast_hot_low and fast_devices_slow_passives, over the
  1.6 V drain-to-bulk limit of the kit's cards, as they did at the fast corner.
- The c1 period of ``clk_tree`` is measured only at fast_hot_low (800 ps). At the other two crossings its
  second edge falls after the 5 ns run, as before.

Termination trim deck and cascoded steering pair
------------------------------------------------

We ran ``bench/fe_term_trim.sp`` and ``bench/ps_range.sp`` again at the three crossings (``bench/crossed.sh``,
one ngspice process at a time, schematics with estimated wire loads) after the trim deck took node sets for
the bias cell's loop and ps_cell took npn cascodes under its blend pairs. Every run finished.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - ``fe_term_trim``
     - code, resistance error (%), pad load (fF)
     - 14, -4.0, 118
     - 14, -2.0, 121
     - 15, +4.9, 107
   * - ``ps_range``
     - range (ps), Kphi at the centre (UI/V), kick (ps)
     - 179.6, 3.63, 58.4
     - 200.7, 4.35, 58.9
     - 226.7, 4.80, 78.6
   * - ``ps_range``
     - steering drain to bulk (V), cascode Vbc (V), tail Vce (V)
     - 1.22, 0.48, 0.40
     - 1.10, 0.61, 0.41
     - 1.43, 0.48, 0.50

The trim deck had found no operating point because gmin and source stepping from zero fail in the bias
cell's loop, although a start-up transient of the same deck settles there. With node sets on that loop every
point converges in the first gmin pass. The steering drains now stay below the hv card's 1.6 V drain to
bulk at every crossing, and at the locked corners they reach 1.25, 1.18, 1.34 and 1.10 V (typ, slow, fast,
slow_cold) in the ps bench.

Modified detector, four-leg pump and the tree's duty-cycle restorer
-------------------------------------------------------------------

After the detector gained a latch and an XOR, the pump went to four legs weighted +1, -1, -1, +1, and the
clock tree's root took the shifter's clock through MIM capacitors, we ran the decks of those cells at the
three crossings (``bench/crossed.sh``, one ngspice process at a time, schematics with estimated wire loads).
Every run finished and every block worked.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - ``pd_tran``
     - null against the input clock (UI), gain (fC/UI)
     - 0.018, 29.6
     - 0.027, 27.3
     - 0.013, 27.0
   * - ``cp_dc``
     - leak time constant (ns), trim (UI/code)
     - 661, 0.0178
     - 800, 0.0156
     - 1030, 0.0183
   * - ``clk_tree``
     - duty cycle at the detector's port and at the shifter's output (%), tree delay to the detector (ps)
     - 50.18, 49.87, 6.5
     - 50.16, 49.85, 7.4
     - 50.57, 49.69, 7.6
   * - ``clk_tree``
     - divided periods c5, c2 (ps), least divider tail Vce (V)
     - 200.0, 400.0, 0.600
     - 200.0, 400.0, 0.334
     - 200.0, 400.0, 0.813

As before, the c1 period is measured only at fast_hot_low (800 ps), because at the other two crossings its
second edge falls after the 5 ns run.

Every deck at the corners and the crossings
-------------------------------------------

We ran every deck in ``bench/`` (22 decks) at the three crossings, and at the four locked corners for
comparison: ``bench/sim.sh DECK CORNER`` for each pair, eight runs side by side, one ngspice thread a run,
each in its own folder, on transistor schematics with estimated wire loads.

A first pass at the crossings, on the cells of commit 29ad1b3, finished 64 of its 66 runs.
``bench/fe_limiter.sp`` and ``bench/fe_channel.sp`` stopped at their first time step at
slow_devices_fast_passives, in the bias cell's start-up transistor, and the same two decks stopped at
slow_cold. The start-up transistor was saturated at every corner. R5 is now rppd at 5.5 times R6
(``doc/failures.rst``, "Bias start-up transistor in saturation", review N24). The same pass showed
``bench/clk_tree.sp`` printing a negative c1 period at two crossings; it now reads the second and third edges
after the reset is released (``doc/failures.rst``, "Divided-clock period read past the run").

The second pass ran all 154 pairs on the mended cells and benches, the cells committed with this section.
153 finished. ``bench/cp_tran.sp`` stops at fast, a locked corner, with a timestep too small in a pump switch
at 2 ns under Gear integration; it runs through with trapezoidal integration. That deck also starts the
integrator at an older common mode (VCC - 0.75 V), so its common-mode swing is the settling from that start,
and its figures are not used elsewhere; it is listed in ``signoff/pending`` (``block_decks_corners``). Every
other deck ran at every corner and crossing, and every block worked.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Plan or row
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
     - typ, slow, fast, slow_cold
   * - ``fe_bias``
     - vbn within 0.5 % (ns), Q7 Vce (V), Q5 Vbe (V)
     - settles before the 4 ns start
     - 2.06, 0.56, -0.21
     - 2.00, 0.55, -0.35
     - 2.44, 0.68, -0.08
     - 2.15, 0.61, -0.23; 2.60, 0.42, -0.40; 1.89, 0.81, -0.06; 2.50, 0.45, -0.45
   * - ``fe_rl``
     - code, return loss after trim (dB)
     - at most -10
     - 14, -12.59
     - 14, -12.44
     - 15, -11.53
     - 14, -11.98; 23, -11.43; 9, -12.46; 20, -11.65
   * - ``fe_term_trim``
     - code, resistance error (%), pad load (fF)
     - within 7 %
     - 14, -4.0, 118
     - 14, -2.0, 121
     - 15, +4.9, 107
     - 14, +2.2, 113; 23, -5.0, 120; 9, +5.7, 111; 20, -3.3, 113
   * - ``fe_ctle_ac``
     - peaking (dB), CTLE current (mA)
     - 
     - 3.75, 8.16
     - 3.69, 7.67
     - 5.25, 8.43
     - 4.47, 8.06; 5.09, 7.93; 3.78, 8.19; 5.11, 7.69
   * - ``fe_ctle_slowcold``
     - compression (%), least tail Vce (V)
     - under 5 %
     - 0.14, 0.81
     - -0.08, 0.68
     - -0.04, 0.98
     - -0.06, 0.82; -0.58, 0.73; 0.18, 0.91; -0.22, 0.66
   * - ``fe_limiter``
     - slowest crossing delay (ps), swing (mV)
     - 
     - 15.3, 283
     - 17.0, 265
     - 16.3, 352
     - 16.5, 307; 20.0, 328; 13.9, 286; 18.1, 317
   * - ``fe_channel``
     - smallest eye at the CTLE output (mV)
     - 
     - 95.6
     - 92.1
     - 137.3
     - 117.6; 135.0; 95.6; 135.1
   * - ``fe_pulse``
     - code, CTLE current (mA)
     - 
     - 12, 8.16
     - 13, 7.73
     - 17, 8.39
     - 15, 8.09; 20, 7.93; 11, 8.23; 19, 7.73
   * - ``slc_thr``
     - DAC step (mV)
     - ratiometric
     - 2.32
     - 2.22
     - 2.83
     - 2.50; 2.73; 2.23; 2.68
   * - ``slc_tran``
     - clock-to-Q (ps), tail Vce (mV), least input resolved at codes 0 and 107 (mV)
     - 
     - 11.1, 611, 5, 5
     - 11.9, 356, 5, 5
     - 12.5, 846, 5, 10
     - 12.0, 572, 5, 5; 15.4, 557, 10, 10; 9.6, 642, 5, 5; 13.4, 344, 10, 10
   * - ``slc_t2g``
     - supply (mA), Gray errors
     - 4 mA, 0
     - 3.91, 0
     - 3.80, 0
     - 4.00, 0
     - 3.86, 0; 3.58, 0; 3.99, 0; 3.79, 0
   * - ``pd_tran``
     - null against the input clock (UI), gain (fC/UI)
     - 
     - 0.018, 29.6
     - 0.027, 27.3
     - 0.013, 27.0
     - 0.022, 26.5; 0.020, 29.5; 0.010, 26.9; 0.018, 25.1
   * - ``cp_dc``
     - leak time constant (ns), lock shift at the trip (UI)
     - at least 500 ns, 0.005 UI
     - 661, 0.0061
     - 800, 0.0054
     - 1030, 0.0047
     - 961, 0.0048; 1051, 0.0051; 788, 0.0050; 1133, 0.0049
   * - ``cp_cm_tran``
     - common mode settled after power-up (ns)
     - within 5 ns
     - 5.01
     - 3.42
     - 3.31
     - 2.86; 4.13; 2.96; 3.61
   * - ``cp_match``
     - unit (uA), held (nA)
     - 
     - 296, 0.03
     - 263, 0.00
     - 269, 0.04
     - 262, 0.00; 267, 51.40; 263, 0.00; 236, 0.00
   * - ``cp_trim_tran``
     - trim reference within 0.5 % (ns)
     - 
     - 4.29
     - 4.34
     - 4.55
     - 4.21; 4.96; 3.65; 4.87
   * - ``cp_tran``
     - integrator capacitance seen by the pump (pF)
     - 
     - 1.80
     - 1.95
     - 2.34
     - 2.19; 2.17; stops; 2.50
   * - ``ps_range``
     - range (ps), Kphi at the centre (UI/V), cascode Vbc (V)
     - at least 120 ps
     - 179.6, 3.63, 0.48
     - 200.7, 4.35, 0.61
     - 226.7, 4.80, 0.48
     - 213.4, 4.68, 0.56; 242.8, 4.63, 0.52; 177.8, 4.20, 0.56; 244.5, 5.47, 0.63
   * - ``clk_tree``
     - detector clock duty (%), c1 period (ps), least divider tail Vce (V)
     - 50 +- 0.5 %, 0.3 V
     - 50.18, 800, 0.600
     - 50.16, 800, 0.334
     - 50.57, 800, 0.813
     - 50.33, 800, 0.544; 50.83, 800, 0.511; 50.10, 800, 0.629; 49.94, 800, 0.299
   * - ``dmx_tran``
     - errors in 104 bits
     - 0
     - 0
     - 0
     - 0
     - 0; 0; 0; 0
   * - ``c2c_tran``
     - rise and fall delay at 200 uA (ps)
     - 
     - 252, 185
     - 317, 290
     - 240, 179
     - 246, 220; 405, 283; 171, 171; 328, 310
   * - ``cdm_tran``
     - errors in 36 bits, setup and hold (ps)
     - 0
     - 0, 273, 522
     - 0, 230, 544
     - 0, 268, 516
     - 0, 247, 526; 0, 244, 552; 0, 257, 513; 0, 217, 546

Notes on the second pass:

- The integrator leak's time constant is at least 661 ns against the plan's 500 ns, but the lock shift at the
  rail trip exceeds the plan's 0.005 UI line at fast_hot_low (0.0061 UI), slow_devices_fast_passives
  (0.0054), slow (0.0051) and fast (0.0050, 0.00504 unrounded). The static phase rows are met at slow and
  slow_cold with this leak. Listed in ``signoff/pending`` (``block_decks_corners``).
- cp_int's common mode settles 5.01 ns after the supply ramp at fast_hot_low, 0.01 ns past the plan's 5 ns,
  as before (listed).
- ``bench/clk_tree.sp`` gives its second divider 0.299 V of tail Vce at slow_cold, against the 0.3 V that
  the lane's goal holds, and its detector clock a duty cycle of 50.57 % at fast_devices_slow_passives and
  50.83 % at slow, against the plan's 50 +- 0.5 %. The old bias cell gave the same 0.299 V. This deck takes
  vbn from a diode through an E source and holds the shifter's control at VCC - 1.1 V, an older common mode,
  so it does not bias the tree as the slice does; the lane's clock deck, with the bias cell and cp_buf, gave
  0.320 V at slow_cold and 0.501 to 0.503 duty in the CI run of commit 4317480, and 0.499 to 0.500 at the
  crossings below. Listed.
- cp_match's held pump passes 51 nA into the integrator at slow, against 0.04 nA or less elsewhere. At slow
  the legs' base currents pull the hold node 0.44 V below VCC, which leaves it only 0.32 V above the switch
  bases. Nothing was changed: the logic asserts CP_RST whenever it asserts CP_HOLD (``doc/logic.rst``), and the
  reset switch holds the control then.
- The slicer resolves 10 mV but not 5 mV at code 107 at fast_devices_slow_passives, as it does at both codes
  at slow and slow_cold; 5 mV elsewhere. The smallest eye in the lane is 92 mV or more.

The lane at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench ran outside CI at each crossing, through ``signoff sim`` on a copy of ``signoff/klorx.toml``
with the three crossings added as corners (not committed), one crossing a run, three runs side by side. It
runs the block decks, the model, the logic's bring-up and the transistor lane, as CI does at the locked
corners. At fast_hot_low its CTLE and slicer threshold deck stopped at a threshold code's edge, so the lane
gave no value. That deck now integrates with Gear (``doc/failures.rst``, "Slicer threshold deck stopped at
fast_hot_low", review N25), and the three lanes below ran on the committed cells and benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row at the locked corners
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - bit errors, 128 bits compared
     - 0
     - 0
     - 0
     - 0
   * - smallest eye at the slicer inputs (mV)
     - at least 60 at slow, slow_cold
     - 94.6
     - 92.6
     - 123.2
   * - energy (pJ/bit)
     - at most 28 at typ
     - 24.9
     - 23.3
     - **28.2**
   * - model against lane, smallest eye (%)
     - at most 20
     - 0.39
     - 0.53
     - 1.58
   * - sampling instant after the eye centre (UI)
     - none of its own
     - -0.04
     - -0.03
     - 0.245
   * - duty cycle at the detector's clock
     - none of its own
     - 0.499
     - 0.499
     - 0.500
   * - least tail Vce of any gate family (V)
     - at least 0.3 at slow_cold (goal)
     - 0.407 (ps_cell)
     - 0.354 (t2g_xor)
     - 0.506 (ps_cell)
   * - CPU time of the run, user (s), beside the other runs
     -
     - 553
     - 637
     - 540

The lane carried its PRBS without error at every crossing. Two figures stand out, though neither is a row
there:

- The energy at fast_devices_slow_passives, 28.2 pJ/bit on the high supplies at 105 C, is over the 28 pJ/bit
  that the specification sets at typical; the locked fast corner, on the same supplies at -20 C, gives 27.8. Listed
  (``block_decks_corners``).
- At fast_devices_slow_passives the slicers sample 0.245 UI after the model's eye centre, where the smallest
  eye is still 123 mV. A run of the same crossing made before the slicer deck moved to Gear gave 0.19 UI
  (the other figures within 0.5 mV and 0.04 pJ/bit), so this figure moves with small changes in the block
  decks that set the logic's codes. slow_cold gave 0.19 UI in CI.
