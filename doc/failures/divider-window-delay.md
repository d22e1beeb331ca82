# Window delay over its budget

## What failed

At the slow corner the window `win` rose 48 ps after the ck180 rising edge, against a budget of T/8 = 39 ps at 3.2 GHz. Its falling edge lagged a further 19 ps, so the window was 1.06 ring periods wide.

## Cause

The ck180 restore used the same 6-fin second stage as the ck0 restore, which drives six flops, so a lightly loaded chain was sized for a heavy load and its first stage ran at a fanout of six. The window flop's falling edge of `win` goes through its precharged stage and the 1-fin pull-up, which is slower than the rising path.

## Fix

The second stage of the ck180 restore was cut to 3 fins. The window flop's stage 2 and output pull-up were raised to 2 fins and its output stack to 4 fins. The first restore stage was left identical to the ck0 one, so both ring nodes see the same load. The delay d then measured 42 ps at the slow corner, 33 ps at the typical corner and 26 ps at the fast corner, so the slow corner still misses the budget by 3 ps. A 6-fin output stack was tried and rejected, because the stage-3 evaluation glitch of the TSPC flop then cut the window to a sliver.

## Run

`benches/blocks/divider.sp` at 3.2 GHz, ratio code 0, at ss_0p665v_125c before and after the change. The first measurement also exposed a testbench error, because the first ck180 edge after the supply ramp is off the clock grid, so every clock edge is now taken after 1 ns.

## With the differential restore

The differential restore made the window delay 44.6 ps at ss (`benches/blocks/divider.sp`, 562 CPU-seconds), because the mirrored stage's output drove the 3-fin clock driver through a 1-fin inverter. That inverter is now 2 fins, and the window delay reads 42.4 ps at ss in the same deck cut down to 3.2 GHz and ratio code 0, so the budget of 39 ps is still missed by 3 ps. A 3-fin inverter read 42.6 ps. A 6-fin or 8-fin tail on the mirrored stage read 41.6 and 41.2 ps and was not taken, so that both stages stay alike. The divider's delay from the crossing at ss did not move with that inverter (60.5 ps), and it rose by 0.7 ps with `vring` 30 mV low and 1.8 ps with the ring's edge 30% slower (24.6, 20.6 and 17.1 mV/ps).

With the kept cells at tt the whole deck passes (578 CPU-seconds): window delay 31.4 ps, divider delay 45.6 ps, which rose by 0.5 ps with `vring` 30 mV low and 1.2 ps with the ring's edge 30% slower (32.3, 26.5 and 22.7 mV/ps). The ss run above was made before the 2-fin inverter, and ff was not run.
