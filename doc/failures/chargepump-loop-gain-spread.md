# Loop gain below its budget at ss

## What failed

The model bench measures the proportional path's gain per reference cycle, g, from the pump's own deck and a ring run of its own. With the first proportional path it read 0.1426 at ss_0p665v_125c and 0.1344 with doubled wire, against the plan's 0.19 to 0.33, and the bandwidth row read 10.67 and 10.10 MHz there. At tt it read 0.2462 and 0.2561 and at ff 0.3231 and 0.3035, so g spread 2.4:1 over corners where the window is 1.74:1 wide. A change of the pump's current, mirror ratio or R alone scales every corner alike and cannot close such a spread.

## Cause

g = I_cp · R_eff · |d ln f / d vp|, and d ln f / d vp = gm_slice · α · F / I_ring, where gm_slice is the proportional slice's gm at its gate, α = d ln f / d ln I of the ring, and F is the share of a change of slice current that reaches the ring rather than the output conductance of the current sources. With the slice at its gate ratio n to the pump's reference diode, R_eff · gm_slice = n · s · (1 + gm_ref · R), where s is the slice's gm against n gm_ref.

The first path had three faults in that product.

- The slice and the reference diode ran at 5 µA a fin, where the diode's Vsg is about 0.41 V. With only 0.205 V across it at ss the slice sat near triode, and s was 0.65 at ss against 0.86 at tt and 0.93 at ff.
- R was 1.7 kΩ beside 2.4 kΩ of 1/gm_ref at tt. The 1/gm_ref part cancels against the slice's gm, but gm_ref · R does not, and it read 0.59 at ss, 0.70 at tt and 0.79 at ff, which favours ff.
- The slice was split 5:3:5 over its coarse groups against the fixed slice's 8:4:8, so at coarse 2, where ss runs, it was 0.94 of the fixed slice's ratio.

The ring and the fixed slice add a spread of their own. The fixed slice runs at the bias unit's 5 µA a fin and is also near triode at ss, with 253 µS of output conductance against 71 µS at tt and 40 µS at ff, and the ring's α reads 0.58 to 0.61 at ss, 0.64 to 0.65 at tt and 0.71 at ff.

Other coarse settings at ss did not help the first path: coarse 1, band 2 read g 0.1471 and coarse 3, band 14 read 0.1233 (hand runs of the model bench at ss, wire 1).

## Fix

- The reference is 25 µA from five 1-fin sinks on vbn into four 6-fin PMOS diodes (l = 40 nm), about 1 µA a fin. vref rises from 0.29 to 0.40 V at tt, from 0.26 to 0.40 V at ss and from 0.33 to 0.42 V at ff.
- The slice is built from the same 6-fin unit at the same density, four units always on, two on coarse0 and four on coarse1, which is the fixed slice's 2:1:2 split. At coarse 1 it is 36 fins and 37.5 µA (40 µA before), so n is 1.5, and 2 at coarse 2. It now stays saturated at ss, with s 0.91 at ss, 0.98 at tt and 1.00 at ff.
- R is 180 Ω, so gm_ref · R is 0.07 to 0.10 and 1/gm_ref carries R_eff (2.26, 3.20 and 1.65 kΩ at tt, ss and ff). The shunt capacitor stays at 150 fF, and the pole of vp moves to 461, 296 and 696 MHz.
- The higher vref takes headroom from the pump's source half. Its steering switches are 16 fins (8 before), and the sink mirror's diode has 13 fins, so the sinks carry 12/13 of the unit current. UP against DN then reads −5.2 to −1.3% (tt), −3.5 to +3.5% (ss) and −4.9 to −1.6% (ff) within vref ± 50 mV. Without the trim the sinks ran 4 to 7% above the sources at vref and 11% within ±50 mV at ss.
- The tuning decks hold vp with a copy of the new reference (`benches/tuning.py`). With it, the tuning sweep's operating point at ff_0p735v_m40c failed every gmin and source stepping, where the old copy converged by dynamic gmin stepping. A nodeset of vp at 0.58 vdd, near the reference's level, lets it converge, and it left the tuning figures at tt and ss unchanged to the printed digit.

## Loop gain before and after

Model bench, `signoff sim signoff/qclk.toml model --corner C --at wire=W` (0.33 to 0.55 CPU-minutes a run):

| Corner | Wire | g before | g after | Bandwidth before | Bandwidth after | d ln f / d vp after |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 0.2462 | 0.2678 | 18.53 MHz | 20.35 MHz | 2.464 /V |
| tt_0p70v_25c | 2 | 0.2561 | 0.2681 | 19.36 MHz | 20.38 MHz | 2.467 /V |
| ss_0p665v_125c | 1 | 0.1426 | 0.2018 | 10.67 MHz | 14.91 MHz | 1.413 /V |
| ss_0p665v_125c | 2 | 0.1344 | 0.2030 | 10.10 MHz | 14.99 MHz | 1.422 /V |
| ff_0p735v_m40c | 1 | 0.3231 | 0.3098 | 25.36 MHz | 24.11 MHz | 3.628 /V |
| ff_0p735v_m40c | 2 | 0.3035 | 0.3037 | 23.51 MHz | 23.56 MHz | 3.557 /V |

