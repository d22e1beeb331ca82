# Bias start deck stopped at en after the precharged filters

## What failed

The first clean-clone CI run of the merged work of the phases and noise issue (at ad7e412) stopped the tuning bench's bias start deck with "timestep too small" at node en, 50 to 200 ps after the en edge, at tt with wire 1 and at ss and ff with the wire doubled. The other three runs passed. The bias cell's own hand runs had run this deck only at ss with wire 1.

## Cause

The new bias cell precharges both filters while `settle` is high through copies of the core's branches, 24 and 16 times the core's size. They switch on with en, and the deck's 200 ps maximum step let the trapezoidal rule step across that edge. Gear at 200 ps still stopped at ff with the wire doubled.

## Fix

The deck holds a 20 ps maximum step. All six decks of that CI run, rerun by hand at 20 ps, reached their end in 20 to 23 CPU-seconds each and read vbn and vbpf within 1 mV 30.5 and 38.2 ns after en at ff, 39.3 and 54.3 ns at tt and 50.6 and 75.3 ns at ss, against the 120 ns limit, the same as the bias cell's own deck.
