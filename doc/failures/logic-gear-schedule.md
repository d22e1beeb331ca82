# Gear schedule of the integral path

## What failed

The first loop's logic shifted from the acquisition gear (6, one DAC LSB a cycle) straight to the tracking gear (0, 1/64 LSB) after four sign changes of `i_bit` at aligned edges. Its settling runs stayed in the acquisition gear's limit cycle of about ±8 ps, and on the loop model the shift reaches the tracking gear with the code still several LSB off, so lock rises with the error far from zero. Over 64 start phases across the reference period and start codes 40 LSB either side, with two cycles of latency, the model gave:

| Schedule | g, k (ps per LSB per cycle) | Descent to \|e\| < 2 ps | Largest mean error over the 32 cycles before lock, with 2 ps rms noise | Largest \|e\| at lock rise |
|---|---|---|---|---|
| single shift after four sign changes | 0.19, 0.60 | 332 cycles | 18.08 ps | 17.22 ps |
| single shift after four sign changes | 0.173, 0.37 (ss wire 2 fit) | 376 cycles | 14.95 ps | 14.38 ps |
| one gear down at every sign change | 0.19, 0.30 | 217 cycles | 3.75 ps | 3.41 ps |
| one gear down at every sign change | 0.264, 0.47 (tt fit) | 189 cycles | 2.99 ps | 2.62 ps |

One gear down at every sign change, as planned, still missed the 160-cycle descent budget at four of the eight cases of the plan's budgets and the settling-run fits.

## Cause

Two kinds of sign change came while the code was still far from lock. The logic compared `i_bit` with the bit of the last aligned cycle, however old, so the first aligned cycle after the pull-in counted a change against a stale bit (its reset value, or a bit from before a whole-period slip). From a start phase near half a reference period, the proportional path alone also carries the error through zero once, because the error it settles to, k (code − code_0) / g, has the other sign. In one traced case (g 0.19, k 0.30 ps, start 1191 ps, code 40 LSB low) both came within five cycles of the first aligned edge, the gear fell to 4 with the code 50 LSB off, and the code then walked at a quarter LSB a cycle for 200 cycles.

## Fix

A sign change now counts only between two aligned cycles, and the first one after the acquisition gear is taken only arms the descent. Each later one drops the gear by one, and the change taken at the gear just above the tracking gear enters TRACK. A cycle that is not aligned returns acquisition to the acquisition gear and disarms it. Lock cycles are counted only in TRACK. On the same sweep the descent is 65 to 118 cycles over the plan's four corners of g and k and 85 to 110 cycles at the fits, and lock never rose with |e| above 4.40 ps (`python3 -m model`, noise seed 17). The comparison-only fix (no arming) gave 101 to 131 cycles.

The model's logic is checked against the RTL in Icarus, code for code and state for state, on a closed-loop trajectory and on 600 cycles of random bits (`tests/test_logic_model.py`).
