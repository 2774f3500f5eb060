Training logic and its control ports
====================================

The logic trains the slice and delivers its words. It is synthesisable SystemVerilog in ``rtl/`` and runs
at WCLK (156.25 MHz), which it makes by dividing CLK312 by two. The last 1:2 of the deserialiser runs at
CLK312. Comparator and sampler outputs (TERM_CMP, RAIL_HI, RAIL_LO, PHASE_SMP) are asynchronous and pass
two-flop synchronisers, and every flip-flop has an asynchronous reset that is released on the second
clock edge.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``klorx_logic.sv``
     - top level, resets and synchronisers
   * - ``klorx_deser.sv``
     - CLK312 capture, the last 1:2 and the WCLK divider
   * - ``klorx_checker.sv``
     - word aligner and PAM4 PRBS7 checker
   * - ``klorx_sequencer.sv``
     - bring-up sequencer, termination search, kick calibration, detector trim, alignment control
   * - ``klorx_plateau.sv``
     - level-histogram sweeps and edge tracking of one slicer's DAC
   * - ``klorx_recentre.sv``
     - recentring by two half-UI steps and a hand-back
   * - ``klorx_regs.sv``
     - register block

Words
-----

D312[63:0] is launched on the falling edge of CLK312 and captured by the logic on its rising edge. The flow
must constrain the input delay of D312 with the minimum and maximum clock-to-output delays simulated on
the transistor 1:4 at the slow and fast corners.

Each CLK312 period carries 32 symbols. Output k of a bit's CML 1:8 feeds one CMOS 1:4, whose output j
carries symbol 8j + k of the period (q0 is the earliest). D312 keeps the 1:4 outputs of one 1:8 output
together:

.. list-table::
   :header-rows: 1

   * - D312 bit
     - Carries
   * - 4k + j (0 to 31)
     - MSB of symbol 8j + k, from ``m<k>``, 1:4 output j
   * - 32 + 4k + j (32 to 63)
     - LSB of symbol 8j + k, from ``l<k>``, 1:4 output j

D312[3:0] are therefore the lane's ``d312_0`` to ``d312_3``. The logic reorders the bits into time order,
pairs two CLK312 periods into 128 bits and hands the word to the WCLK domain. The pair changes on the
CLK312 edge where WCLK falls, so it is stable half a WCLK period either side of the edge that takes it.

WORD[127:0] leaves the aligner in time order with bit 0 first: WORD[2s] is the MSB and WORD[2s + 1] the
LSB of symbol s.

Bring-up
--------

At reset the sequencer runs the phases below in order. Every phase has a time-out counted in WCLK periods
from its start. A time-out or a failed check stops the sequencer with the phase's number in ERROR, and
only a reset or a write of RESTART starts it again.

.. list-table::
   :header-rows: 1

   * - Code
     - Phase
     - What it does
     - Fails when
     - Time-out
   * - 1
     - termination trim
     - binary search on TERM_CMP, rail comparators ignored
     - TERM_CMP is high at code 31 or low at code 0
     - 512
   * - 2
     - integrator reset
     - CP_RST and CP_HOLD for 32 periods
     - a rail comparator is high at the end of the reset
     - 256
   * - 3
     - kick calibration
     - CP_RST and CP_HOLD kept, HANDBACK swept against PHASE_SMP
     - no flip is found, or K is below 33
     - 2048
   * - 4
     - loop release
     - CP_RST and CP_HOLD low, 64 periods of lock
     - time-out only
     - 1024
   * - 5
     - threshold adaptation
     - middle, low and high slicer, one sweep each
     - time-out, when a plateau stays narrower than MIN_OPENING
     - 4096
   * - 6
     - detector trim
     - every PD_TRIM code, then the three thresholds again
     - a plateau is narrower than MIN_OPENING
     - 8192
   * - 7
     - word alignment
     - checker seeded and 16 clean words
     - time-out only
     - 1024
   * - 8
     - recentring
     - served from the loop release on
     - a rail comparator is still high 8 periods after the hand-back
     - none

Rail trips are served in every phase from the loop release on. A sweep is paused, the loop recentres, the
count taken across the recentring is discarded, and the sweep resumes at the same code. A plateau that ends
in the cycle where a recentring starts is still taken, and a plateau due to start waits for the recentring.
The checker is not consulted until the word is aligned. An alignment attempt in progress when a trip comes is
started again.

