# Preset fit drifting from its start level at ss with doubled wire

## What was seen

The loop bench of the merged main (80957f5) read `locked = 0` at ss_0p665v_125c with wire 2, because the gate run's transistor ring at code 642 ran 0.1051% faster than the stand-in against a limit of 0.05% (hand run, `signoff sim signoff/qclk.toml loop --corner ss_0p665v_125c --at wire=2 -j 1`). The transistor run then drifted at its code, and read a standing PFD error of −28.5 ps and `proportional_null_ps` of +3.3 ps. Every other corner and wire load read its gate within 0.026%.

## Cause

The ring's frequency over the whole gate run, in periods of four ring cycles, against the preset fit run at the next code up:

| Run | 0.3 ns | 1.6 ns | 2.8 ns | 4.1 ns | 5.3 ns | 6.6 ns |
|---|---|---|---|---|---|---|
| preset fit run, code 643 | 3.2014 GHz | 3.1995 GHz | 3.1992 GHz | | | |
| gate run, code 642 | 3.2024 GHz | 3.2031 GHz (clocked) | 3.1998 GHz (clocked) | 3.2024 GHz | 3.2020 GHz | 3.2020 GHz |

The gate run is flat once its samplers are held, and the fit run falls by 0.07% over its first 3 ns. The two decks hold vring at different levels while their operating points are solved. The gate run holds it at the fit's own running level, and each preset run at a level that follows the usual code of wire 1 by 2.5e-5 V a code. A preset run's DAC regulators are solved at that level, and they then drift the ring through the count. The start less the running level (mean over 0.8 to 2 ns) of the preset runs in the six hand runs:

| Run | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| first short run | +0.2 mV | +0.4 mV | 0.0 mV | −0.1 mV | −2.2 mV | +0.1 mV |
| fit run | −0.1 mV | −0.4 mV | 0.0 mV | −0.5 mV | −2.8 mV | +0.2 mV |

The CPU branch moved the first run's code with the wire load (code 585 in place of 315 at ss), and the level's slope is 3.5e-5 V a code at ss, so only ss with doubled wire started far off. The fit deck of that run, run again from 0.4373 V in place of 0.4345 V, read 3.2029 GHz in place of 3.1991 GHz at code 643.

## Fix

The start level takes the slope of each process, 2.9e-5, 3.5e-5 and 2.4e-5 V a code at tt, ss and ff (first run against fit run in the six hand runs). A run that still starts more than 1 mV off its running level is run again from that level. The vp run keeps the fit run's start, since its moved vp moves that level by design.

## Runs

The whole bench at ss with wire 2 after the fix (hand run): every preset run started within 1 mV, so none ran again. The fit landed at code 637, and the gate run at code 634 read −0.0059% against the stand-in. The bench read `locked = 1`, a standing PFD error of −16.56 ps, `pfd_null_ps` −6.59 ps, `proportional_null_ps` −8.48 ps, a model error of 6.91%, a static phase error of 4.98 ps, 0.868 mW and −49.7 dBc, in 13.25 CPU-minutes.
