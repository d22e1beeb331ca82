# DAC carry settling held up by the dump node

## What failed

With 1 pF on the dump node and 0.5 pF of Miller compensation in the hold amplifier, the step from code 512 to 511 stayed more than 0.1 LSB away from its final level for 1.75 to 2.13 ns (hand runs at tt, ss and ff with vring held, kit inverters on the code lines). With 4 pF on the dump node, a run holding each code for 80 ns at tt read +0.139 LSB at 0.5 ns and +0.091 LSB at 2.5 ns against the code's operating point, and decayed with a time constant of about 15 ns.

The first runs also read the output current alternating by about 8 µA from one time point to the next after every switching edge. That was trapezoidal integration ringing on the current into the held vring, not the circuit, and the DAC's decks integrate with gear.

## Cause

A carry switches five cells at once, and their switches' gate charge lands on the dump node: +45 µV with 4 pF when the unit goes to the dump. The follower takes it out with its own gm within a few ns, and the hold amplifier then restores the dump's level with the loop's time constant. Near mid-scale every microvolt between dump and vring moves the output by about 0.003 LSB, because the divider's cells on the dump then draw a different share.

## Fix

The dump node carries 10 pF, and the hold amplifier's Miller capacitor is 0.15 pF, which puts its loop near 30 MHz. The 80 ns run at tt then stays within 0.066 LSB of each code's operating point from 0.5 ns after every step. The dac bench measures against the operating point of each code, so a tail slower than its record still counts.
