# Noise budget: ring supply current over its lines

## What failed

The first noise budget of the model bench reads 5.09 ps at tt, 3.72 ps at ss and 5.89 ps at ff against the 5 ps row, with both wire loads alike (`signoff sim signoff/qclk.toml model --corner C --at wire=W -j 1`, hand runs on branch issue26-noise at ed81e24). The ring's own devices give 1.8 to 1.9 ps, within their 2.0 ps line. The three sources of the ring's supply current together give 3.26 ps at ss, 4.79 ps at tt and 5.68 ps at ff, against 0.5 ps each for the bias and the slice's reference in the plan's budget.

| Part, ps rms | tt | ss | ff | Plan's line |
|---|---|---|---|---|
| Proportional slice's reference (vp) | 3.06 | 2.13 | 3.44 | 0.5 |
| Ring sources and DAC | 2.72 | 2.02 | 2.83 | none of its own |
| Bias after its filter (vbpf) | 2.33 | 1.37 | 3.33 | 0.5 |
| Ring devices | 1.87 | 1.77 | 1.88 | 2.0 |

## Cause

The slice's reference is the pump's diode, whose 25 µA comes from five 1-fin sinks on vbn, and vbn is not filtered (design review, finding 32). With vbn held quiet the same branch gives 0.71 to 0.81 ps, so about nine tenths of its variance comes through vbn. The bias part is v(vbpf) behind the 500 kΩ, 500 fF filter, 50 to 52 nV/√Hz at 1 MHz, falling as one over frequency above the pole (design review, finding 31). Both are multiplied by a ring that moves 2,300 to 3,700 parts per million of its frequency per µA of supply current, and d ln f / d vbpf reaches −7.5 per volt at ff. The sources' and DAC's own noise has no line in the plan. At tt and ff about 0.85 of its rms is the DAC's, most of it below the 10 MHz pole of the DAC's reference mirror.

## Fix

The bias cell now filters vbpf with 400 kΩ and 7 pF and gives the pump's sinks a filtered vbn, both precharged during the bias settle (failure note "Bias filter's own resistor and the pump reference's vbn dominating the ring's jitter"). With those cells the model bench reads 3.44, 2.82 and 3.55 ps at tt, ss and ff with wire 1, and 3.45, 2.82 and 3.54 ps with wire 2 (`signoff sim signoff/qclk.toml model --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c --at wire=1,2 -j 3`, a hand run at fda8a2e), which meets the row at every corner. The bias part fell to 0.12 to 0.31 ps and the slice's reference to 0.72 to 0.84 ps, close to its quiet-vbn figure.

## What is open

The ring's current sources and the DAC (2.02 to 2.87 ps) are now the largest part, with no line of their own in the plan's budget, and at ss the estimate of 2.82 ps is over the budget's 2.4 ps in all (`noise-ring-sources` in `signoff/pending`). The slice's reference stays over its 0.5 ps line (`pump-reference-noise`). A larger overdrive or a longer channel in the fixed slice and the DAC's reference mirror lowers their gm for the same current, and the power row has wide margin (1.0 mW against 20 mW at tt). The ring's own part can fall with more ring current, since the ring draws only 0.12 to 0.14 mW and its part lies 0.4 to 1.0 ps above the thermal limit at that power.
