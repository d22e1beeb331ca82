# DAC regulator oscillated with a two-stage amplifier

## What failed

The first draft of the steered DAC held its replica's bottom at vring with a two-stage Miller amplifier driving the gate line. At tt (coarse 1, vring held at 0.43 V, code 0) the transient left its own operating point within 2 ns and the gate line and the replica node then swung between the rails with a period of about 20 ns (hand run of the draft DAC with the bias cell and vring held). A loop-break AC analysis at the gate line read 73 dB of DC gain and a unity-gain frequency of 1.5 GHz with −189° of phase.

## Cause

The replica stage is a gain stage of its own (its drain node sits between two current sources), so the two-stage amplifier made a three-stage loop. The Miller capacitor also carried the first stage's output straight onto the gate line, a right-half-plane zero near 2.4 MHz, and a series resistor far above 1/gm turned it into a low left-half-plane zero that lifted the gain above the other poles.

## Fix

The regulator is now a single five-transistor stage whose output is the gate line, with 4 pF from the gate line to vdd as the dominant pole. The main source has 512 fins, so the gate line stays between 0.41 and 0.54 V over the corners and the crossings run (dac bench, datasheet), inside that stage's output range. Loop-break AC analysis of that regulator (an earlier main source of 128 fins): phase margin 70° at tt coarse 1, 47° at ff coarse 0, unity gain at 29 to 47 MHz. The hold amplifier on the dump node keeps two stages, because its loop has no extra gain stage, with its Miller zero cancelled by 15 kΩ, near 1/gm of its second stage.
