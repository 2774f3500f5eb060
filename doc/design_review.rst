Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases
through it by hand. A second reading of the plan added cases R1 to R5, and a reading of the first lane (its
leaf netlists, SPICE levels, benches and one typical lane run) added cases L1 to L9. Cases N1 onwards were
found while the model, the logic and the new cells were built (N24 and N25 by a run of every block deck and of
the lane at the crossed corners), and a reading of the trained lane added cases S1 to S10. The last column
names the run or test that covers each case, or says plainly that nothing covers it yet, in which case the
item also stands in ``signoff/pending``. Every run named here is a transistor-schematic run in ngspice unless
it says model.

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
     - No replica in the slicers' clock. The detector's own replica was also removed once the CTLE was
       retuned (L2).
     - ``pd`` bench (``pd.static_err_ui``) and the lane's ``phase_err_ui``. The ``static_phase`` rows are
       not met yet.
   * - 2
     - Rail trips at 0.5 UI with a one-UI move land on the opposite trip and ping-pong. Trips fixed in volts
       move with the phase-shifter gain.
     - high
     - Trips at 0.6 UI set from the cells' steering range, range at least 1.35 UI at the narrowest corner,
       comparators ignored from the kick to the end of the hand-back.
     - Model: ``drift_late`` and ``drift_early`` rows, with trips at the measured 0.6 UI controls. The
       ps bench prints the controls at the trips (``trip_late_v``, ``trip_early_v``). The rail comparators
       are not built.
   * - 3
     - A one-UI kick merges or removes a clock edge inside the chain, so a symbol is lost or sampled twice.
     - high
     - Two half-UI steps, each a kick timed cell by cell plus a polarity swap. Pulses are only stretched.
     - Model: ``test_recentring_keeps_every_symbol`` and ``test_kicks_without_swaps_lose_the_word``, and
       the drift rows. The kick latches and swaps are not built (``cell_kick``, ``cell_swaps``).
   * - 4
     - A kick sized at typical is 0.22 to 0.28 UI wrong at the other corners, and a 5-bit hand-back DAC has
       32 codes for 33 levels.
     - medium
     - The kick is calibrated in UI at bring-up against a phase sampler. The hand-back DAC has 6 bits.
     - Logic: ``units.kick_calibration`` (cocotb, both sweep directions) and the calibration in every
       closed-loop case. The phase sampler and the kick DAC are not built.
   * - 5
     - The steering pairs' base currents load the integrator with 27 to 59 uA at 0.5 UI, a leak near 10 to
       20 ns against 500 ns.
     - high
     - A buffer with MOS inputs between the poles and the cells. Every DC load on the control is counted.
     - ``bench/cp_dc.sp`` on the real path (L4). The model takes the measured leak
       (``test_leak_moves_the_lock_as_predicted``).
   * - 6
     - Input followers leave 0.2 to 0.33 V for the CTLE tail at slow_cold, and the outer levels compress.
     - medium
     - No input followers, VTT near VCC - 0.5 V, compression under 5 %.
     - ``bench/fe_ctle_slowcold.sp`` at slow_cold after the CTLE retune: compression -0.18 %, tail Vce at
       least 0.663 V. The block decks give 0.03 to 0.26 % at the four corners.
   * - 7
     - Pump, idle-current and duty-cycle mismatch give about 0.05 UI sigma of static phase error, so five
       seeds rarely all hold 0.08 UI.
     - high
     - A 5-bit detector trim (``cp_trim``) set by the logic on the middle eye's plateau, idle pump current
       steered to a dump, matched devices from parallel instances.
     - ``bench/cp_dc.sp`` (trim monotonic at typ, slow and fast). The tails became eight legs each (N15).
       The ``static_phase_mismatch`` row of the ``pd`` bench is not met yet.
   * - 8
     - 94 UI of transient leaves about 40 compared symbols, and 30 UI of settling is 0.75 tau_L.
     - medium
     - 40 UI of settling, then 64 symbols on whole 8-symbol words.
     - ``prbs_bits`` row of the lane bench: 128 bits compared at every corner.
   * - R1
     - After a recentring in live traffic the sequencer consults the PRBS checker, sees errors and shifts a
       correctly aligned word.
     - high
     - The checker may realign only while ``PRBS_MODE`` is set. In traffic the alignment that the
       recentring preserves is kept.
     - Logic: ``units.traffic_keeps_alignment``, ``units.slip_is_taken_back`` and the closed-loop
       ``recentring_later`` and ``recentring_earlier`` cases around the model.
   * - R2
     - The detector trim sweep or drift during adaptation takes the control past a rail trip, and the
       sequencer either consults an unaligned checker mid-sweep or lets the control saturate.
     - high
     - Trips are served in every phase after lock: the sweep pauses, the loop recentres, that count is
       discarded and the sweep resumes. The checker is skipped until the word is aligned.
     - Logic: closed-loop ``bringup_drift`` around the model, which starts 0.35 UI early with 1 ps/us of
       drift so that a trip falls inside a sweep (``doc/logic.rst`` says why not 0.5 UI).
   * - R3
     - No port carries the calibrated kick code except HANDBACK[5:0], which the circuit can read as each
       kick's size and the logic as the total offset, giving one-UI kicks.
     - high
     - HANDBACK[5:0] is the size of each half-UI kick. Two kick enables per direction. Every control signal is
       tabulated through both recentrings in ``doc/logic.rst``.
     - Logic: closed-loop ``recentring_later`` and ``recentring_earlier`` cases. The kick latches and hand-back DAC are not built.
   * - R4
     - No row fails when the transistor clock path loses or adds an edge during a recentring.
     - high
     - The ps bench prints no range figure where a recentring from either trip loses or adds a rising edge,
       makes a runt, or moves an edge by more than 0.1 UI.
     - Not covered yet. The kick path and the ps bench's recentring runs are not built.
   * - R5
     - D312 launched on CLK312's rising edge and captured on the same edge after the logic's clock tree is a
       hold failure that a 20 % input delay hides.
     - high
     - D312 is launched on CLK312's falling edge and captured on its rising edge, in the slice and in
       ``rtl/klorx_deser.sv``.
     - Partly. ``bench/cdm_tran.sp`` gives the 1:4's output delay. The flow and its constraints are not
       built.
   * - L1
     - The lane cost 60 to 95 CPU minutes a corner against 5 planned, and CI took about 95 of its 120
       minutes with only the lane, rx and ps benches.
     - high
     - KLU in transient decks, a 2.5 ps largest step off the transmitter's corner ladder, a start-up in the
       bias cell with the resets at 4 ns, a run that ends 1.5 words after the last compared one, a transmitter
       source without breakpoints, and shorter block decks (about 2 CPU minutes a corner).
     - CPU minutes of every bench in the README, from the CI run: the lane takes 8.6 to 12.4 ngspice CPU
       minutes a corner, block decks included, and the whole ``.ci/run`` took 29 minutes on 8 cores.
   * - L2
     - The slicers sampled 0.13 UI (typ) to 0.19 UI (slow) after the eye centre. The CTLE over-equalised,
       so the eye was largest 25 ps before the pulse peak, where the detector centres.
     - high
     - CTLE degeneration capacitor 340 to 220 fF, detector clock replica removed, 5-bit detector trim.
     - ``bench/fe_pulse.sp`` with ``klorx/pulse_fit.py`` at four corners: first post-cursor -3.1 % to
       +5.3 % of the main cursor, eye centre within -12.4 to +9.6 ps of the detector's point. The ``pd``
       bench and the lane's ``phase_err_ui``.
   * - L3
     - signoff refused the ps deck, which never uses {vdd}, and the locked row gave no reason.
     - low
     - The locked ps_range row now gives its reason.
     - ``ps_range`` row in CI.
   * - L4
     - The integrator's leak was measured with two npn pairs as its load, not the six phase-shifter cells.
     - high
     - ``bench/cp_dc.sp`` now loads the control with cp_int's own feedback, cp_poles, cp_buf, the trim DAC
       and six cells. No circuit change was needed for the leak.
     - ``bench/cp_dc.sp`` on the redrawn pump and cp_int: leak time constant 973 ns (typ), 1140 ns (slow),
       792 ns (fast), 1163 ns (slow_cold) and at least 685 ns at the crossings, locked common mode 0.88 to
       0.98 V below vcc, lock shift at the trip 0.0050 to 0.0067 UI.
   * - L5
     - The slicer's master clock pair runs with Vbc near +0.4 V, and the lane sampled later at 105 C.
     - medium
     - No change. A level shift in the clock follower slowed clock-to-Q by 1.3 to 4.8 ps and gained nothing.
     - ``bench/slc_tran.sp`` at four corners: Vbc +0.35 to +0.44 V, sampling instant -9.7 to -11.9 ps from
       the clock crossing, within 1.2 ps of typical at 105 C.
   * - L6
     - Every tail hangs on one degenerated vbn line, so 10 mV of ground drop cuts a tail by 7 %.
     - high
     - Not made yet.
     - Not covered yet (``review_L6`` in ``signoff/pending``).
   * - L7
     - The phase-shifter range left 3.5 ps beyond each trip at fast, where the steering flattens.
     - medium
     - Range re-centred on the integrator's centre with at least 0.70 UI each side at every corner.
     - ps bench in the CI run of commit 11cc798 (ten cells): ``kphi_late_ui_per_v`` 1.42 to 3.79 and
       ``kphi_early_ui_per_v`` 1.58 to 4.14 UI/V against 4.46 to 5.42 at the centre. The model takes the
       measured delay table.
   * - L8
     - The lane held termination codes and DAC steps keyed by corner name.
     - medium
     - The lane takes every code from the logic's bring-up on the model at its own corner, and its
       integrator starts at the model's locked voltage.
     - Lane at four corners: 0 errors in 128 bits on the logic's codes, model agreement 0.16 to 5.4 %.
       A condition outside the four was not run.
   * - L9
     - Leaf cells drawn as grids of devices joined only by labels.
     - medium
     - Cells redrawn with their topology when touched: bias, ctle, cp_int, ps_cell, and the new cp_trim,
       term_rep and term_cmp. The detector's and pump's leaf cells pd_latch, pd_delay, pd_buf and cp_poles
       were redrawn with their devices in the same netlist order, so a mismatch sample draws as before.
     - Reading the schematics, and a comparison of each redrawn cell's netlist with the old one (same
       devices, order, parameters and connections). The other cells are still grids (``review_L9`` in
       ``signoff/pending``).
   * - N1
     - The phase shifter's range sat off the integrator's centre: 0.495 UI above it and 1.08 UI below at
       typical, so the late trip could never be reached and lock from the unstable null took 442 UI.
     - high
     - Unequal steering widths put the range's middle at the integrator's centre at every corner.
     - ps bench in the CI run of commit 11cc798 (ten cells): ``centre_offset_ps`` 1.7 to 7.6 ps,
       ``above_centre_ui`` and ``below_centre_ui`` 0.76 or more. Model ``lock`` row.
   * - N2
     - The kick's delay depends on the control: 20 ps at the late trip, 72 ps at the centre and 119 ps at
       the early trip (typ), so a kick calibrated at the centre is about 0.3 UI wrong at either trip, and it
       can only add delay.
     - high
     - Not made yet. It needs a kick whose delay does not depend on the control.
     - Kick runs at the trip controls (typ and fast, outside CI). The model takes the kick measured at the
       centre, so its drift rows do not show this (``ps_kick_at_trips`` in ``signoff/pending``).
   * - N3
     - The loop time constant from the block figures is 15 to 19 UI, not 40, and the second pole sits near
       0.45 tau_L instead of 0.14, which is a damping risk.
     - high
     - Integrator 2.4 pF a side at slow (about 2.2 times larger), for a loop time constant of 40 UI with the
       control path's poles at 0.10 and 0.21 of it. The pump current stays, because the trim step, the leak
       and the pump mismatch are fixed in current.
     - Model ``lock`` row, which takes the measured figures (106 UI at slow in the block decks of the
       design before the ten-cell phase shifter).
   * - N4
     - The trimmed termination spreads about 6 % sigma over mismatch (codes 7 to 16 in five samples at
       typical), mostly from the replica's IREF copies.
     - medium
     - None. The trimmed termination reflects at most a few percent, well below the pad capacitance's
       share, and the return loss meets -10 dB in every sample.
     - ``signoff sim signoff/klorx.toml rx --samples 5`` at typical, outside CI: codes 7 to 16, return loss
       -12.66 to -11.63 dB.
   * - N5
     - The integrator's common mode needs 25 to 30 ns to settle after power-up.
     - medium
     - cp_int's common-mode feedback redrawn (see N13). Benches preset only the integrator's differential.
     - ``bench/cp_cm_tran.sp``: settled within 3.0 to 4.6 ns of the supply ramp at four corners.
   * - N6
     - The slicer keeps 3.7 to 8.6 mV (input-referred) of its previous decision. Most of it is the
       preamp's output pole (400 ohm loads, about 19 ps at typical), the rest the master's.
     - medium
     - None in the circuit: the cut costs more current than the slicers' budget of 18 mA holds, and the rows
       it enters (lane errors, thr_err, eye width) meet with the memory carried. Twice the preamp tails with half the loads and degeneration cut it
       from 5.3 to 3.8 mV at typical for 1.9 mA more a slicer (``doc/failures.rst``, "Slicer memory").
       The model moves each slicer's input by its memory toward its last decision, in every decision and in
       the eyes behind the thresholds, the eye centre and the eye width.
     - ``bench/slc_tran.sp`` at four corners, after a 20 mV input. The clock block deck measures it after
       the outer PAM4 level, where it is largest: 11.7 (typ), 18.8 (slow), 7.6 (fast) and 15.3 mV
       (slow_cold). Model bench at four corners, outside CI: every row met, eye width 0.510 to 0.577 UI.
       Logic bench.
   * - N7
     - ngspice draws mismatch per deck in netlist order, so a block deck's sample is not the lane's sample
       of the same devices.
     - medium
     - None in ngspice. The model and the lane are compared at the nominal corners. The logic's detector trim
       from the model cannot see the loop's own offset in a mismatch sample. A detector bench that trimmed on
       the transistors, as the plateau search does on silicon, ran past the CI budget and was taken out
       (``doc/failures.rst``, "Detector bench over a pattern period").
     - ``model_agree`` row at the four corners. ``pd`` bench, ``static_phase_mismatch`` (not met).
   * - N8
     - The kick calibration ran with the pump held but the integrator's reset released, so the control
       path's 0.1 to 0.33 uA load walked the control during the sweep and the logic found K = 16.
     - high
     - CP_RST stays asserted through the whole sweep, in the RTL and in the model bench.
     - Logic: ``units.kick_calibration_with_leak`` and ``test_kick_fault_fails_the_calibration``. Model bench
       at four corners: K from 37 to 48.
   * - N9
     - A lane source corner off the 2.5 ps step grid (the CP_HOLD release at 4.8665 ns) stopped the fast
       lane with 'Timestep too small'.
     - high
     - The reference phase and the release are snapped to the grid, and the lane checks every source corner
       against the step ladder before it runs.
     - ``tests/test_lane.py`` (grid and ladder cases) and the fast lane run.
   * - N10
     - The detector trim kept the middle of the codes with the widest middle plateau. At slow the middle
       eye is flat from 0 to +0.2 UI while the outer eyes fall on the late side, so the bring-up chose
       PD_TRIM -2, which the model itself places 0.104 UI late.
     - high
     - At every code the three plateaus are tracked over exactly one PRBS7 period, with no margin in the
       band, and the trim keeps the middle of the codes whose narrowest plateau is widest.
     - Model bring-up on the slow block figures: PD_TRIM -9, -0.006 UI. Logic bench. ``pd`` bench
       (``static_phase`` rows).
   * - N11
     - A plateau's done pulse or start that fell in the cycle a recentring began was dropped, and the
       sequencer waited until the phase timed out.
     - high
     - Both are taken during a recentring, and a pending start waits for the recentring to end.
     - ``units.trips_during_detector_trim`` and ``test_trip_fault_stops_the_trim``
       (``tests/faults/logic_trip_done.patch``).
   * - N12
     - Each phase-shifter cell enlarges a timing error at slow, because its slow path does not settle within
       half a UI. A 0.25 ps rms disturbance lost 12 of 74 edges in 4 ns at slow, and in a typical mismatch
       sample the fifth cell stopped toggling.
     - high
     - Ten cells with 1.8 um MIM squares in the slow path and 300 ohm blend loads
       (``doc/failures.rst``, "Phase-shifter cells that settle at slow"). About 24 mA more supply current.
     - Phase-shifter block deck (``ps_min_pulse_running_s``, 42.4 ps at slow) and the model's drift, lock
       and threshold rows at slow and slow_cold, and thr_err_mismatch.
   * - N13
     - The integrator's common-mode loop is tens of ns slow and rings. In a closed loop at slow the common
       mode fell from 1.55 to 0.86 V after CP_HOLD's release and rose past 2.09 V by 24 ns, dragging the
       sampling phase 0.1 to 0.29 UI off the model's lock.
     - high
     - Fixed PMOS sources and cascoded NMOS sinks driven by a resistively loaded sense pair
       (``doc/failures.rst``, "Common mode of the integrator").
     - ``bench/cp_cm_tran.sp`` at four corners: 18 to 45 mV from held to running, settled within 1.2 ns of
       CP_HOLD's release. ``pd`` bench (``drift_centre_ui``).
   * - N14
     - The detector trim DAC's reference charges about 1.4 pF of long mirror gates from a few uA, so it
       settles 33 to 46 ns after power-up. The transient benches run 15 to 25 ns, so the trim code had almost
       no effect there, and at slow the loop locked about 0.17 UI late where the model, which agrees with the
       loop at PD_TRIM 0, places the logic's code within 0.01 UI.
     - high
     - The PMOS mirror no longer saturates QR, and the mirror units are a sixteenth of the gate area at the
       same W/L (``doc/failures.rst``, "Trim reference that follows the bias"). The reference now settles
       close behind vbn. The integrator preset counts the trim's charge until CP_HOLD's release.
     - ``bench/cp_trim_tran.sp`` at four corners and three crossings: within 0.5 % in 5.0 to 9.7 ns. ``pd``
       bench at slow and slow_cold (``static_phase``): 0.039 and 0.020 UI, outside CI. It checks that vbn has
       settled before its window.
   * - N15
     - Each unit tail of the pump was one npn13G2 instance, and the kit draws one emitter area an instance
       with 10 % sigma whatever its Nx. U2 - U1 - U3 had a sigma of 13.4 uA, about 0.20 UI, where the trim
       DAC covers about +-0.25 UI, and the loop locked 0.13 to 0.35 UI off in four of five typical samples.
     - high
     - Eight legs a unit tail, each with its own 1 x 21.7 um rppd (``doc/failures.rst``, "Pump tails that
       set the detector's offset"). The unit current at slow_cold falls by 4.9 %.
     - ``bench/cp_match.sp`` over 100 seeds at typical, outside CI: 2.5 uA sigma, 7.1 uA at worst. ``pd``
       bench (``static_phase_mismatch``, not met).
   * - N16
     - The locked phase wanders 0.03 to 0.09 UI with the PRBS7 period. The detector bench averaged over 32 UI
       and judged drift between the two halves of that window, so its figure carried about +-0.02 UI and
       three mismatch samples failed the drift test on the wander alone.
     - medium
     - The bench averages over one whole period and compares the last 32 UI with the same symbols a period
       earlier (``doc/failures.rst``, "Detector bench over a pattern period").
     - ``test_pattern_wander_is_no_drift`` and ``test_drift_over_a_period``. ``pd`` bench.
   * - N17
     - ``bench/cp_dc.sp`` ramped U1's control from 0 V over 268 ns, so U1 started half steered and its
       decaying output current was counted as leak. With the earlier cp_int it gave 444 ns at fast_hot_low
       where a clean start gives 500 ns.
     - medium
     - U1 is held off from t = 0 (``doc/failures.rst``, "Integrator leak at fast_hot_low").
     - ``bench/cp_dc.sp`` at the four corners and three crossings (L4).
   * - S1
     - The benches of one sign-off shared their block decks and bring-ups through a run cache, so a
       figure could come from another bench's run and each bench's cost was unknown.
     - high
     - The cache and its switch are gone. Every bench runs the block decks and the bring-up that it needs
       in its own run folder, every time.
     - The sign-off in CI, with no cache. CPU minutes of every bench in the README.
   * - S2
     - Without the cache the benches' own decks add up to far more CPU time than CI can hold.
     - high
     - The phase-shifter deck takes one centre window for the sweep, the shortened phases and the kick
       (114 to 44 CPU s at typical), the bias settles before 4 ns instead of 5.5 ns, the plant runs a
       word a WCLK period with 4.2 times fewer instructions a symbol (the logic's cases 813 to 318 CPU s,
       the model bench after its block decks 98 to 48 CPU s), and the detector bench ends at the first
       check at which its loop has settled (S10). The clock deck with the detector on the real clock (S6)
       added more than these saved, and the trials of ``doc/failures.rst`` ("Where the clock deck's time
       goes") found no cut of it that keeps its checks.
     - README CPU table, from single-bench runs of commit a5cd13c, one at a time on the quiet CI host. Not
       met (``sim_budget``).
   * - S3
     - At slow_cold clk_div2's tails had 0.19 V of Vce, pd_xor 0.296 V once clocked through the shifter,
       and ps_cell's steering tail 0.146 V.
     - high
     - clk_div2 without the follower shift and with an Nx=8 reset follower, pd_xor with Nx=2 followers and
       lower pair, cp_buf's loads driving ps_cell's gates (S7). The block decks return each family's worst
       tail Vbc and least tail Vce, and the lane prints them.
     - Printed rows ``tail_vce_*`` at slow_cold, each held to 0.3 V by a goal in CI. Single-bench lane run
       at slow_cold: t2g_xor 0.316, clk_div2 0.321, pd_latch 0.331, slc_master 0.338, pd_xor 0.371,
       cp_pump 0.383 and ps_cell 0.389 V. ``clk_tree.sp`` at the three crossings.
   * - S4
     - The recentring cells have 2.5 pJ/bit left under the energy row.
     - medium
     - None yet: the cells are not built (``cell_*`` in ``signoff/pending``). The changes here left the
       energy at 25.0 pJ/bit at typical.
     - ``energy`` row in CI.
   * - S5
     - The ps bench held the control at VCC - 1.1 V, away from the control that cp_buf gives.
     - medium
     - ``bench/ps_range.sp`` drives cp_buf's inputs over the integrator's +-0.5 V with the real bias, and
       the phase-shifter block deck drives the same buffer, refusing a buffer common mode more than 20 mV
       from the control path deck's.
     - ``ps_range`` in CI. Branch runs: 212.5, 242.1, 176.9 and 243.3 ps (typ, slow, fast, slow_cold),
       180.0 to 225.8 ps at the crossings.
   * - S6
     - The detector's null was measured on a clean clock.
     - medium
     - The detector sits in the clock deck behind clk_in, the ten-cell shifter and the tree, and the deck
       prints ``pd_clock_duty``. The duty-cycle error that this shows moved the standard triwave null far in
       mismatch samples (N20), so the detector is now the modified triwave detector, whose null moves by
       -(D - 0.5) UI.
     - ``pd_clock_duty`` in the lane: 0.501 at typ and 0.502 at slow_cold on the modified detector. Model
       bench over five typical samples: duty 0.459 to 0.558, nulls 0.540 to 0.625 UI. ``static_phase`` in
       CI.
   * - S7
     - ps_cell's lv steering pair saw up to 1.8 V gate to bulk, over the card's 1.6 V. The hv pair that
       replaced it had its drains on the blend pairs' emitters, up to 1.93 V against 1.6 V drain to bulk.
     - medium
     - sg13_hv_nmos steering pair driven from cp_buf's loads, npn cascodes under the blend pairs on a
       0.18 VCC divider with a MIM to VCC, and the pair 10 % wider. Ratings and figures are noted in the
       cell (``doc/failures.rst``, "Steering drains over the drain-to-bulk rating").
     - ps bench ``steer_vgb_max_v`` (2.26 V at most), ``steer_vdb_max_v`` (1.43 V at most) and
       ``cascode_vbc_max_v`` (0.63 V at most) at four corners and three crossings, single-bench and
       ``bench/crossed.sh`` runs. ``tests/test_ps_range.py``.
   * - S8
     - Over five mismatch samples at slow the termination code spread with sigma 4.6 codes around 21, so
       three sigma passed the top code.
     - high
     - Four IREF copies at 200 mV in the replica, comparator taps two units apart, the range widened to
       about +-39 % and re-centred (``doc/failures.rst``, "Termination trim range over mismatch").
     - rx bench over five samples at each corner, outside CI: codes 13 to 16 (sigma 1.41) at typ, 20 to 25
       (2.3) at slow, 8 to 11 (1.14) at fast, 19 to 22 (1.41) at slow_cold. ``tests/test_term_law.py``.
   * - S9
     - The front end's AC deck found no operating point in two slow mismatch samples.
     - high
     - Node sets from a start-up transient of the same circuit, with the slicers' clock hold ramped with the
       supplies (it stopped the start-up at fast).
     - Model and pd benches over five slow samples, outside CI: every sample found its point. Block decks
       at the four corners in the lane runs. ``tests/test_front_end_ac.py``.
   * - S10
     - The detector loop was judged after a fixed 64 UI and still moved in some samples.
     - medium
     - A check at 64 UI and every 32 UI after it up to 192 UI, resuming the halted run. ngspice 45 had
       aborted with heap corruption on a second resume, after ``delete all`` had also deleted the deck's
       saves. The bench now deletes only its stop, by the number that ``status`` lists
       (``doc/failures.rst``, "Detector loop resumed past its first check").
     - ``tests/test_pd_bench.py`` (a deck halted three times keeps its save). The nominal slow loop deck of
       the CI run of 453be79, halted at 64, 96 and 128 UI: aborted with ``delete all``, ran through with the
       stop deleted alone. Single-bench pd run at slow on commit a5cd13c (README, CPU time). CI run of
       commit 3c73da4: the loop settled at 64 UI in six of its seven runs and at 96 UI, after one resume,
       in typical sample 1.
   * - N18
     - vbn came within 0.5 % only 6.7 to 9.4 ns after power-up, because the unit tail warmed more than the
       CML tails, so block decks measured while the tails still moved by about 2 %.
     - medium
     - The unit tail sits at a CML tail's Vce, with a smaller compensation capacitor and a zero
       (``doc/failures.rst``, "Bias that drifted with its own heat"). Resets at 3 ns, decks from 4 ns.
     - ``bench/fe_bias.sp`` at the four corners and three crossings: 1.9 to 2.6 ns.
   * - N19
     - In a mismatch sample the phase-shifter deck's control missed its plan by 14 to 32 mV, because its
       drive sweep draws cp_buf's offset apart, and every bench with block decks gave no value.
     - high
     - The table takes the control as the cells saw it, and the deck refuses only a miss over 60 mV. N21
       then removed the cause.
     - Model bench over typical samples (``thr_err_mismatch``), met since N20 and N21.
   * - N20
     - Through the ten-cell shifter and the tree the detector's clock had a duty cycle of 0.553 in one
       typical mismatch sample and 0.459 in another, which moved the standard triwave null from about 0.61
       UI to 0.77 and 0.44 UI, and a third sample put it at 0.31 UI. Neither two nor three test phases
       found every null.
     - high
     - The modified triwave detector of Bulzacchelli's thesis, appendix A, section A.4: latch U7, XOR U4 and
       pump legs weighted +1, -1, -1, +1, so that the null moves by -(D - 0.5) UI instead of 3(D - 0.5) UI
       (``doc/failures.rst``, "Detector null moved by the clock's duty cycle"). Three test phases 17.5 ps
       apart around the new nominal null, 0.60 UI at typical.
     - Model bench at typ over five samples: nulls 0.540, 0.562, 0.565, 0.625 and 0.566 UI, all bracketed,
       ``thr_err_mismatch`` 3.41, 3.41, 1.47, 4.45 and 5.23 mV. Nulls 0.623 (slow), 0.578 (fast) and
       0.611 UI (slow_cold). ``test_pump_legs_take_their_sign_from_their_collectors``,
       ``test_pump_unit_*``.
   * - N21
     - The control-path deck and the phase-shifter drive deck drew cp_buf's mismatch apart, because ngspice
       draws it in netlist order. In one typical sample their output common modes lay 34 mV apart, so the
       block decks gave no value.
     - medium
     - cp places its buffer first, and the drive and phase-shifter decks place theirs first after the bias
       cell, with the drive deck's inputs at the integrator's common mode (``doc/failures.rst``, "Control
       path and phase-shifter decks on different buffers").
     - Model bench over five typical samples: common modes within 0.1 mV, shifter windows within 4.4 mV of
       their planned controls. ``test_cp_draws_its_buffer_first``,
       ``test_ps_buffer_is_the_first_instance_after_the_bias_cell``.
   * - N22
     - The front end's AC deck has a second operating point at slow_cold, which spice3 gmin stepping
       (``gminsteps=10``) reached in a trial, with a CTLE output noise of 0.187 mV against 0.550 mV.
     - low
     - None: the deck keeps ngspice's default stepping, which reached the right point at every corner and
       sample tried, and its own range checks refused the other point in that trial.
     - Block decks of every bench in CI.
   * - N23
     - The ten-cell shifter's output duty cycle spread from 0.43 to 0.66 over five typical mismatch samples,
       against the plan's 50 +- 0.5 %, and the clock deck refused a detector clock at 0.651.
     - high
     - The tree's root takes the clock through MIM capacitors to the shifter's common mode
       (``doc/failures.rst``, "Duty-cycle error of the ten-cell shifter"). It halves the error only. A
       correction inside the shifter is not built (``ps_duty_cycle``).
     - Model bench at typ over five samples: detector clock 0.546, 0.463, 0.444, 0.497 and 0.584, and
       ``thr_err_mismatch`` 1.6 to 3.9 mV. ``bench/clk_tree.sp`` at the three crossings.
   * - N24
     - The bias cell's start-up transistor Q7 was saturated at every corner (12 to 26 mV of Vce, substrate
       junction on), because its 27 kohm rhigh pull-up could not carry the current it copies from vbn.
       ``bench/fe_limiter.sp`` and ``bench/fe_channel.sp`` stopped at their first time step at slow_cold
       and slow_devices_fast_passives.
     - medium
     - R5 in rppd at 5.5 times R6, so that its drop tracks Q7's current (``doc/failures.rst``, "Bias start-up
       transistor in saturation").
     - ``bench/fe_bias.sp`` at four corners and three crossings: Q7 Vce 0.42 to 0.81 V, Q5 Vbe -0.06 to
       -0.45 V. Every block deck at four corners and three crossings (``doc/crossed_corners.rst``).
       ``tests/test_bias_start.py``.
   * - N25
     - The lane's CTLE and slicer threshold deck stopped at fast_hot_low with a timestep too small on the
       edge of a threshold code, so the lane gave no value at that crossing.
     - medium
     - The deck integrates with Gear (``doc/failures.rst``, "Slicer threshold deck stopped at
       fast_hot_low"). Thresholds within 7 uV of a 5 ps largest step.
     - The lane at the three crossings, outside CI (``doc/crossed_corners.rst``). The locked corners'
       lanes in CI.
