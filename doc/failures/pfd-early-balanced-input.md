# Early flop resolving a balanced input in lock

## What failed

The PFD's early/late flop (x12, a DFFHQNx1) was clocked by `up` and read `dn` at its data input, and a dummy flop (x14) clocked by `dn` read `up` so that both lines carried the same load. In lock UP and DN rise within a few picoseconds of each other, so both flops resolved a balanced input in every locked cycle. At ff a single DFFHQNx1 stopped the simulator in 8 of 10 edge sets with a 4 ps maximum step, which forced the loop's runs at that corner to 2 ps (failure note "Loop runs stopped with timestep too small"). In silicon `early` could be metastable in every locked cycle.

## Cause

A flop that compares the two edges directly decides at zero lead, and that is where the loop sits.

## Fix

Each flop now reads its data through a hold buffer (HB1xp67) loaded by an INVxp67: x15 and x17 delay `dn` into `dnd` for x12, and x16 and x18 delay `up` into `upd` for x14, so both lines still carry the same load. `early` rises only when div leads ref_d by more than the offset, and in lock it reads 0. The logic steps the DAC down on `early` = 1 (ring early), and takes it only on cycles where the window flop reads outside or Q reads 1, that is for |t| > T/4, so its polarity is unchanged.

The offset must stay above the flop's aperture (15 ps) and below T/8 at 3.6 GHz (35 ps). Every gate delay in the path spreads about 1.9:1 from ff to ss, so no choice leaves more than about 2.3 ps on each side. The hold buffer alone gave 15.3 ps at ff, 20.9 ps at tt and 28.9 ps at ss, and with an INVx1 as its load ff moved to 18.0 ps. With an INVxp33 as the load the search read 16.4 ps at ff and 32.7 ps at ss with doubled wire. The INVxp67 is kept because it leaves more margin at the low end, which protects lock. The settling runs have read a standing PFD error of up to 11.8 ps, a lead of div toward the offset, and such a cycle must stay clear of the flop's aperture. An offset a little above 35 ps would still read right at T/4.

## Results

`benches/blocks/pfd.sp` at each corner and wire load, with a 400 MHz reference, ref_d and div driven through kit inverters and the pump switches as 0.5 fF loads. The offset is the lead of div against ref_d at which `early` rises, from a search over 5 to 45 ps to 0.3 ps. In lock the deck runs 11 cycles with leads of 0, ±1, ±3, ±5, ±8 and ±10 ps, and `early` read 0 at mid-cycle and just before the next edge in every one of them at every corner. The wide run alternates the sign of the lead over ±69.4, ±104.2, ±139, ±208, ±625, ±1000 and ±1200 ps, and `early` read 1 for every positive lead and 0 for every negative one at every corner.

| Corner | Wire | Offset | Worst lock cycle below the offset | Reset pulse | CPU |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 23.3 ps | 13.3 ps | 56.2 ps | 1006 s |
| ss_0p665v_125c | 1 | 32.7 ps | 22.7 ps | 78.1 ps | 656 s |
| ff_0p735v_m40c | 1 | 17.0 ps | 7.0 ps | 41.4 ps | 807 s |
| tt_0p70v_25c | 2 | 24.2 ps | 14.2 ps | 57.7 ps | 948 s |
| ss_0p665v_125c | 2 | 34.2 ps | 24.2 ps | 80.2 ps | 987 s |
| ff_0p735v_m40c | 2 | 17.7 ps | 7.7 ps | 42.5 ps | 648 s |

The tightest margins are 2.0 ps at ff with wire 1 and 0.8 ps at ss with doubled wire, where doubling the wire adds 1.5 ps. Near the decision the flop's clock-to-output delay grows: at ff it reads 31.4 ps at a 45 ps lead, 32.3 ps at 20 ps and 40.1 ps at 17.2 ps, and at ss 59.9, 65.9 and 81.7 ps at 45, 35 and 32.8 ps. It stays within 10% of its value at 45 ps from about 2.5 ps above the decision at every corner, so the aperture is a few picoseconds, well inside 15 ps. The search only sees the side that captures 1.

The delay cells load `up` and `dn` alike, so the PFD's null does not move. `benches/blocks/pfd_null.sp` at tt_0p70v_25c (vring 0.429 V, the decision 3.15 ps after `refs`, and vbn taken as 0.25 V) read `pfd_error_at_decision_ps` of +1.283 ps with the delay and +1.289 ps with the cell before the change (672 and 581 CPU-seconds). The null deck was not run at ss or ff.

The reset pulse still misses its 25 to 40 ps budget at every corner and wire load, with 41.4 ps at best (failure note "PFD reset pulse too long"), and reads within 0.6 ps of its figures before this change. The net pulse near zero lead misses its own check at every corner, as it did before this change (failure note "PFD net pulse over its check near zero lead").

## Time step at the fast corner

