# DAC gate line slow to start

## What failed

With the bias enabled at 0.2 ns and the gate line starting at vdd, the DAC's output at code 512 was 54% off its final value after 500 ns at tt (hand run of the DAC with the bias cell and vring held at 0.43 V, coarse 1). The gate line fell at about 0.3 V/µs.

## Cause

Until the replica conducts, its bottom node sits at 0 V, so the regulator's stage is driven hard, but it can only sink its 2 µA tail current out of the 4 pF on the gate line.

## Fix

A start-up PMOS (M17) pulls the gate line towards vss while the replica's bottom is below the gate line by more than a threshold, and is off once the loop runs (its gate then sits within 0.11 V of its source at every corner). M22 does the same for the follower's gate, which otherwise stays high until the amplifier bias comes up. With the DAC as drawn now, the output at code 512 was within 0.02% of its final value at 120 ns at tt, and within 0.54% at 150 ns and 0.05% at 200 ns at ss, where vbpf itself needs about 115 ns (same hand runs). The operating point at ss, coarse 0, moved by 0.2% when M17 was added.

Note that no bench checks the DAC's start. The tuning bench's bias start deck holds vbn and vbpf to 1 mV at 120 ns, and the logic waits 160 ns for the bias before its searches, which count with the DAC at mid-scale.

With the bias off, the DAC then had no defined state, and the operating point of the tuning bench's bias start deck failed at ff (`trouble with node en`). R2 (10 MΩ from the gate line to vdd) and R3 (10 MΩ from the dump to vring) now hold the main source off and the dump at vring while the bias is off. In operation they draw about 20 nA from the regulator and nothing measurable from the dump.
