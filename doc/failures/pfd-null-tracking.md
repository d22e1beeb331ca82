# Standing PFD error over corners

## What failed

The loop's settling run read a standing PFD error (mean UP width less DN width over its last 32 cycles) of −31.8 ps at tt, −36.3 ps at ss and −34.1 ps at ff, and −33.8 and −35.4 ps with doubled wire, against a budget of 5 ps. With the replica clocked by `refs` through a ring-level stage, the null deck held the error within 5 ps at tt and ss but not at ff, where it read +5.0 ps with `vring` at 0.43 V and more with a lower `vring`. The replica's capacitor moved the error at every corner, at different rates, and no value centred all three.

| Replica capacitor | tt | ss | ff, vring 0.43 V | ff, vring 0.40 V |
|---|---|---|---|---|
| 2.4 fF | −6.8 ps | −15.9 ps | | |
| 1.55 fF | +6.2 ps | +1.1 ps | +7.7 ps | +14.2 ps |
| 1.8 fF | +2.5 ps | −4.0 ps | +5.0 ps | not run |

## Cause

The divider's restore inverter ran from vdd and tripped well above half the ring swing, so its delay from the ring's 0° crossing followed the ring's edge rate and `vring`. In the null deck at tt it read 69.4 ps with the ring-like drive at 31 mV/ps and 81.4 ps at 23 mV/ps, and at ff it read 70.0 ps with `vring` at 0.43 V and 90.2 ps at 0.40 V. The replica's ring-level edge came from a PMOS on `vring` into a fixed capacitor, whose slope follows the process corner, whereas the ring's slope at 3.2 GHz is set by the frequency.

## Fix

The divider now restores each clock with a small differential stage on ph0 and ph180: a PMOS pair (2 fins a side) on a 4-fin tail whose gate is tied to vss, an NMOS mirror load, and a 1-fin inverter ahead of the clock driver. A PMOS pair suits the ring's crossing level of about 0.2 V. The stage switches at the crossing of the two phases. With a symmetric ring-like input at tt its delay to `clk0` was 25.6 ps at `vring` 0.43 and 0.40 V alike, and rose by 1.3 ps when the input slope fell by a third. A mirrored copy, with a 2-fin inverter, makes `clk180`. Each ring node now carries 0.27 fF of input load in place of 0.18 fF (charge drawn over one edge at tt, 3.2 GHz).

The replica drives an exact copy of both stages from a ring-level pair made from `refs`: `rl` from an inverter on `vring` gated by `refs`, and `rlb` from a second one gated through a 5-fin inverter. That pair cannot cross less than a few picoseconds after `refs`, while the sampler decides 2 to 3 ps after it, so the replica would come late by the pair's delay. Two changes take that back. The pair's inverters are strong (10 fins up, 3 down), and the replica's clock driver carries two dummy flops in place of the divider's five.

The stage's delay does depend on the crossing level, by about 4 ps per 100 mV near 0.25 V, because its tail is not a true current source. The ring crosses at 0.197 V at tt (preset ring run at code 479, 21.3 mV/ps), so the null deck and the divider fit now drive the divider from ring stages (failure note "Null deck drive unlike the ring").

## Results

`benches/blocks/pfd_null.sp`, wire 1, with the decision instant from a copy of the sampler deck driven by the same ring stages (3.15 ps at tt, 2.93 ps at ss, 2.26 ps at ff). The figure is the error with the ring's crossing moved onto that instant (`pfd_error_at_decision_ps`). The runs with `vring` low keep the nominal decision instant, and their ring stages run on the lower `vring` too, so their edges are also 20 to 32% slower. The extra 4 fF slowed the edges by 18 to 22%, short of 30%. A later change to the inverter after the mirrored restore (1 to 2 fins, failure note "Window delay over its budget") does not touch the clock path of either null and was not run here. Wire 2 was not run.

| Corner | Case | Ring slope, crossing level | Divider delay | Replica delay | PFD error | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | vring 0.429 V | 21.7 mV/ps, 0.214 V | 44.6 ps | 47.1 ps | +1.1 ps | 533 s |
| ss_0p665v_125c | vring 0.425 V | 15.1 mV/ps, 0.216 V | 60.0 ps | 61.4 ps | +2.4 ps | 462 s |
| ff_0p735v_m40c | vring 0.40 V | 22.8 mV/ps, 0.193 V | 35.1 ps | 38.3 ps | −1.2 ps | 491 s |
| tt_0p70v_25c | vring 30 mV low | 16.6 mV/ps, 0.200 V | 45.3 ps | 47.8 ps | +1.1 ps | 437 s |
| ss_0p665v_125c | vring 30 mV low | 12.1 mV/ps, 0.206 V | 60.7 ps | 61.9 ps | +2.6 ps | 530 s |
| ff_0p735v_m40c | vring 30 mV low | 15.4 mV/ps, 0.176 V | 35.3 ps | 39.2 ps | −2.0 ps | 476 s |
| tt_0p70v_25c | 4 fF more on ph0 and ph180 | 17.3 mV/ps, 0.206 V | 45.2 ps | 47.1 ps | +1.8 ps | 477 s |
| ss_0p665v_125c | 4 fF more on ph0 and ph180 | 12.3 mV/ps, 0.210 V | 60.8 ps | 61.4 ps | +3.4 ps | 516 s |
| ff_0p735v_m40c | 4 fF more on ph0 and ph180 | 17.8 mV/ps, 0.183 V | 35.4 ps | 38.3 ps | −0.8 ps | 519 s |

The loop bench at tt with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`) gave these figures, first with the replica before centring and then with the kept cells:

| Run | `pfd_error_ps` | Settling run, last errors | Transistor run errors | CPU |
|---|---|---|---|---|
| replica before centring, first divider fit | −9.17 ps | 0.2, 2.2, 2.9, 2.7, 1.8 ps | +32.1 to −118.9 ps | 33.4 min |
| kept cells and fit | −8.80 ps | 2.0, 2.6, 2.5, 1.8, 0.6 ps | +32.1 to −123.0 ps | 28.1 min |

The settling run locks in both. In the transistor run the divider's output followed the ring's 0° crossing by 44.1 to 44.3 ps in every cycle, while the ring moved by 155 ps against `refs`, and the null deck reads 44.6 ps for the same stage. The ring's drift is therefore not the PFD's null. Over the ten cycles the DAC's gate line `vgon` rose 11.5 mV above its operating point and `vp` fell 9.6 mV, which slows the ring while the pump pulls the other way. The settling run's figure is still off because of its own deck (failure note "Null deck drive unlike the ring").

## Tried and dropped

- Ring-level inverters on `vring` ahead of the differential stage, so that the divider would carry the same kind of delay as the replica's pair: the inverters, driven at ring level, took 35 ps at tt and 10 ps more with `vring` 30 mV low.
- Weaker pair inverters with a capacitor, to give the replica's copy the ring's slope: the pair then crossed 12 to 18 ps after `refs`, which no copy of the stage can take back.
- A lighter clock load alone, or a stronger pair alone: each moved the error by 1 to 3 ps, and the lighter load moves ss twice as far as ff.

## Runs

Cut-down decks of the stage and the replica's pair at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c with `vring` 0.43 and 0.40 V (a few CPU-seconds each), `benches/blocks/pfd_null.sp` at the three corners, and the loop bench at tt_0p70v_25c with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`).
