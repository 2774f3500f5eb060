Design failures
===============

Short notes on failures met while building the lane, each with its cause and fix.

Reference clock offset by its own DC blocks
-------------------------------------------

The first lane benches drove the reference clock from a pulse source that starts at its low level. The
operating point then charged the bench's DC blocks to that level, so the clock input saw a one-sided
square wave with no zero crossing, and the slicer aperture run found no clock edge. The bench clock now
rests at its mid level until its first edge (``clock_source`` in ``klorx/lane.py``), and every other source
behind a DC block starts at zero for the same reason.

Block decks that signoff could not read
---------------------------------------

The first block decks included ``corner.spice`` and ``cells.spice`` themselves. signoff supplies the
models and cells to a deck bench and refused the include of a file that it does not know, so the return
loss deck could not serve the ``rx`` bench. ``bench/sim.sh`` now adds both includes to a copy of the deck
in its run folder, and decks carry neither.

Termination switches over the pad capacitance budget
----------------------------------------------------

The 5-bit trim over +-30 % uses sg13_hv switches behind each leg. Their off capacitance adds to the cell's own
10 fF at the pad, so the pad sees about 102 fF at 5 GHz with the code for 50 ohm, against 60 fF planned.
Narrower switches (6 um) did not help at typical and were worse at slow. The return loss still meets
-10 dB at every corner in ``bench/fe_rl.sp`` (-11.7 to -12.8 dB), but the -13 dB stretch is missed. A trim
range of about +-15 % would reach it, which is a change of plan and is not made.

Hold margin of the CMOS 1:4
---------------------------

With the 1.25 GHz clock converted in the same polarity as the data outputs, the CML-to-CMOS delay (about
190 ps) left the 1:4 only about 77 ps of hold margin. The clock converter now takes c1 inverted, which
gives 247 ps of setup and 526 ps of hold at typical in ``bench/cdm_tran.sp``.

Operating point of the HBT stacks
---------------------------------

ngspice's operating point of decks with many npn13G2 stacks fails in the direct Newton step, because the
self-heating node of the kit's VBIC model goes to NaN. Gmin stepping then took 90 s for thirteen slicers and
did not converge at all for the phase-shifter chain. Every lane deck now skips the operating point (uic)
and ramps the supplies and IREF from zero in 0.2 ns, with the DC blocks started at the inputs' common mode.

Slow start of the bias cell
---------------------------

From ramped supplies the bias cell took about 10 ns to reach its operating point, because the 0.5 mA
mirror output alone charges the 2.4 pF compensation capacitor on ``unit_c``. That wait was 43 % of the
lane's simulated time. Presetting the cell's capacitor nodes from a run of the cell alone did not work:

- with the supplies stepped at t = 0, the internal nodes of the kit's PSP transistors start at 0 V and
  ``.ic`` cannot reach them, so the mirror gate ``copy`` fell to 0.2 V within 10 ps and ``vbn``
  overshot to 1.1 V,
- with ramped supplies, preset nodes above the rising VCC forward-bias the mirror's drain junctions,
- a preset ``vbn`` turns every tail on before its collector is up, and the first time point does not
  converge.

The cell now has a start-up. Q5 lifts ``unit_c`` to about VCC - Vbe while ``vbn`` is low, Q7 pulls Q5's
base down as ``vbn`` nears its value, and the diode Q6 keeps Q5's reverse Vbe under 1 V. It draws about
55 uA once started. From ramped supplies ``vbn`` and the VCC current come within 1 % of their settled
values by 2.5 ns (fast), 3 ns (typ), 4 ns (slow) and 5 ns (slow_cold), against 10 to 11 ns before.
Every deck now releases its resets at 4 ns (``READY``), and decks that need the bias exact measure after
6 ns (``SETTLED``).

Time step collapse at a transmitter corner
------------------------------------------

With KLU and a 2 ps largest step, the slow front-end deck stopped at exactly 15.625 ns, the end of the
transmitter's ramp into symbol 46, with "Timestep too small" in a limiter transistor (``xlim.xq4``).
Gear integration and ``itl4=100`` did not help. The last accepted time point was one ulp (3.3e-24 s)
short of the PWL corner, and ngspice then had to close the gap with a step far below its minimum, at
which the Newton iteration cannot converge. The limiter transistor only happened to be the device that
failed at that step.

