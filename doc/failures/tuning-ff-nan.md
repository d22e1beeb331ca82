# Tuning sweep stopped with NaN at the fast corner

## What failed

At this branch's first commit (80957f5, with the sampler's tail follower), the tuning bench at ff_0p735v_m40c with wire 1 stopped at 159.26 ns of its 160.4 ns sweep with "Timestep too small ... trouble with node en" (`signoff sim signoff/qclk.toml tuning --corner ff_0p735v_m40c --at wire=1 -j 1`, hand run). The runs at tt and ss reached their ends. With the reworked schedule (failure note "Tuning sweep over its CPU share, and full-scale passes read before the DAC recovered", section "Second pass") the sweep at ff stopped again, at 127.33 ns of 135.0 ns. Both stops fell in the pass at coarse 3 and DAC full scale, 0.30 and 0.27 ns after a band switch and not at a driver's edge.

## Cause

With ngspice's debug output the failing iteration left every node NaN ("node en is nan", en being the deck's first free node), and ngspice retried from that iterate at ever shorter steps down to 2e-23 s, so it could not recover. The same debug run printed NaN once during the operating point's gmin stepping, where it recovered. The last good point held nothing out of range, apart from off band nodes about 0.2 V below ground, which their switches clamp.

The stop follows the step against the ring's edges. In that pass the ff ring runs at 4.4 to 6.5 GHz, so its fastest band gets 10 steps of 15 ps a period, where the fastest pass gets 11.9 at tt and 15 at ss. The stopped deck of the second run reached its end with a 12 ps or a 10 ps maximum step, and stopped at the same point with KLU in place of Sparse. The first deck with its stop time moved 1.1 ns earlier reached that new end at 159.27 ns, past the point where it had stopped. So the stop is a rare event along one trajectory at the fast corner's fastest pass, not a fault of one band. The earlier notes met the same stop with a 20 ps step (failure note "Tuning bench over its CPU budget") and with band lines driven without breakpoints.

## Fix

A step pacer holds 12 steps a period of the pass's fastest band over every pass where that takes a step at least 5% below 15 ps, that is, where the fastest band would get fewer than 11.4 steps of 15 ps a period. Today that is only the pass at coarse 3 and DAC full scale at ff, held at 12.7 ps with wire 1 and 13.3 ps with wire 2 (median steps of 13.1 and 13.7 ps there). At b1f5b24 the ff runs reached their ends with both wire loads: fmin 1.8268 and 1.8124 GHz, fmax 6.5319 and 6.2039 GHz, overlap 80.34 and 75.81%, 4.34 and 4.27 CPU-minutes (hand runs, three side by side). Against the first commit's run, the pass's 28 bands read before its stop moved by +0.05% on average and 0.61% rms, about the spread of single windows at this step.

## What is left

Twelve steps a period kept this trajectory clear, and nothing shows that it keeps every one clear. A pass that stops this way fails the bench, as it should.