Termination trim
~~~~~~~~~~~~~~~~

TERM_CMP is high while the replica is above its target resistance, so the code must rise. Each trial bit
is held for 16 periods before TERM_CMP is read. The search ends on the last code whose comparator is
high, and the code after it is kept, which is the lowest code whose replica is no longer above its target.

Kick calibration
~~~~~~~~~~~~~~~~

With the integrator reset and the pump held, the first up kick is enabled and HANDBACK is swept from 0 to
63. PHASE_SMP is read as the majority of four samples after four periods of settling at each code. The
sampler flips every half UI of shift, so the two first flips going up are K codes apart. The second flip is
looked for only 16 codes or more after the first, to avoid counting chatter at the first flip. When the
second flip lies beyond code 63, the first down kick is swept instead, and K is the first flip going up
plus the first flip going down, less one code because each flip is seen at the first code past it. This
assumes equal up and down kick steps.

CP_RST stays asserted through the whole sweep and is released with CP_HOLD. The control path draws a DC
current of its own (up to 0.33 uA of either sign at the centre over the typical mismatch samples,
into 0.53 pF), which walks a held integrator by tenths of a UI within the few microseconds of a sweep and
moves the sampler's flips with it. The reset switch holds the control at the centre instead, and the loop
is released from there.

K must lie between 33 and 63, so the full-drive kick (code 63, one kick enabled) must stay between 50 and
95 ps at every corner and mismatch sample. A kick that is too large matters most toward later data. There
the input swap stretches one high phase to a full period and the kick shortens it to 100 ps less the kick.
A kick longer than 100 ps less ``ps_min_pulse_running_s`` (57.6 ps with the typical 42.4 ps) therefore leaves a
pulse narrower than the cells pass, it merges, and the word slips by a symbol.

Threshold adaptation
~~~~~~~~~~~~~~~~~~~~

Each slicer's DAC is swept one code at a time. At every code the logic waits four periods and counts, over
the next 128 symbols, the symbols that lie above that slicer: MSB | LSB for the low slicer, MSB for the
middle one and MSB & !LSB for the high one. Any 128 consecutive symbols of PRBS7 hold 96 or 97 symbols
above -3, 64 or 65 above 0 and 32 or 33 at +3, so a code whose count lies within two of these values
belongs to that slicer's plateau. The threshold is set to the middle of the longest run of such codes.

- The middle slicer is swept first, from -64 to 63, with the low DAC at -128 and the high DAC at 127.
- The low slicer is swept from -128 to 4 codes below the middle threshold, the high slicer from 4 codes
  above it to 127. The outer thresholds therefore stay outside the middle one and the Gray bits still
  give t1 = MSB | LSB and t3 = MSB & !LSB.
- A plateau narrower than MIN_OPENING (16 codes at reset, 40 mV at the typical DAC step) means that the
  input is too small. The sweep is repeated until adaptation times out with code 5.

Detector trim
~~~~~~~~~~~~~

After adaptation every PD_TRIM code from -16 to 15 is set in turn. After four periods of loop settling the
edges of the middle, low and high plateaus are found by walking from their last positions, so each code
costs a few DAC steps rather than a sweep. The outer plateaus are searched only beyond 4 codes either side
of the adapted middle threshold, as in adaptation. The narrowest of the three plateaus is the opening of
the smallest eye at that code. Its top is flat over several codes, so the middle of the codes where it is
widest is kept. If even that width is below MIN_OPENING, the trim stops with code 6. The three plateaus
are then tracked once more at the chosen trim with the usual band, and each threshold is moved to the
middle of its plateau.

During the trim the level count drops the last symbol of the second word. Any 127 consecutive symbols of
PRBS7 hold exactly 96 symbols above -3, 64 above 0 and 32 at +3, so the band has no margin and a single
wrong decision ends the plateau. The plateau then follows the worst pattern of each eye, which is what the
model's eye centre maximises. With two counts of margin it ignores the two or three worst patterns, and at
slow its narrowest width stayed within one code from PD_TRIM -6 to 6 while the worst-case eye fell on the
late side.

