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
