# Loop runs stopped with "timestep too small"

The settling run stopped at 24.6 ns and, after a first change, at 30.8 ns, and the transistor run at 3.096 ns, each with "Timestep too small ... cause unrecorded". Each stop came right after a reference edge, when the samplers resolve.

Tries, each on the same deck at tt_0p70v_25c:
1. Gear integration (maxord 2): the settling run stopped earlier, at 8.3 ns.
2. Hysteresis on the logic's input bridges (0.3 and 0.7 of vdd in place of one threshold at vdd/2), since a sampler output that resolves slowly sits at the threshold: the settling run passed 33 ns, the transistor run still stopped at 3.096 ns.
3. Bridge and d_cosim delays raised from 1 ps to 5 and 10 ps: no change.
4. Absolute tolerances relaxed to abstol 1e-10 A, vntol 10 uV and chgtol 1e-15 C, with trapezoidal integration: the transistor run passed.

The loop decks keep the hysteresis and the relaxed absolute tolerances. The smallest current that matters in the loop is the DAC's LSB of about 50 nA, 500 times abstol.

Still open: the settling run at tt_0p70v_25c stops at 21 ns with the same message, and the preset search at ff_0p735v_m40c stops at its first time point (CI's clean-clone run of signoff). The tuning sweep at ff_0p735v_m40c stops at 208 ns.