A code costs 99 WCLK periods with every edge in place, and each step of an edge adds 7. The table gives
bring-ups of ``klorx.logic_run.run_bringup`` on the model, with block decks measured at slow by a ``pd``
bench run and at typical by ``signoff sim signoff/klorx.toml model --corner typ --samples 0``. The earlier
rule (widest middle plateau, two counts of margin) is run on the same figures for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - PD_TRIM
     - Locked phase after the eye centre (UI)
     - WCLK periods in the trim
     - Earlier rule: PD_TRIM, phase (UI)
   * - slow
     - -9
     - -0.006
     - 4535
     - -2, 0.104
   * - typ
     - 3
     - 0.026
     - 4906
     - -1, -0.037

The model's eye centre lies at PD_TRIM -8 at slow and between 1 and 2 at typical. The periods include
the final tracking, and each recentring adds at most 87 (K + 17 and the count it spoiled).

Word alignment and the checker
------------------------------

The aligner takes 64 symbols from the last two words at a symbol offset that starts at 32. The checker
seeds its reference from an aligned word that obeys x^7 + x^6 + 1 and is not all zero. The PRBS7 period is
127 bits, so every later reference word is the previous one moved down by one bit with its bit 1 repeated
on top. The word is aligned after 16 consecutive words without an error, and from then on every bit error
is added to ERRORS while PRBS_MODE is set.

After a recentring the checker may move the word alignment only while PRBS_MODE is set, which says that
the link carries PRBS7. The logic then compares 8 words. If any error is seen, a lost symbol is assumed and
the offset moves one symbol earlier, then a repeated symbol and one symbol later. If neither gives 8 clean
words, the checker is seeded again. Each move counts in ALIGN[15:8]. In traffic (PRBS_MODE clear) the
alignment is kept, because a recentring neither loses nor adds a symbol.

Kick and hand-back ports
------------------------

A recentring is two half-UI steps. Each step kicks the delay cells by half a UI and swaps the clock polarity
in the same cycle. HANDBACK[5:0] is the size of each half-UI kick, as found by the kick calibration, and
never the total offset.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - KICK_UP[1:0]
     - one enable for each half-UI step toward later data
   * - KICK_DN[1:0]
     - one enable for each half-UI step toward earlier data
   * - HANDBACK[5:0]
     - size of each half-UI kick in DAC steps, 33 or more levels used
   * - SWAP_IN, SWAP_OUT
     - clock polarity at the phase shifter's input and output

RAIL_HI (the data drifted later) is answered by a recentring toward later data, and RAIL_LO by one toward
earlier data. Both comparators are ignored from the first kick until 8 periods after the hand-back. The
controls through one recentring (K is the calibrated code, s and t the swap levels before it):

.. list-table::
   :header-rows: 1

   * - Step
     - WCLK periods
     - KICK_UP
     - KICK_DN
     - HANDBACK
     - SWAP_IN
     - SWAP_OUT
     - Offset held by the cells
   * - before
     -
     - 00
     - 00
     - K
     - s
     - t
     - 0
   * - later, first half step
     - 4
     - 01
     - 00
     - K
     - not s
     - t
     - 0.5 UI
   * - later, second half step
     - 4
     - 11
     - 00
     - K
     - s
     - t
     - 1 UI
   * - later, hand-back, code n from K down to 0
     - K + 1
     - 11
     - 00
     - n
     - s
     - t
     - n/K UI
   * - earlier, first half step
     - 4
     - 00
     - 01
     - K
     - s
     - not t
     - 0.5 UI
   * - earlier, second half step
     - 4
     - 00
     - 11
     - K
     - s
     - t
     - 1 UI
   * - earlier, hand-back, code n from K down to 0
     - K + 1
     - 00
     - 11
     - n
     - s
     - t
     - n/K UI
   * - after, comparators still ignored
     - 8
     - 00
     - 00
     - K
     - s
     - t
     - 0

The offset held by the cells is the number of enabled kicks times HANDBACK, so one code of the hand-back moves
it by 1/K UI, which is at most 1/32 UI because K is at least 33.

Registers
---------

