Training logic and its control ports
====================================

The logic is not built yet. This note fixes the rules that its design must keep and the meaning of the
ports between the analog slice and the logic, so that the circuits and the logic read them the same way.

Bring-up
--------

At reset the sequencer trims the termination by binary search on TERM_CMP with the rail comparators ignored.
It then resets the integrator, calibrates the kick with the pump held, releases the loop and waits 64 WCLK
periods. Adaptation of the three thresholds follows, middle first, then the detector trim and the word
alignment on the PRBS checker. Each phase has a time-out that sets an error code in the register block.

Rules that the logic must keep:

- Rail trips are served in every phase after lock. A sweep (threshold adaptation or detector trim) is paused,
  the loop recentres, the count taken across the recentring is discarded and the sweep resumes.
- The PRBS checker is not consulted until the word is aligned.
- After a recentring the checker may move the word alignment only while the register bit ``PRBS_MODE`` is
  set, which says that the link carries PRBS7. In traffic the alignment is kept, because a recentring neither
  loses nor adds a symbol.
- The cocotb bench includes a bring-up that starts 0.5 UI from the eye centre with 1 ps/us of drift, so that
  a trip falls inside a sweep.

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

Control signals through one recentring toward later data (K is the calibrated code):

.. list-table::
   :header-rows: 1

   * - Step
     - KICK_UP
     - HANDBACK
     - SWAP_IN
     - Offset held by the cells
   * - before
     - 00
     - K
     - s
     - 0
   * - first half step
     - 01
     - K
     - not s
     - 0.5 UI
   * - second half step
     - 11
     - K
     - s
     - 1 UI
   * - hand-back, code n from K down to 0, one step a WCLK period
     - 11
     - n
     - s
     - n/K UI
   * - after
     - 00
     - K
     - s
     - 0

The offset held by the cells is the number of enabled kicks times HANDBACK, so one code of the hand-back moves
it by 1/K UI, which is at most 1/32 UI because K is at least 33.

Toward earlier data the same table holds with KICK_DN and SWAP_OUT in place of KICK_UP and SWAP_IN.

CLK312 and D312
---------------

D312[63:0] is launched on the falling edge of CLK312 and captured by the logic on its rising edge. The flow
constrains the input delay of D312 with the minimum and maximum clock-to-output delays simulated on the
transistor 1:4 at the slow and fast corners.