g now spreads 1.54:1, inside 0.19 to 0.33 with about 6% to spare at each end. The plan's aim of 0.21 to 0.31 (1.48:1) is not reached.

Tuning bench at wire 1, `signoff sim signoff/qclk.toml tuning --corner C --at wire=1` (6.3 to 6.9 CPU-minutes a run), against the clean-clone CI run in the README:

| Corner | Range low | Range high | Band overlap |
|---|---|---|---|
| tt_0p70v_25c | 1.624 GHz (1.604) | 5.589 GHz (5.538) | 74.8% (78.5) |
| ss_0p665v_125c | 1.420 GHz (1.392) | 4.404 GHz (4.347) | 71.2% (68.8) |
| ff_0p735v_m40c | 1.825 GHz (1.809) | 6.602 GHz (6.559) | 79.4% (81.8) |

## Other benches after the change

The tuning decks, the wander bench and the loop bench's preset decks hold vp with the copy of the reference in `benches/tuning.py`, and the loop bench's runs carry the pump itself, so each was run once after the change.

- The wander bench (`signoff sim signoff/qclk.toml wander --corner C --at wire=W`, 1.2 to 2.8 CPU-minutes a run) failed at ss at first, because the ring now sits at 0.4322 V there at the bench's fixed code and the bench voids a run that starts more than 1 mV off its level. Its starting level at ss is now 0.432 V. It then reads 0.734 ps at tt, 0.930 ps at ss and 0.962 ps at ff with wire 1, and 0.897 ps at ss and 0.694 ps at ff with doubled wire, against 1 ps. The base version read 0.613 ps at ss and 0.646 ps at ff with wire 1 in hand runs. In both the worst point is the first crossing after the samplers' clock falls in the second cycle: at ss the base version lags −0.39 and −0.30 ps at the first two crossings there and the new one −0.74 and −0.02 ps, and at ff −0.47 and −0.14 ps against −0.76 and −0.09 ps. The kick is about as large, but it now falls on one crossing. At the bench's fixed code the ring runs 1.2% faster at ss and 0.22% slower at ff than before, so its crossings land elsewhere against the clock's edge. That is the likely cause, but it is not isolated.
- The loop bench at tt with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`, 15.9 CPU-minutes) still locks in its settling run, and its transistor run counts 8 in every cycle with the error going from +30.1 to −3.8 ps over six cycles (+30.3 to −4.8 ps before). Its start reads 0.0841% off the gate run's period against 0.05% (0.063% before), so it still prints `locked = 0`, as `signoff/pending` has it. The spur reads −45.1 dBc (−49.7 dBc before) and the standing PFD error −5.81 ps.
- The dac bench at ff and ss with wire 1 reads a DNL of 0.627 and 0.170 LSB and a one-LSB settling of 0.111 and 0.124 ns (0.95 and 0.81 CPU-minutes).

## What is left

After the fix, α · F reads 0.622 at tt, 0.485 at ss and 0.698 at ff (F 0.955, 0.839 and 0.980), which is 1.44:1 of the 1.54:1 that g spreads. Nothing in the pump or the slice can take that out. A still lower density would raise s at ss from 0.91 to about 0.95 at 0.6 µA a fin (hand DC run of the device pair), but lifts vref by another 30 mV into the source half's headroom. F at ss is set by the fixed slice's output conductance (253 of the 288 µS there), which would fall with the bias unit behind vbpf at about 1 µA a fin rather than 5. α is the ring's own.

The pump's source half is short of headroom at ss above vref + 50 mV, and UP against DN reaches 11.0% at vref + 100 mV there (−7.3 to +1.5% at tt and −6.9 to +0.2% at ff over vref ± 100 mV).

## Runs

- `benches/blocks/chargepump.sp` at tt, ss and ff by hand (build/dev), for the reference, R_eff, the mismatch and the pole, with each step of the fix.
- `benches/blocks/ring_source.sp` at tt, ss and ff by hand, on the cells as changed and on the first pump and sources. It holds vring at the model bench's level (0.4204, 0.4606 and 0.4089 V) and reads the current into the ring, the slice's gm and the sources' output conductance with and without the slice. Before the change it read 354, 234 and 542 µS of slice gm and 95, 320 and 55 µS of output conductance at tt, ss and ff.
- Hand DC runs of one 8-fin PMOS pair (a diode fed by an ideal current and a copy with its drain at vdd − 0.209, 0.28 and 0.326 V) at 5 to 0.5 µA a fin and l = 40 to 80 nm, which chose the density. At ss the copy's gm against the diode's was 0.68 at 5 µA a fin, 0.81 at 2.5, 0.90 at 1.25 and 0.91 at 1.04, and a longer channel at the same density made it worse.
- The model bench at every corner and wire load before and after (table above), and the tuning bench at wire 1 after (table above).
- The tuning sweep's deck at ff_0p735v_m40c cut to 30 ps, with the first and the new reference copy, and with the new copy and a nodeset or an initial condition of vp (about 3 CPU-minutes each).