The register bus runs on WCLK. A write takes effect on the WCLK edge where REG_WE is high, and REG_RDATA
shows the register at REG_ADDR one period later. Signed fields read back sign-extended to 16 bits. A code
register reads the code in use at the port and writes its override value.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - CTRL
     - read/write
     - [0] PRBS_MODE (1 at reset), [1] RESTART (write 1, reads 0), [2] TERM_OVR, [3] KICK_OVR,
       [4] THR_OVR, [5] PD_OVR
   * - 0x01
     - STATUS
     - read
     - [3:0] phase (1 to 7 as above, 8 running), [4] done, [5] error, [6] aligned, [7] recentring
   * - 0x02
     - ERROR
     - read
     - [3:0] error code, 0 when none
   * - 0x03
     - TERM
     - read/write
     - [4:0] TERM_TRIM
   * - 0x04 to 0x06
     - THR_LO, THR_MID, THR_HI
     - read/write
     - [7:0] signed DAC codes
   * - 0x07
     - PD
     - read/write
     - [4:0] signed PD_TRIM
   * - 0x08
     - KICK
     - read/write
     - [5:0] K, codes for half a UI
   * - 0x09
     - MIN_OPENING
     - read/write
     - [7:0] least plateau in DAC codes, 16 at reset
   * - 0x0A
     - ERRORS
     - read, write clears
     - [15:0] checker bit errors, saturating
   * - 0x0B
     - RECENTRE
     - read, write clears
     - [7:0] recentrings toward later data, [15:8] toward earlier data
   * - 0x0C
     - ALIGN
     - read, write clears [15:8]
     - [5:0] aligner offset in symbols, [15:8] realignments
   * - 0x0D
     - CYCLES
     - read
     - [15:0] WCLK periods from reset or RESTART to done or error
   * - 0x0E
     - WIDTH
     - read
     - [7:0] middle plateau in DAC codes at the chosen PD_TRIM

An override bit skips its phase at the next RESTART and drives the port from the register. THR_OVR also
skips the detector trim, which works on the adapted plateaus, and then PD_TRIM is 0 unless PD_OVR is set.

Verification
------------

The logic's command bench (``python3 -m klorx.logic_bench``) measures the blocks at the typical corner with
``klorx.blocks.measure_blocks``, runs the closed-loop cases of ``tests/logic/closed_loop.py`` in cocotb on
Icarus around ``klorx.model.Plant``, each case in a simulator of its own and all side by side
(``klorx.logic_run.run_cocotb_cases``, which reads the case names from the module), and runs the reset test ``tests/logic/reset_tb.sv``. It prints
``failures``, ``cases`` and ``reset_unknown``. Every limit in the cases is a count of WCLK periods, and every
plant has a fixed seed.

The harness advances the plant by one word (64 symbols) each WCLK period, with the controls of that period.
The two halves of the word are launched on the two falling edges of CLK312 in the period, and the comparator
and sampler outputs change with the second half, because the synchronisers sample them only on WCLK.
Nothing is launched while WCLK is held in reset. The unit stimulus answers a word as two CLK312 periods. ``klorx.logic_run.run_bringup`` runs the same bring-up for the model and lane
benches and returns the codes found.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant
     - Passes when
   * - ``bringup``
     - locked at the eye centre, no drift
     - the bring-up ends with no error, TERM_TRIM is the code where the model's TERM_CMP falls, the
       thresholds are in order and within 8 mV of the middle of each eye at the locked phase, K is within
       0.05 UI of the model's kick, and the checker counts no error in 512 periods after alignment
   * - ``bringup_drift``
     - 0.35 UI early, 1 ps/us later
     - the same, and a rail trip is served during adaptation or the detector trim
   * - ``recentring_later``
     - 0.1 UI early, 1 ps/us toward later data
     - a recentring toward later data after alignment, with no checker error and no realignment in 512
       periods after it
   * - ``recentring_earlier``
     - 0.1 UI late, 1 ps/us toward earlier data
     - the same toward earlier data
   * - ``input_too_small``
     - input scaled by 0.25
     - adaptation stops with error code 5

A start 0.5 UI from the eye centre cannot give a trip inside a sweep. The pump is held through the kick
calibration, about 0.07 UI of drift, so such a start is carried past the detector's null and the loop locks
on the side that the drift leaves. ``bringup_drift`` therefore starts 0.35 UI early and locks about
0.42 UI late.

