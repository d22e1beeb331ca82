# Tuning sweep started before the bias core

## What failed

With the kick released 3 ns after the enable edge, the sweep at coarse 0 and DAC zero found no edges on band 0, and the ring currents of the other settings were about half of their nominal values (`/tmp/runs/osc/tt`, first bench run with the netlisted bias cell).

## Cause

The first bias core needed about 150 ns after `en` to reach 10 uA per unit at tt. The first bands were therefore counted on a ring current that was still rising, and at coarse 0 the starved ring fell into its latched state once the kick let go.

## Fix

The bench holds the kick until the bias has started (`TUNING_BIAS_WAIT` changes the hold). With the faster bias cell the hold is 120 ns. In the bench deck with the kick held, vbn and vbpf come within 0.1 mV of their final values by about 100 ns at tt. At slow and cold (ss models, -40 C) vbn is 0.4 mV and vbpf 0.6 mV off at 100 ns, and both are within 0.2 mV at 120 ns (`/tmp/runs/tuning2/exp/tt_0p70v_25c/startup.sp` and `/tmp/runs/tuning2/exp/ssc_20p/startup.sp`).

The bench now fails when vbn or vbpf at the release differ by more than 1 mV from their values at the end of the sweep, so a slower bias can no longer pass unseen. It also fails when either is more than 2 mV off at the start of any coarse or DAC pass.

## Start from the operating point

The hold took 8,682 of the sweep's 22,415 time points at tt, about 39% of its CPU, because the ring is held at the same maximum step as it runs, and the tuning bench took 5.1 to 5.6 CPU-minutes a run in CI against 5. The sweep now starts from the operating point of the enabled bias. en and settle are high from time zero, the kick is released at 1 ns, and the first band is counted at 2.65 ns. The hold and its `TUNING_BIAS_WAIT` setting are gone, and the sweep at tt with wire 1 takes 13,798 time points.

A self-biased core also has a state without current, so the bench shows that the operating point found the running bias. It runs the bias start on its own in a short deck (`bias_start`, 400 ns at a 50 ps step, about 9 CPU-seconds). The deck starts the bias cell from en low with the loads it has in the sweep: the ring source and the DAC at full scale on coarse 0, and the pump's reference units on vp. A source holds vring at the level that the sweep's operating point gives it with the kick held, in place of the ring. The bench fails when vbn or vbpf is not within 1 mV of its final value 120 ns after en, the hold of the fix above (the sweep later held the kick for 130 ns), and when the sweep's vbn or vbpf at the kick release is more than 1 mV off the final values of the start deck. The existing checks against the end of the sweep and at every pass are kept. The bench prints the time at which both lines are within 1 mV as `bias_start_ns`.

| Run | `bias_start_ns` | vbn, sweep and start deck | vbpf, sweep and start deck |
|---|---|---|---|
| tt_0p70v_25c, wire 1 | 72.3 | 0.3680 V, 0.3680 V | 0.2885 V, 0.2885 V |
| tt_0p70v_25c, wire 2 | 72.3 | 0.3680 V, 0.3680 V | 0.2885 V, 0.2885 V |
| ss_0p665v_125c, wire 1 | 111.4 | 0.3755 V, 0.3755 V | 0.2392 V, 0.2392 V |
| ss_0p665v_125c, wire 2 | 111.4 | 0.3755 V, 0.3755 V | 0.2392 V, 0.2392 V |
| ff_0p735v_m40c, wire 1 | 39.1 | 0.3570 V, 0.3570 V | 0.3337 V, 0.3337 V |
| ff_0p735v_m40c, wire 2 | 39.1 | 0.3570 V, 0.3570 V | 0.3337 V, 0.3337 V |

In the start deck at ss with doubled wire, vbn rose from 0 V and vbpf fell from the supply after en, so the values that the sweep starts from are those of a started core. The margin to 120 ns is 8.6 ns at ss. The settling times read the same at a 20 ps step.

## Tuning figures before and after

The runs are `TUNING_JOBS=1 signoff sim signoff/qclk.toml tuning --corner CORNER --at wire=WIRE -j 1`, the bench before the change on the same commit and the bench after it, with other simulations sharing the machine.

| Run | fmin_ghz | fmax_ghz | overlap_pct | CPU-minutes |
|---|---|---|---|---|
| tt_0p70v_25c, wire 1, before | 1.6189 | 5.3531 | 78.67 | 6.07 |
| tt_0p70v_25c, wire 1, after | 1.6191 | 5.3324 | 78.10 | 2.87 |
| tt_0p70v_25c, wire 1, before with a 125 ns hold | 1.6192 | 5.3194 | 76.52 | 4.97 |
| ff_0p735v_m40c, wire 1, before | 1.8438 | 6.9940 | 85.79 | 6.39 |
| ff_0p735v_m40c, wire 1, after | 1.8438 | 6.8487 | 86.95 | 4.42 |
| ff_0p735v_m40c, wire 1, before with a 125 ns hold | 1.8438 | 6.8782 | 86.04 | 4.53 |
| ss_0p665v_125c, wire 2, before | 1.3867 | 3.9184 | 32.58 | 4.87 |
| ss_0p665v_125c, wire 2, after | 1.3867 | 3.9216 | 32.02 | 3.75 |

The bench after the change also read 1.6067, 5.1243 and 62.88 at tt with doubled wire (3.61 CPU-minutes), 1.3965, 4.0903 and 51.83 at ss with wire 1 (3.42) and 1.8280, 6.6656 and 79.54 at ff with doubled wire (3.98). The CPU of a run moves by about 1.5 CPU-minutes with the other work on the machine (tt with wire 1 after the change took 4.46 and 2.87 in two runs).

fmin holds within 0.02%. fmax and the overlap move by more than 0.1%, for two reasons.

Single band readings scatter by up to 2% between runs of the same circuit. Each window holds only two or three half periods at a 15 ps step, so a reading depends on where the time grid falls against the ring's edges. The bench before the change, with only its hold cut from 130 ns to 125 ns, moved its 256 band readings by 0.21% rms and up to 1.1% at tt, and by 0.35% rms and up to 2.0% at ff. That run read fmax 1.7% lower at ff, against 2.1% lower after the change. fmax and the overlap are each set by one or two bands, so they carry this scatter, and a move in either of up to about 2% says nothing about the ring.

The first passes at DAC full scale read faster after the change. At ss with doubled wire, the 32 bands of coarse 0 at full scale read 0.59% faster on average and drew 0.94% more ring current, coarse 1 0.24% faster, coarse 2 0.10% and coarse 3 0.06%, while the passes at DAC zero held within 0.01%. At tt, coarse 0 at full scale read 0.26% faster, and the run with the shorter hold showed no such shift. The DAC's on-level line vgon settles much more slowly than vbn and vbpf. In the start deck at ss with doubled wire, vgon was still 10.1 mV above its final 20.9 mV at 130 ns and fell with a time constant of about 55 ns, so the sweep before the change counted its first passes with the DAC short of its current. Starting from the operating point puts vgon at its final level, so the new readings are the correct ones.
