# Phases bench's nominal run at ff after the bias change

## What failed

In the first clean-clone CI run of the merged work (at ad7e412) the phases bench at ff with wire 1 stopped in its nominal run's operating point. Dynamic and true gmin stepping and source stepping failed, with a singular matrix reported at the bias cell's new internal node `vbn_core`.

## Cause

The bench stepped gmin by a factor of 100 at ff, which was chosen on the previous bias cell to save operating point time. With the filtered vbn and its precharge copies, those coarser steps no longer reach a solution at ff with wire 1.

## Fix

The bench takes ngspice's default gmin steps at every corner. The nominal decks of that CI run then reached their operating point and ran to their end at ff in 16 to 18 CPU-seconds (wire 1) and 14 (wire 2), hand runs. Holding `vbn_core` at vbn's level as well did not help alone.