``tests/logic/units.py`` drives fixed answers instead of the model and checks the D312 and WORD bit order,
the termination search for two flip codes far apart, a termination out of range, the kick calibration on
both of its paths and with an integrator that walks whenever CP_RST is low, one bit error in the checker,
the register overrides, and a rail trip during which a symbol is lost or repeated. The word moves one
symbol earlier or later in PRBS mode and stays where it is with PRBS_MODE clear. Forty rail trips at
different offsets inside the detector trim must each be served, and the trim must still end on the middle
code, because every code gives the same plateaus. ``tests/test_logic.py`` runs it, the reset test, the
synthesis check (Yosys ``read_slang`` and ``synth``, no latch allowed) and the planted bugs of the logic in
``tests/faults``.

Results of one run of the four cases (the two recentrings were then one case, ``recentring``, run one
after the other in a single simulator) and the reset test, with the model parameter set
``tests/cases/model_params.json`` in place of parameters from the block decks (model only):

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Codes found
   * - ``bringup``
     - passed, 7544 WCLK periods to alignment (482 816 symbols)
     - TERM_TRIM 12, thresholds -64, -2 and 62, PD_TRIM 1, K 60, threshold error -3.0, -0.9 and
       1.4 mV
   * - ``bringup_drift``
     - passed, trip during adaptation, 7614 WCLK periods
     - thresholds -65, -3 and 62, PD_TRIM -1, threshold error -5.5, -3.4 and 1.4 mV
   * - ``recentring``
     - passed, one recentring each way, 0 checker errors
     -
   * - ``input_too_small``
     - passed, error code 5 after 5161 WCLK periods
     -
   * - reset test
     - 0 unknown output bits
     -

The cocotb cases simulated 341 us of logic time (about 3.4 million symbols) in 200 CPU seconds. The
parameter set has no detector trim DAC, so every PD_TRIM code gives the same plateaus within a code and the
trim found is set by noise.

The logic bench on this state (``signoff sim signoff/klorx.toml logic``, block decks at typical, model
only) passed its four cases with 0 unknown outputs after reset. Its ``bringup`` found PD_TRIM 3 and
thresholds -63, 1 and 61, with threshold errors of -2.6, 0.0 and -5.0 mV, and ``bringup_drift`` served a
trip during the detector trim.

With the parameters that the model bench measured at the typical corner on mismatch sample 1
(``ps_kick_s`` 91.6 ps, ``ctl_leak_a`` 0.29 uA at the centre), the logic finds K = 34 and the model's own
sweep finds the same code, against 34.4 from ``ps_kick_s``. Before CP_RST was kept through the sweep the
logic stopped with code 3 (K = 16) and the model's sweep gave 40 (58 ps). The closed-loop cases on that set
(model only, run one at a time in Icarus) were run before the detector trim took the narrowest of the
three plateaus, so their PD_TRIM codes come from the middle plateau alone:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Codes found
   * - ``bringup``
     - passed, 5077 WCLK periods
     - TERM_TRIM 19, thresholds -67, 2 and 45, PD_TRIM 2, K 34, threshold error -4.65, 0.58 and -6.11 mV
   * - ``bringup_drift``
     - passed, trip during the detector trim
     - thresholds -67, 1 and 46, PD_TRIM 3, K 34, threshold error -4.71, -2.39 and -3.38 mV
   * - ``recentring``
     - passed, the later trip inside the bring-up and again after alignment, 0 checker errors each way
     -
   * - ``input_too_small``
     - passed, error code 5 after 4741 WCLK periods
     -

The Yosys check gives 8288 generic cells, 1377 of them flip-flops, and no latch. We also mapped the logic
onto the kit's slow standard-cell library (1.08 V, 125 C) and ran OpenSTA with ideal clocks and no buffering.
The level count then summed 64 symbols in a chain and took 25 ns, so it is now a registered adder tree. The
worst paths left are long mainly through unbuffered nets of high fanout (the aligner offset, the recentring
state, the 1:2 select and the resets), which the flow must buffer. That trial is not the flow, and the
flow's own run decides the slack.
