Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases
through it by hand. A second reading of the plan added cases R1 to R5. Each case below is one that held for the
plan. The last column names the run or test that covers it, or says plainly that nothing covers it yet, in which
case the item also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The limiter's delay was replicated in the slicers' clock, so the slicers sampled about
       2 t_lim - t_pre after the eye centre (0.16 to 0.5 UI).
     - high
     - The replica of t_lim - t_pre sits in the detector's own clock, inside ``pd``.
     - Lane runs, transistor schematic: ``phase_err_ui`` of the lane bench, the slicers' mean sampling instant
       against the eye centre of the same CTLE waveform, is 0.13 UI at typical and 0.19 UI at slow. The
       replica is in the detector's clock, but it is still too long (``doc/failures.rst``), and the
       ``static_phase`` rows are not built yet.
   * - 2
     - Rail trips at 0.5 UI with a one-UI move land on the opposite trip and ping-pong. Trips fixed in volts
       move with the phase-shifter gain.
     - high
     - Trips at 0.6 UI set from the cells' steering range, range at least 1.35 UI at the narrowest corner,
       comparators ignored from the kick to the end of the hand-back.
     - Not covered yet. The rail comparators and the drift rows are not built.
   * - 3
     - A one-UI kick merges or removes a clock edge inside the chain, so a symbol is lost or sampled twice.
     - high
     - Two half-UI steps, each a kick timed cell by cell plus a polarity swap. Pulses are only stretched.
     - Not covered yet. The kick latches, the swaps and the drift rows are not built.
   * - 4
     - A kick sized at typical is 0.22 to 0.28 UI wrong at the other corners, and a 5-bit hand-back DAC has
       32 codes for 33 levels.
     - medium
     - The kick is calibrated in UI at bring-up against a phase sampler. The hand-back DAC has 6 bits.
     - Not covered yet. The phase sampler, the kick DAC and the logic are not built.
   * - 5
     - The steering pairs' base currents load the integrator with 27 to 59 uA at 0.5 UI, a leak near 10 to
       20 ns against 500 ns.
     - high
     - A buffer with MOS inputs between the poles and the cells. Every DC load on the control is counted.
     - ``bench/cp_dc.sp`` at typical, schematic: 0.15 uA of integrator load at 0.5 UI of control either
       way, which moves the lock by 0.0024 UI, with six npn steering pairs as the load. The phase-shifter
       cell as built steers with MOS gates, so its control input draws under 0.1 uA.
   * - 6
     - Input followers leave 0.2 to 0.33 V for the CTLE tail at slow_cold, and the outer levels compress.
     - medium
     - No input followers, VTT near VCC - 0.5 V, compression under 5 %.
     - ``bench/fe_ctle_slowcold.sp`` at slow_cold, schematic: tail Vce at least 0.66 V on the -3 level and
       the outer levels within 0.2 % of linear.
   * - 7
     - Pump, idle-current and duty-cycle mismatch give about 0.05 UI sigma of static phase error, so five
       seeds rarely all hold 0.08 UI.
     - high
     - A 5-bit detector trim set by the logic, idle pump current steered to a dump, matched devices from
       parallel instances.
     - Partly. The pump dumps its idle current. The trim DAC, its logic and the ``static_phase_mismatch`` row
       are not built.
   * - 8
     - 94 UI of transient leaves about 40 compared symbols, and 30 UI of settling is 0.75 tau_L.
     - medium
     - 40 UI of settling, then 64 symbols on whole 8-symbol words, about 150 UI plus the channel delay.
     - ``prbs_bits`` row of the lane bench: 128 bits compared at every corner, transistor schematic.
   * - R1
     - After a recentring in live traffic the sequencer consults the PRBS checker, sees errors and shifts a
       correctly aligned word.
     - high
     - The checker may trigger realignment only while a register bit says that the link carries PRBS. In
       traffic the alignment that the recentring preserves is kept.
     - Not covered yet. The logic is not built. The rule is in ``doc/logic.rst``.
   * - R2
     - The detector trim sweep or drift during adaptation takes the control past a rail trip, and the
       sequencer either consults an unaligned checker mid-sweep or lets the control saturate, keeping a trim
       code up to 0.15 UI wrong.
     - high
     - Trips are served in every phase after lock: the sweep pauses, the loop recentres, that count is
       discarded and the sweep resumes. The checker is skipped until the word is aligned.
     - Not covered yet. The logic is not built. The rule and a cocotb bring-up from 0.5 UI with drift are in
       ``doc/logic.rst``.
   * - R3
     - No port carries the calibrated kick code except HANDBACK[5:0], which the circuit can read as each
       kick's size and the logic as the total offset, giving one-UI kicks.
     - high
     - HANDBACK[5:0] is the size of each half-UI kick. Two kick enables per direction. Every control signal is
       tabulated through both recentrings.
     - Not covered yet. The kick latches and the logic are not built. The port definition is in
       ``doc/logic.rst``.
   * - R4
     - No row fails when the transistor clock path loses or adds an edge during a recentring, because the ps
       bench's only row is its range and the model takes no kick timing.
     - high
     - The ps bench prints no range figure at a corner where a recentring from either trip loses or adds a
       rising edge, makes a runt, or moves an edge by more than 0.1 UI.
     - Not covered yet. The kick path and the ps bench's recentring runs are not built.
   * - R5
     - D312 launched on CLK312's rising edge and captured on the same edge after the logic's clock tree is a
       hold failure that a 20 % input delay hides.
     - high
     - D312 is launched on CLK312's falling edge and captured on its rising edge. The flow is constrained with
       the output delays simulated on the transistor 1:4.
     - Partly. ``bench/cdm_tran.sp`` gives the 1:4's output delay at typical. The flow is not built.