`benches/blocks/pfd_step.sp` runs the PFD alone at ff_0p735v_m40c with the loop decks' solver settings (trap, KLU, `chgtol=1e-15`) from a `uic` start with a 200 ps supply ramp, ref_d and div through kit inverters, and 20 edge sets of nine cycles each. Every set draws its leads within ±5 ps from its own seed (1 to 20), so each cycle is a locked one. The cycles are 1 ns long, since the PFD is quiet from about 200 ps after each edge. The same sets were run on a copy of the cell as it was before this change.

| Cell | Kit cells | Maximum step | Sets that stopped | Where the stops fell, after the source edge | CPU |
|---|---|---|---|---|---|
| before the change | extracted | 4 ps | 20 of 20 | 13 at 66 to 71 ps, 7 at 100 to 105 ps | 194 s |
| with the delay | extracted | 4 ps | 18 of 20 | all at 100 to 105 ps | 361 s |
| with the delay | extracted | 3 ps | 10 of 20 | all at 101 to 107 ps | 489 s |
| with the delay | extracted | 2 ps | none of 20 | | 885 s |
| with the delay | wiring shorted, as in the loop decks | 4 ps | 20 of 20 | all at 100 to 106 ps | 70 s |
| with the delay | wiring shorted, as in the loop decks | 3 ps | 17 of 20 | all at 101 to 104 ps | 174 s |
| with the delay, gear (maxord 2) in place of trap | extracted | 4 ps | 16 of 20 | all at 100 to 106 ps | 256 s |

Every stop reads `Timestep too small` with a step of 5e-24 s. UP and DN rise about 65 ps after the source edge, so the stops at 66 to 71 ps are the early and dummy flops resolving their balanced inputs, and the delay removes all of them. The stops at 100 to 107 ps come at the end of the reset pulse. In a run of set 9 that saved the PFD's nodes, `rstn` was rising through 0.34 V at the stop, so the set had already taken a QN low, while UP and DN were still high and `dnd` and `upd` had settled about 10 ps earlier. That edge is in the two DFFASRHQNx1 flops and the NAND2 of the reset, not in the early flop.

The kit flop alone shows the same. A deck like the flip-flop deck of the loop's time step note, at ff, with one DFFHQNx1 whose clock and data come through kit inverters, eight data edges within ±5 ps of its clock's rising edges and 20 sets at trap and 4 ps, stopped in all 20 sets with the data straight at D: 9 times 9 to 15 ps after a rising clock edge and 11 times at a falling one. With the data through the hold buffer and its load, it stopped in all 20 sets as well, 19 times at a falling clock edge and once on the delayed data edge, but never at a rising clock edge. The inverters, hold buffer and load without the flop stopped in 5 of 20 sets, and with a 2 ps step neither version of the flop deck stopped. Each of these runs took about 20 CPU-seconds.

So the early flop was one of two causes on the PFD's side, and a 4 ps step still does not run through at ff, with trap or gear, with the kit cells as extracted or with their wiring shorted. Of the steps tried, only 2 ps (trap, extracted cells) ran through every set. The end of the reset pulse stops the simulator as well, which fits the note on the loop's time step, where a chain of three kit inverters also stopped with trap at 4 ps at ff. At tt_0p70v_25c the cell with the delay reached its end in all 20 sets at 4 ps (504 CPU-seconds), and so did the cell before the change (423 CPU-seconds). At ss_0p665v_125c the cell with the delay reached its end in all 20 sets at 4 ps (602 CPU-seconds). The loop's own step is set in the loop bench, and at ff it must stay at 2 ps until the end of the reset pulse is dealt with.

## Runs

- `benches/blocks/pfd.sp` with the hold buffer alone, its search at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, at ff with an INVx1 as the load, and with an INVxp33 as the load at ff_0p735v_m40c and at ss_0p665v_125c with wire 2 (130 to 213 CPU-seconds a search).
- The search of the cell as committed at the crossings slow and cold (ss models, −40 °C, 0.665 V) and fast and hot at low supply (ff models, 125 °C, 0.665 V), which read 28.0 and 22.3 ps (131 CPU-seconds each).
- `benches/blocks/pfd.sp` with the cell as committed, at the three corners with wire 1 and wire 2 (table above).
- `benches/blocks/pfd_step.sp` at ff_0p735v_m40c and tt_0p70v_25c on the cell as committed and on a copy of the cell before the change, at ss_0p665v_125c on the cell as committed, at ff also with a 3 ps and a 2 ps maximum step, with gear, and with the kit cells' wiring shorted by `tools/mergedevices.py` at 4 and 3 ps (table above).
- A copy of the step deck for set 9 at ff that saved the PFD's nodes up to its stop.
- `benches/blocks/pfd_null.sp` at tt_0p70v_25c on both cells.
- The single-flop deck described above at ff_0p735v_m40c, with the data straight at D and through the hold buffer, without the flop, and at 2 ps.