After every source corner ngspice steps 0.1, 0.2, 0.4 and 0.8 of the largest step and then whole steps.
With a 2 ps largest step the next transmitter corner, 25 ps or 75 ps later, lies exactly on that ladder,
so rounding decides whether the sum falls one ulp short. Every transient deck now uses a 2.5 ps largest
step, which puts every transmitter and reference-clock corner spacing (20, 25, 30, 50, 75 and 100 ps)
half a step off the ladder. ``step_ladder_distance`` in ``klorx/deck.py`` computes the distance and
``tests/test_deck.py`` holds the largest step clear of those spacings. A 5 ps step is also clear of
them, but the typical lane deck then stopped at 3.64 ns in the clock's CML-to-CMOS converter.

Late sampling: an over-equalising CTLE and a long detector replica
------------------------------------------------------------------

The first lane sampled 0.13 UI (typ) to 0.19 UI (slow) after the eye centre. A least-squares pulse fit
of the CTLE output (cursors -2 to +5, ``bench/fe_pulse.sp`` with ``klorx/pulse_fit.py``) showed a first
post-cursor of -14 mV against a 98.6 mV main cursor at the pulse peak. The CTLE over-equalised (zero
near 2 GHz, 7.2 dB of peaking), so the vertical eye was largest 24 ps before the pulse peak and 26 ps
before the crossings' mid-point plus half a UI, where the triwave detector centres. The degeneration
capacitor went from 340 fF to 220 fF (zero near 3 GHz, 4.5 dB of peaking at typ). The first
post-cursor is now -3.1 % to +5.3 % of the main cursor over the corners, and the eye centre lies within
-12.4 to +9.6 ps of the detector's point (schematic, 48 symbols a run, four corners). The eye at the
detector's point went from 71 to 105 mV to 106 to 133 mV.

The detector's three-stage clock replica (13.6 ps, sized for a limiter and preamp that did not exist
yet) made the slicers sample early once the CTLE was fixed. It is removed, and the latches take the
tree's clock directly. The spread over corners and mismatch is left to the detector trim.

Clock-follower level shift in the slicer
----------------------------------------

The slicer's master clock pair works with Vbc of +0.35 to +0.44 V while it tracks, because the preamp's
400 ohm loads drop 0.4 V. A 0.3 V resistor shift in the clock followers cut Vbc to 95 mV but slowed
clock-to-Q by 1.3 to 4.8 ps and left the tails about 0.05 V at slow_cold. A bypassed 0.22 V shift and a
bleed current into the preamp loads gave no gain in sampling instant, aperture or memory either
(``bench/slc_tran.sp``), so no shift was installed. The slicer's sampling instant at slow (105 C) lies
within 1.2 ps of typical. The master keeps 3.7 to 8.6 mV (input-referred) of its previous decision,
which sets its smallest resolved input at slow, and stays open.

Termination replica and TERM_CMP
--------------------------------

- With ten series switches a leg, the nodes between off switches floated and the slow operating point
  failed while the search carried on with stale values. The replica now has one switch a leg, scaled
  by width to a tenth of the termination's switch.
- An npn comparator saw the full 100 mV at its pair and had a gain near 0.5. It is now a cross-wired
  hv NMOS pair.
- A mirror-loaded second stage took 111 ns to resolve 0.54 mV, and a resistor-loaded third stage added
  0.7 mV of offset. Diode loads and a mirrored comparison resolve in 25 ns with 0.03 mV of offset.

Integrator reset and common mode
--------------------------------

The 2 um reset switch (about 3.8 kohm) could not hold the integrator centred against the running pump,
and during reset the control walked to -0.45 V, the end of the phase shifter. It is now 20 um wide.

The integrator's capacitors hang from vcc, so its common mode starts at vcc after power-up. The pump
then pulls it about 0.8 V below its locked level around 8 to 10 ns, and it settles only after 25 to
30 ns. This is not fixed in the circuit. The detector bench holds CP_RST until 22 ns.

Closed-loop detector trim
-------------------------

The first trim DAC moved the lock about half as far per code in closed loop as its current divided by
the pump's mean current predicts, so it reached only about 0.1 UI. Its unit current was raised by about
1.45 times (emitter resistor 24 um instead of 36 um).

Phase shifter range and kick
----------------------------

The model run on measured block parameters at typical found the phase shifter's delay reaching only
0.495 UI above its value at the integrator's centre and 1.08 UI below it. The +0.6 UI rail trip could
never be reached, and a lock from the detector's unstable null ended in the flat top of the curve and
took 442 UI. The kick gave 39.4 ps at full drive, short of the half UI that the logic calibrates with at
most 63 codes, so the bring-up stopped at kick calibration. The cells' steering was re-centred and the
kick input strengthened.

Training logic
--------------

