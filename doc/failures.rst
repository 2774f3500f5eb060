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

From ramped supplies the bias cell took over 20 ns to reach its operating point. Its PMOS mirror gates
(about 2 pF) were slewed by the 100 uA reference, and its 2.4 pF and 3.7 pF compensation and decoupling
capacitors are charged by the 0.5 mA mirror output and the beta helper. The mirror was made smaller
(10 um by 0.5 um a device), so its gates settle within 1 ns, and vbn now settles about 10 ns after power-up
at typical. The lane measures nothing before 11 ns. A start-up circuit that shortens the rest was not
designed, because it would have to be timed against the supply ramp.

Time step collapse at a transmitter corner
------------------------------------------

With a 2 ps largest step, the front-end deck stopped at 15.625 ns with "timestep too small" in a slicer
preamp, right after a corner of the transmitter's PWL. Gear integration, rshunt and a looser reltol did not
help, and the same deck without the slicers ran through. With a 1 ps largest step (0.5 ps print step) it
runs through, so every lane deck now uses that.

Sampling instant late against the eye centre
--------------------------------------------

In the lane runs the slicers' mean sampling instant sits 0.13 UI after the eye centre of the same CTLE
waveform at typical, 0.19 UI at slow and 0.075 UI at slow_cold (``phase_err_ui`` of the lane bench,
transistor schematic, 64 compared symbols). The cause has not been traced. The detector's clock replica was
sized for t_lim - t_pre = 15 ps before the limiter and slicer existed, and the blocks as built give
16.5 - 8.3 = 8.2 ps at typical. That error, and the 0.04 UI null of ``bench/pd_tran.sp``, both move the
sampling instant earlier, not later. The candidates left are the spread of PAM4 crossings that the detector
averages and the slicer aperture that the lane bench measures with 8 ps steps. A shorter replica and the
detector trim are not made yet, so the ``static_phase`` rows stay pending.