- The 64-symbol level count was a chain of adders, 25 ns at the slow library against the 6.4 ns WCLK
  period. It is now a registered adder tree, and each code costs 7 WCLK periods.
- A bring-up started 0.5 UI from the eye centre with drift never tripped inside a sweep, because the
  pump is held through the kick calibration and the drift carried the phase past the detector's null.
  The case starts 0.35 UI early, locks about 0.42 UI late and trips inside a sweep.
- The kick's down-sweep read one code long, because each flip is seen at the first code past it.
  K is the up flip plus the down flip less one.
- The plateau engine kept moving the DAC after an error. It now stops on the error state and on RESTART.

Model edge bookkeeping
----------------------

The model's output swap first inserted a rising edge on both half-steps. On the second step toward
earlier data it must fall, so a word slipped. The inserted edge now takes the opposite level of the edge
before it. Pre-cursors were also missing from the model's pattern table, which a trapezoid eye-width
test caught.

Block decks for the model
-------------------------

- DC sweeps of the HBT blocks fell back to gmin stepping at every point (about 20 s a point for the
  slicer). The slicer's thresholds and the CTLE's levels now come from a slow transient with a
  staircase and up and down ramps, in which the latch delay cancels.
- Sources held at a VCC-referred level from t = 0 while VCC ramps stopped the fast run at its first
  step. Every such source now ramps with the supplies.
- An edge in flight during a control step read a mixed delay. The phase shifter's control windows are
  0.9 ns, and the delay is averaged over edges launched 0.25 to 0.5 ns after each step.
- Float noise put the control's centre on one side of a sample, and the phase-shifter gain at slow read
  2.0 instead of 3.1 UI/V. It is now a central difference.

ngspice control-language traps
------------------------------

- ``compose ... values`` reads a list with minus signs as one subtraction.
- Vectors made before an ``ac`` run are not found after it.
- ``let a = b > c`` redirects output to a file. Use ``gt``.
- A failed ``meas`` keeps its old value, as ``bench/clk_tree.sp`` shows at two crossed corners, where the
  second rising edge of the 1.25 GHz clock falls after the 5 ns window.

Kick calibration on measured parameters
---------------------------------------

On the block figures measured at typical, the logic's kick calibration found K = 16 and stopped with error
code 3. The control path draws 0.1 to 0.33 uA of either sign from the integrator, and the sweep ran with
the pump held but CP_RST already released, so that load walked the control by tenths of a UI during the
sweep. The model's own sweep had the same fault and used K = 40 (58 ps), which toward later data left a
42 ps pulse under the chain's narrowest pulse and merged two pulses in the drift run. CP_RST now stays
asserted through the whole sweep and is released with CP_HOLD, in the RTL and in the model bench
(``units.kick_calibration_with_leak``, ``test_kick_fault_fails_the_calibration``).

Narrowest pulse of the running clock
------------------------------------

The block decks measure the narrowest isolated pulse that the phase shifter passes after the clock stops:
45 ps at typical and 60 ps at slow. The model first merged every pulse narrower than that, which at slow
merged the clock's own 50 ps phases, so the loop never settled and adaptation timed out. The chain passes
its own 10 GHz clock at every corner, so the model now takes the running clock's limit as no wider than
half a UI less 2 ps. No deck measures one shortened phase inside a running clock yet, and toward earlier
data the model still merges pulses at slow and slow_cold.

Integrator preset in the lane
-----------------------------

- ``.ic`` on ``intp`` and ``intn`` alone did not hold, because each ``cap_cmim`` sits behind a small series
  resistor whose inner plate starts at 0 V and shares its charge. Both plates of every integrator and pole
  capacitor are now set, from a three-copy calibration deck that takes the vcc ramp into account.
- With CP_RST low, the detector's idle state ran the pump and pulled ``intp`` down at about 130 mV/ns before
  any data arrived. CP_HOLD is asserted until two UI after the first symbol's eye centre.
- Once CP_HOLD is released the integrator's common mode falls about 0.43 V below the control-path deck's
  locked value, because cp_int's common-mode loop is slower than the pump's common-mode current. This is
  open.

Source corner on the step ladder in the fast lane
-------------------------------------------------

The lane's CP_HOLD release was placed two UI after the first symbol's eye centre, at 4.8665 ns at fast,
and the reference phase followed the model's eye centre to a fraction of a picosecond. The fast lane
stopped at the release with "Timestep too small" in the bias cell's start-up transistor, which only happened
to be the device that failed, as in the transmitter-corner collapse above. Both times are now snapped to
the 2.5 ps grid, on which every source of the lane already sits, and ``check_corners`` refuses a deck whose
corners meet the step ladder before it runs.
