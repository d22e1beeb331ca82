# jessamine-qclk datasheet

jessamine-qclk delivers four phases of 2.4 to 3.6 GHz from a 400 MHz reference on ASAP7 low-threshold FinFETs, at 0.7 V ±5% and −40 to 125 °C. Every figure below names the run that made it and says whether it comes from transistors (schematic), from the behavioural stand-ins or from hand runs during design. Nothing here is extracted from a layout, since no analog block is drawn.

The sign-off figures of a CI run are in `build/signoff/qclk/` (`spec/table.md` and `report.json`) after `signoff run signoff/qclk.toml`. The rows not met yet are listed, with their reasons, in `signoff/pending`.

## Rows of the specification

The rows of the tuning, dac and model benches come from hand runs of this version at 96518ed (`signoff sim signoff/qclk.toml BENCH --corner CORNER --at wire=W -j 1`, wire 1 and wire 2, and the crossings named), because its coarse steps moved their operating points. The other rows come from the clean-clone CI run at 3298fa0 or the hand runs named, whose benches run at the same currents today (transistors, schematic view).

| Row | Limit | Source | Status |
|---|---|---|---|
| Range low, high | ≤ 2.4 GHz, ≥ 3.6 GHz | tuning bench | met at tt, ss and ff with both wire loads and at the crossings: worst 2.180 GHz (ff models, 125 °C, 0.735 V) and 3.978 GHz (ss models, −40 °C), and 1.458 and 4.063 GHz at the three corners (section "Tuning", "Coarse steps and crossings") |
| Band overlap | ≥ 10% | tuning bench | met, least 66.0% at ss with doubled wire, 76.7% at the crossings |
| Search landing (project rows) | ≥ 0% inside the DAC range | tuning bench | met, least 5.54% at ss with doubled wire, 7.15% at the crossings |
| Band bank steps (project row) | largest step within 3 mean steps of the mean | band bank bench | met, 1.30 to 1.52 |
| Integral DAC DNL (project row) | ≤ 2 LSB at 3 sigma | dac bench | met, 0.193 to 0.661 LSB |
| Integral DAC one-LSB settling (project row) | ≤ 2.5 ns into 0.1 LSB | dac bench | met, 0.109 to 0.128 ns |
| Ring phase wander (project row) | ≤ 1 ps peak to peak over a reference cycle | wander bench | met, 0.462 to 0.750 ps (hand runs of this version's wander deck, failure note "Tuning bench at the crossings") |
| Quadrature, duty cycle | ≤ 5°, 50 ±2% | phases bench, 30 mismatch seeds | missed at every corner and wire load: 6.36 to 12.85° and 2.71 to 5.91% (hand runs at fe4bec2, section "Phases") |
| Lock on transistors | locks and holds | loop bench, two-run substitute | met at every corner with both wire loads (section "Closed loop") |
| Static phase error | ≤ 6 ps | loop bench, in-phase sampler's decision instant, offset and loop model | met: 3.66 to 4.97 ps at every corner and wire load (sections "Static phase error and the PFD null" and "Closed loop") |
| Power at tt | ≤ 20 mW | loop bench transistor run | 0.999 mW, 1.013 mW with doubled wire |
| Bandwidth, peaking | 12 to 30 MHz, ≤ 2 dB | model bench | met: 13.9 to 24.3 MHz, 0.23 to 0.41 dB |
| Model agreement | ≤ 20% | loop bench, model against the ten-cycle run | met: 3.6 to 9.4% (section "Closed loop") |
| Lock time, aligned edge | see the specification | real-number SV model | not built yet |
| Random jitter | ≤ 5 ps rms, 1 to 200 MHz | model bench, noise budget (an estimate) | met: 3.69 / 2.41 / 3.82 ps at tt / ss / ff, wire 1, and 3.69 / 2.39 / 3.80 ps, wire 2 (section "Random jitter") |
| Reference spur (stretch) | ≤ −35 dBc | loop bench transistor run | met: −47.53 dBc at tt, −48.48 dBc at ss, −47.73 dBc at ff; −47.57, −49.84 and −47.65 dBc with doubled wire (eleven reference cycles, Hann window, section "Closed loop") |

## Static phase error and the PFD null

The static phase error is taken from the rising zero crossing of ph0 − ph180 to the falling 50% crossing of `refs`, the samplers' clock node, and is positive when the ring's edge comes first. The samplers evaluate while `refs` is low, so its falling edge follows the rising edge of the reference. The loop bench reads the error between the same two nodes (`trajectory` in `benches/loop.py`).

In lock the integral path holds the ring's 0° crossing on the in-phase sampler's decision instant. The mean error is therefore that sampler's decision delay, taken negative, plus the loop's own mean error about the decision instant, and the sampler's offset moves the decision instant from part to part. The row bounds the magnitude of the mean error: the decision delay and the loop's mean are added with their signs, and three sigma of the offset, turned into time by the ring's slope at the crossing, is added in the direction that makes the magnitude larger. The budgets are 2 ps for the decision delay and 1.5 ps for three sigma of the offset, against the 6 ps limit.

### Measurement in the loop bench

After its ten-cycle transistor run the loop bench measures the three parts at its own corner and wire load on transistors (`benches/sampler_phase.py`, called from `main()` in `benches/loop.py`), and prints them as figures:

| Figure | Content |
|---|---|
| `sampler_decision_delay_ps` | lag of the ring's 0° crossing after the clock pin at which the sampler decides half one way and half the other |
| `sampler_slope_mv_per_ps`, `sampler_crossing_level_v` | slope of ph0 − ph180 and level of the pair at that crossing |
| `sampler_offset_rms_mv` | RMS of 30 seeded samplers' input offsets about the nominal sampler's |
| `sampler_offset_3sigma_ps` | three times that RMS over the slope |
| `model_lock_mean_ps` | the loop model's mean error in lock, against the decision instant |
| `static_phase_mean_ps` | `model_lock_mean_ps` less the decision delay |
| `static_phase_error_ps` | the magnitude of `static_phase_mean_ps` plus `sampler_offset_3sigma_ps` (the row) |
| `sampler_phase_cpu_min` | CPU of the decision and offset runs |

In the decision run three ring stages at the preset search's band and ring supply, driven at 3.2 GHz by kit inverters on `vring`, drive ph0 and ph180 as the ring does. A fourth stage, the two output buffers into 20 fF and the divider's input capacitance load them. The in-phase sampler and its antiphase partner sit on those nodes, and the reference reaches them through the analog top's kit inverters, with the other clock pins on `refs` and `refsb` as capacitors. The sampler evaluates, resets while its partner evaluates the running ring, and evaluates again half a reference period later, so that its tail and its partner start from the states they have in the loop. Each run places the crossing at one lag after the clock pin. A search brackets the lag at which the decision flips within 0.25 ps and interpolates the latch's difference after the clock edge between the two bracketing runs. The step is 0.5 ps around the decision.

The offset run carries the nominal sampler and 30 copies in which every device, the output gates' included, carries a threshold offset drawn with sigma `vt_sigma` from a fixed seed (seeds 1 to 30, 46 devices a sampler, none merged). Each copy sits on static inputs at the crossing level behind the ring stage's fitted source resistance and node capacitance, and five share a clock chain of the analog top's kit inverters, loaded as `refs` is. All of them evaluate, reset and evaluate again half a reference period later, and a search brackets each offset within 3 mV and interpolates inside the bracket. A least-squares fit of the bracketed offsets, linear in the offsets drawn, steers the search, while every offset is still bracketed by decisions.

The loop model then runs 4096 cycles in lock at the tracking gear from the on-frequency code, with 2 ps rms of noise on every sampler (seed 5) and the PFD's null at the transistor run's `pfd_null_ps` plus the decision delay, since `pfd_null_ps` is read against the clock pin. `model_lock_mean_ps` is the mean of the last 3584 cycles. Where the transistor run gives no `pfd_null_ps`, the bench prints no static phase error, and the row fails.

The settling run's tail mean (`settle_tail_ps`) is printed beside the row where the model shows that tail settled within 0.3 ps. The ten-cycle transistor run's settled value is printed as `proportional_null_ps`, because over ten cycles only the proportional path acts (section "Closed loop").

Hand runs of this part alone (`python3 benches/sampler_phase.py`) at each corner and wire load, with the sampler of this version, the preset search's figures of that corner and the CI run's `pfd_null_ps`, g and k (section "Closed loop"):

| Run | Band, vring | Decision delay | Slope, crossing level | Offset rms | 3σ of the offset | Model's mean | Mean offset | Static phase error | Runs, decision and offset | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, wire 1 | 11, 0.4256 V | 2.23 ps | 21.3 mV/ps, 0.218 V | 14.0 mV | 1.97 ps | −0.06 ps | −2.29 ps | 4.25 ps | 5, 5 | 1.14 min |
| ss_0p665v_125c, wire 1 | 1, 0.4275 V | 1.45 ps | 19.1 mV/ps, 0.226 V | 14.9 mV | 2.34 ps | −0.05 ps | −1.50 ps | 3.84 ps | 5, 5 | 1.18 min |
| ff_0p735v_m40c, wire 1 | 22, 0.4163 V | 1.73 ps | 22.9 mV/ps, 0.207 V | 14.3 mV | 1.87 ps | −0.06 ps | −1.79 ps | 3.66 ps | 5, 5 | 1.30 min |
| tt_0p70v_25c, wire 2 | 8, 0.4251 V | 3.07 ps | 21.4 mV/ps, 0.218 V | 13.1 mV | 1.83 ps | −0.05 ps | −3.12 ps | 4.95 ps | 5, 4 | 1.20 min |
| ss_0p665v_125c, wire 2 | 7, 0.4577 V | 2.97 ps | 20.0 mV/ps, 0.236 V | 13.6 mV | 2.04 ps | −0.06 ps | −3.03 ps | 5.07 ps | 4, 4 | 0.75 min |
| ff_0p735v_m40c, wire 2 | 20, 0.4163 V | 2.26 ps | 22.8 mV/ps, 0.208 V | 13.3 mV | 1.74 ps | −0.03 ps | −2.29 ps | 4.04 ps | 5, 4 | 1.33 min |

The runs at tt and ss with doubled wire took their preset figures from a preset search with this version's sampler, and the other four from one with the sampler before its tail follower, whose ring ran up to 0.6% faster (section "Ring wander"). The row is met at every corner and wire load, with 0.93 ps of margin at the least (ss with doubled wire). The 30 seeds give 13.1 to 14.9 mV rms. A fit of the offsets at tt, linear in the offsets drawn (0.6 mV rms residual, sampler before the follower), gives 9.6 mV rms over 3000 seeds, so these 30 lie at the high end of that spread. With the sampler before the follower the same part read 5.01, 5.13 and 4.14 ps at tt, ss and ff with wire 1 and 5.86 and 6.50 ps at tt and ss with doubled wire (failure note "Sampler decision late on its clock pin").

In the clean-clone CI run at 3298fa0 the part read, at tt, ss and ff with wire 1 and then with doubled wire: decision delays of 2.22, 1.47 and 1.74 ps and 3.11, 2.80 and 2.27 ps; offset rms over the 30 seeds of 13.96, 14.92 and 14.26 mV and 12.99, 13.82 and 13.22 mV (1.95, 2.32 and 1.86 ps and 1.81, 2.12 and 1.73 ps at three sigma); the model's mean in lock −0.05 to −0.07 ps; and static phase errors of 4.23, 3.85 and 3.66 ps and 4.97, 4.97 and 4.07 ps. The settling run's tail mean was printed at tt and ff with wire 1 and at ff with doubled wire (1.87, 0.62 and 1.16 ps in magnitude), and at the other three the model's tail did not settle within 0.3 ps. The clean-clone run at 472465b printed the same figures.

The whole loop bench at tt with wire 1 (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`, hand run, 14.2 CPU-minutes) printed the part in place, after its own preset search at band 10 and the transistor run's `pfd_null_ps` of −4.63 ps: a decision delay of 2.22 ps at 21.4 mV/ps, 14.0 mV rms of offset (1.96 ps), a model mean of −0.05 ps and a static phase error of 4.24 ps, in 0.87 CPU-minutes. Its settling run ended at −2.4 to −3.1 ps over its last five cycles, beside a mean offset of −2.28 ps; its tail mean was not printed, because the model's tail did not settle within 0.3 ps. The same run printed `proportional_null_ps` = −11.38 ps and a power of 1.000 mW, against 0.950 mW in the CI run before the follower.

The part took 0.75 to 1.33 CPU-minutes a corner, with other runs beside it on this machine. It was checked once against the block deck (`benches/blocks/sampler.sp`, hand runs at tt with wire 1), with the deck's band 15 and 0.429 V ring supply, and with the offsets of the deck's 37 devices drawn by ngspice's own generator on its seeds in place of the part's draws:

| Figure | Block deck, sampler before the follower | This part | Block deck, with the follower | This part |
|---|---|---|---|---|
| Decision delay | 3.09 ps | 2.98 ps | 2.23 ps | 2.20 ps |
| Input slope | 20.6 mV/ps | 20.5 mV/ps | 20.5 mV/ps | 20.6 mV/ps |
| Offset rms over the deck's 37 offsets from ngspice's seeds 1 to 30 | 8.93 mV | 8.84 mV | 8.86 mV | 8.80 mV |
| Difference of a seed's offset, rms and largest | | 0.68 and 1.7 mV | | 0.71 and 1.6 mV |
| CPU | 27.8 min | 0.90 min | 33.3 min | 0.85 min |

The decision run gives the sampler a whole reset phase after an evaluation, where the block deck starts it in reset from its operating point 0.5 ns before the edge. Before the follower the tail's level at the edge followed that history (0.215 V after the deck's start against 0.244 V after a whole reset, tt, band 13), and the two read 0.11 ps apart. With the follower the tail is held, and they agree within 0.03 ps. The part steps 0.5 ps around the decision and the deck 1 ps. With the sampler before the follower, at tt, the decision moved 0.03 ps between 0.5 and 1 ps steps, and the divider's cell in place of its input capacitance moved it 0.01 ps for twice the CPU, so the part carries the capacitance.

The PFD must null at the same instant, or the pump fires a pulse in every locked cycle. The replica is therefore clocked by `refs` and drives a copy of the divider's input stage from a ring-level edge, so that `ref_d` rises one divider delay after the decision instant. The loop bench prints the standing PFD error, the mean UP width less the DN width over the settling run's last 32 cycles, as `pfd_error_ps`. Its budget is 5 ps in magnitude. No row of the specification reads it.

The sampler's decision delay and offset, and what they add to this error, are in the section "Samplers".

PFD null from `benches/blocks/pfd_null.sp`, with the divider, in-phase sampler, replica, PFD and pump at 3.2 GHz (N = 8). Three ring stages at the preset band drive ph0 and ph180, with a fourth as their load, so that the pair crosses at the ring's level and slope (21.7 mV/ps at 0.214 V at tt, against 21.3 mV/ps at 0.197 V in the ring). The ring's 0° crossing is placed at the in-phase sampler's decision instant, which the sampler deck with the same ring-stage drive read 3.15, 2.93 and 2.26 ps after `refs` at tt, ss and ff before the antiphase samplers were added. The table gives the standing error, UP width less DN width, at wire 1:

| Case | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| vring of the preset search | +1.1 ps (533 s) | +2.4 ps (462 s) | −1.2 ps (491 s) |
| vring 30 mV low (edges 20 to 32% slower) | +1.1 ps (437 s) | +2.6 ps (530 s) | −2.0 ps (476 s) |
| 4 fF more on ph0 and ph180 (edges 18 to 22% slower) | +1.8 ps (477 s) | +3.4 ps (516 s) | −0.8 ps (519 s) |

The divider switches where ph0 and ph180 cross, in a small differential stage on each clock (a PMOS pair of 2 fins a side with an NMOS mirror, followed by an inverter), so its delay no longer follows the ring's edge rate. The replica drives an exact copy of both stages from a ring-level pair made from `refs`, and two dummy clock flops set its centring. The stage's delay moves by about 4 ps per 100 mV of the pair's crossing level. The runs with doubled wire, the band extremes and the ends of the frequency range were not run. The 2-fin inverter on the divider's 180° clock came after these runs, and does not touch the 0° path of either null.

In the loop the settling runs read a standing PFD error (`settle_pfd_error_ps`) of −3.3 to −6.0 ps over their last 32 cycles at the tracking gear, against −6.0 to −18.2 ps in the versions that ended in the acquisition gear. The ten-cycle transistor runs fit the PFD's balance against the sampler cycle by cycle (`pfd_null_ps`) at −4.6 to −4.8 ps with wire 1 and −5.3 to −6.5 ps with doubled wire, which misses the 5 ps budget with doubled wire at every corner (hand runs of the loop bench, section "Closed loop").

The PFD's reset pulse (56 ps at tt, 78 ps at ss at zero lead) does not set the null, since UP and DN carry it alike, but every locked cycle turns both pump halves on for that long, so the pump's up and down mismatch adds charge that the replica cannot remove.

## Samplers

Five samplers are clocked by `refs`: the in-phase sampler I on ph0 and ph180, the quadrature sampler Q on ph90 and ph270, the window sampler W on `win` and `winb`, and dummies on the two odd pairs. Each is a PMOS-input sense amplifier with an SR output latch (`cells/sampler.sch`). It evaluates while its clock is low and holds its decision through reset. In reset a 2-fin NMOS follower from vdd, gated by the clock, holds the tail near the clock less a threshold, so the input pair conducts as soon as the clock falls (failure note "Sampler decision late on its clock pin", section "Tail held in reset").

A sampler loads its inputs more while it evaluates (0.48 fF against 0.21 fF at tt), so every ring node pair also carries a sampler of the same cell clocked from `refsb`, which an INVx8 makes from `refs`. Its outputs are left open. One sampler of each pair always evaluates, so the ring's load does not follow the reference (failure note "Ring slowed while the samplers evaluate"). W has no partner, because its inputs come from the divider.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| clk | input | evaluates while low, resets while high |
| inp, inn | input | differential input, decides q high when inp is above inn |
| q, qb | output | decision, held until the next evaluation |

### Block deck

`benches/blocks/sampler.sp` drives ph0 and ph180 at 3.2 GHz from three ring stages at band 15, loaded by a fourth stage, two output buffers into 20 fF and the divider's input capacitance, so that they cross at the ring's level and slope. The sampler under test and its antiphase partner sit on those nodes, and `refs` and `refsb` carry the clock pins of the other samplers as capacitors. The deck draws one 15 mV threshold offset per device of the sampler under test over 30 fixed seeds and converts the offset to time with the measured input slope. It counts every transient that stops before its end. The runs below counted none, except one operating point of the offset search at ff (seed 16), which then kept the previous decision. That seed alone, run again, read 13.25 mV against 13.75 mV, which moves the rms by 0.03 mV. `vring` is 0.429 V at tt, 0.425 V at ss and 0.40 V at ff, the ring's supply at 3.2 GHz from the earlier preset searches (an estimate at ff). The loop bench's gate run now reads 0.430 V at tt.

| Run | Decision delay | Input slope | Aperture | Offset rms, 30 seeds | Clock to q at 1 mV, fall / rise | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c, tail follower | 2.23 ps | 20.5 mV/ps | 4.1 ps | 8.9 mV, 0.43 ps | 33 / 55 ps | 33 min |
| tt_0p70v_25c, before the follower | 3.09 ps | 20.6 mV/ps | 3.8 ps | 8.9 mV, 0.43 ps | 34 / 55 ps | 47 min |
| ss_0p665v_125c, before the follower | 2.50 ps | 14.3 mV/ps | 6.4 ps | 10.4 mV, 0.72 ps | 46 / 75 ps | 51 min |
| ff_0p735v_m40c, before the follower | 2.26 ps | 21.5 mV/ps | 2.2 ps | 9.2 mV, 0.43 ps | 25 / 41 ps | 52 min |
| tt_0p70v_25c, wire 2, before the follower | 4.08 ps | 20.2 mV/ps | 4.8 ps | 8.3 mV, 0.41 ps | 39 / 62 ps | 49 min |

The budgets are an aperture of at most 10 ps, an offset of at most 1 ps rms and a decision within 2 ps of the clock pin. Aperture and offset are met. Before the follower the cell missed the decision budget at every corner. With the follower the block deck was run at tt only, and the loop bench's own decision run reads 2.23, 1.45 and 1.73 ps at tt, ss and ff with wire 1 and 3.07, 2.97 and 2.26 ps with doubled wire (section "Static phase error and the PFD null"), so the budget is met at ss and ff with wire 1 and missed elsewhere, and the static phase error carries the excess. The follower moved the step test's median 0.6 ps earlier and put 10% of the sampling weight 0.55 ps before the clock pin, where it lay 0.55 ps after it (failure note "Sampler decision late on its clock pin", section "Tail held in reset"). Before the antiphase partners the same drive read 3.15, 2.93 and 2.26 ps at tt, ss and ff (failure note "Null deck drive unlike the ring"), so the partners did not move it. A device that pulls the tail low in reset, tried for the wander, moved it 0.13 ps later.

Each ring node's load and the charge it receives at the edges of `refs`, from the same runs:

| Run | Input load, evaluating / reset | Pair, I evaluating / I in reset | Charge at evaluation / reset | Pair, at the falling / rising edge of refs |
|---|---|---|---|---|
| tt_0p70v_25c, tail follower | 0.48 / 0.21 fF | 0.69 / 0.69 fF | +0.151 / −0.149 fC | +0.002 / +0.005 fC |
| tt_0p70v_25c, before the follower | 0.48 / 0.14 fF | 0.66 / 0.62 fF | +0.167 / −0.158 fC | +0.009 / +0.016 fC |
| ss_0p665v_125c, before the follower | 0.41 / 0.12 fF | 0.60 / 0.53 fF | +0.146 / −0.146 fC | +0.001 / +0.003 fC |
| ff_0p735v_m40c, before the follower | 0.62 / 0.15 fF | 0.80 / 0.76 fF | +0.216 / −0.193 fC | +0.022 / −0.008 fC |
| tt_0p70v_25c, wire 2, before the follower | 0.48 / 0.14 fF | 0.66 / 0.62 fF | +0.170 / −0.158 fC | +0.012 / +0.010 fC |

The input load is read from the charge on a ramp of one ring swing 60 ps after an edge of `refs`, and the charge over the 150 ps after each edge with the inputs 40 mV apart around mid-swing. A positive charge is pushed into the ring node.

### Ring wander

`benches/wander.py` (signoff bench `wander`, rows `ring_wander` and `ring_wander_wire2`) runs the ring with its bias, ring source, DAC at a held code, the eight output buffers into 20 fF, the samplers with their partners, the divider and the replica as in the analog top, with vp held as the tuning bench holds it. A 400 MHz reference clocks the samplers through the analog top's kit inverters (INVx1, INVx2 and the INVx8 that makes `refs`). The codes are fixed at coarse 2, band 13 and DAC 505, which put the ring at 3.20 GHz at tt. The bench fits one ideal clock, with a fixed offset for each crossing, through all eight crossings of the four phase pairs over two whole reference cycles, and gives the larger peak to peak of their lag over a cycle as `ring_wander_ps`. It also gives the ring's period with the samplers' clock held high before the clocked cycles and held low after them.

| Run | Frequency | Period, clocked | Period, clock held low | Period, clock held high | Wander (limit 1 ps) | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c, wire 1 | 3.0873 GHz | 323.91 ps | 323.83 ps | 323.77 ps | 0.803 ps | 1.56 min |
| tt_0p70v_25c, wire 2 | 3.0204 GHz | 331.08 ps | 330.97 ps | 330.91 ps | 0.827 ps | 1.57 min |
| ss_0p665v_125c, wire 1 | 2.5961 GHz | 385.19 ps | 385.14 ps | 384.94 ps | 0.613 ps | 1.47 min |
| ss_0p665v_125c, wire 2 | 2.5407 GHz | 393.59 ps | 393.51 ps | 393.30 ps | 0.827 ps | 1.57 min |
| ff_0p735v_m40c, wire 1 | 3.5312 GHz | 283.19 ps | 283.14 ps | 283.08 ps | 0.646 ps | 2.49 min |
| ff_0p735v_m40c, wire 2 | 3.4548 GHz | 289.45 ps | 289.38 ps | 289.32 ps | 0.867 ps | 2.87 min |

Figures of the clean-clone CI run of this version, with the replica's supply regulator, the six runs side by side. With the sampler's tail follower, `signoff sim signoff/qclk.toml wander` read 0.730 ps at tt with wire 1 and 0.558 ps at ff with doubled wire, where the ring ran at 3.0855 and 3.4347 GHz (hand runs, 1.2 and 2.0 CPU-minutes); the other four were not run again. The row is met at every corner and wire load, with 0.13 ps of margin at the least (ff with doubled wire). Runs of `signoff sim signoff/qclk.toml wander --corner CORNER` read the same at tt and ff, and 0.629 and 0.806 ps at ss with a starting level of 0.429 V in place of 0.430 V. The held periods agree within 0.06% at every corner and wire load, which shows that the load of the pairs does not depend on the clock's state. That is why the tuning sweep, the loop's preset runs and its gate run hold the samplers' clock high. The clocked ring runs 0.02 to 0.07% slower than the held one, because the period that holds each edge of `refs` is 0.2 to 0.7 ps longer than the rest. The pairs leave that step (failure note "Ring slowed while the samplers evaluate", section "What is left").

The replica's ring-level inverters draw their switching charge from a local supply that an amplifier holds at `vring`'s level from vdd (failure note "Replica draws its switching charge from the ring's supply"). Before that, they drew it from `vring` at each edge of `refs`, and the same bench read 0.70 ps at tt, 1.11 ps at ss and 1.13 ps at ff with wire 1. The bench holds every node of the replica at the replica's own operating point while the deck's operating point is solved, and starts `vring` at the level of each process from these runs (0.425, 0.430 and 0.413 V). It fails if `vring` sits more than 1 mV from that level in the count with the clock held high, or moves more than 1 mV between the two held counts. A start 30 mV off at ff had moved the ring's period by 3% through the run.

The PFD null deck with the regulator (`benches/blocks/pfd_null.sp`, vring of the preset search, the decision delays of the sampler deck above) reads +0.55 ps at tt, +1.33 ps at ss and −1.69 ps at ff (512, 511 and 522 CPU-seconds), where the table of section "Static phase error and the PFD null" gives the earlier replica.

### In the loop

The loop bench's transistor run prints every ring period with the level of `refs` during it. At tt with wire 1 and the replica's regulator (`signoff sim signoff/qclk.toml loop --corner tt_0p70v_25c --at wire=1`, 20.7 CPU-minutes) the mean period reads 313.03 ps while `refs` is high and 313.09 ps while it is low, where the first samplers gave 312.9 ps and 316 to 319.5 ps. The error goes from +30.3 ps through 23.7, 14.7, 7.4, 1.8 and −2.2 to −4.9 ps over the six cycles, with a count of 8 in every cycle, and the reference spur reads −49.8 dBc (−30.1 dBc with the first samplers). The period that holds the falling edge of `refs` is 1.2 to 1.8 ps longer than the periods before it in the first three cycles, 0.9 and 0.5 ps in the next two and within 0.1 ps of them in the last two, so it follows the phase error and not the clock. It is the pump's correction at each reference edge, which decays over the next three periods. The gate run matches the behavioural ring within 0.0082%, but the ring's period before the first reference edge is 0.0664% off the gate run's against a limit of 0.05%, with vring 1.34 mV below the operating point of the current blocks there, so the bench prints `locked = 0`. The settling run of the same bench locked, with errors of −2.1 to 1.1 ps over its last five cycles and a standing PFD error of −7.44 ps. The start offset came from the logic's outputs, which read 0 for their first picoseconds in co-simulation, and the ten-cycle runs of this version start within 0.02% of the gate run (failure note "Transistor run's start offset from the logic lines", section "Closed loop").

The settling run carries the five samplers on `refs` as cells and the INVx8 that makes `refsb`, so `refs` sees its real load there. The antiphase partners load only `refsb` there, as 2.3 fF each (their clock pins), because the stand-in's phases are ideal sources that no sampler load moves. With the partners as cells the settling run at tt took 9.4 CPU-minutes, and with the capacitors 4.2, with the same codes (lock at 454) and a trajectory within 1.3 ps (hand runs of the loop bench at tt with wire 1, the first beside other runs).

### Tuning sweep

The tuning sweep carries the samplers and their partners as cells, with their clock held high, in place of 0.55 fF capacitors. Since this version it takes them without their output latches, which move no ring node while the clock is held, with the latches' input capacitance in their place, and the output buffers as their first stage with the second stage's load (failure note "Tuning bench over its CPU budget", section "Third pass"). The divider's input stages stay capacitors. In the clean-clone CI run at 3298fa0, on the earlier coarse steps, the sweep read fmin 1.604 / 1.392 / 1.809 GHz, fmax 5.538 / 4.347 / 6.559 GHz and a least overlap of 78.5 / 68.8 / 81.8% at tt / ss / ff, and 1.592 / 1.382 / 1.795 GHz, 5.303 / 4.163 / 6.287 GHz and 72.4 / 60.6 / 75.9% with doubled wire, at 6.9 to 7.9 CPU-minutes a run with the other benches side by side, where the previous CI run took 4.1 to 4.5. Hand runs of the tuning bench with wire 1 alone took 4.52 CPU-minutes at tt and 4.33 at ss. This version's hand runs took 2.09 to 2.96 CPU-minutes a run (section "Tuning", "Coarse steps and crossings"). The partners evaluate from the operating point with their latches held (failure note "Operating point at ff with the antiphase samplers").

## Tuning

Runs of the tuning bench through `signoff sim` (one sweep transient and one latched-start run a corner and wire load, 15 ps maximum step, identical parallel devices merged), with the ring nodes loaded by the output buffers, the samplers' and divider's input capacitances and the wire. Each sweep reached its end time. This version's figures are in "Coarse steps and crossings" below. The first table here comes from before the sampler cells (section "Samplers", "Tuning sweep") and the present coarse steps.

The sweep starts from the operating point of the enabled bias and releases the kick at 0.5 ns. A separate 400 ns deck starts the bias from en low with the sweep's loads and the ring held at its level, and the bench fails unless vbn and vbpf are within 1 mV of their final values 120 ns after en and match the sweep's operating point within 1 mV. The deck shunts every node with 100 GOhm in place of the configuration's 1 TOhm, because with en low its operating point at ss and −40 °C, where the devices barely leak, reached NaN with 1 TOhm (failure note "Tuning bench at the crossings"). That time (`bias_start_ns`) reads 54.3 ns at tt, 75.3 ns at ss and 38.2 ns at ff with either wire load, 36.6 and 38.9 ns at fast and hot (0.735 and 0.665 V) and 82.2 ns at slow and cold (hand runs at 96518ed). A single band's reading moves by up to 2% with where the 15 ps time grid falls against the ring's edges, and fmax and the overlap each rest on one or two bands (failure note "Tuning sweep started before the bias core").

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | alpha | DAC span (% of f) | Ring current at 3.2 GHz | CPU |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1.621 | 5.395 | 76.1 | 0.687 | 24.4 | 184 uA | 319 s |
| tt_0p70v_25c, wire 2 | 1.609 | 5.131 | 72.1 | 0.679 | 24.9 | 186 uA | 320 s |
| ss_0p665v_125c | 1.398 | 4.085 | 51.0 | 0.627 | 13.8 | 155 uA | 342 s |
| ss_0p665v_125c, wire 2 | 1.388 | 3.925 | 30.4 | 0.640 | 13.6 | 154 uA | 330 s |
| ff_0p735v_m40c | 1.846 | 6.870 | 83.9 | 0.729 | 41.6 | 226 uA | 395 s |
| ff_0p735v_m40c, wire 2 | 1.831 | 6.653 | 82.2 | 0.719 | 41.7 | 227 uA | 377 s |

The table comes from the version before the divider's differential input stage. With that stage the sweep loads ph0 and ph180 with 0.27 fF in place of 0.18 fF, and a later clean-clone CI run, with the sweep started from the bias's operating point and the kit cells' wiring shorted, read fmin 1.619 / 1.397 / 1.844 GHz, fmax 5.332 / 4.090 / 6.849 GHz and overlap 78.1 / 51.8 / 87.0% at tt / ss / ff, and 1.607 / 1.387 / 1.828 GHz, 5.124 / 3.922 / 6.666 GHz and 62.9 / 32.0 / 79.5% with doubled wire, at 4.1 to 4.5 CPU-minutes a run.

The CPU figures were taken with the two wire loads of a corner run side by side on 8 cores shared with other work, where the previous bench took 651 and 627 CPU-seconds at tt. They are above the budget of 300 CPU-seconds per corner and wire load. Against a 2 ps run, the 15 ps step reads 0.3% low near 1.6 GHz and up to 2.1% low near 4.3 to 5 GHz, so fmax reads about 1.7% low.

The least overlap sits at the step from band 15 to band 16 at every coarse setting. At ss with doubled wire the DAC spans only 13.6% of the frequency there, so 1% of error in one window moves the overlap by about 14 points. The previous bench read 33.2% there against 30.4% now (hand run of it at this corner, 601 CPU-seconds).

In these runs the sampler and divider loads were capacitors, while the loop bench's preset runs carry the cells. At tt the preset deck with the cells read 3.0724 GHz against 3.0030 GHz with the capacitors (coarse 2, band 16, code 464) and 5.6506 against 5.4860 GHz (band 0, code 1023, at the top setting of the earlier steps, 1.67 of the nominal fixed current), at the same ring current. The cells cost 2.3 to 2.8 times the CPU of the capacitors in that deck. The sweep with the sampler cells costs about what it did with capacitors (section "Samplers"), so that cost lies with the divider, whose flops follow the ring, and the divider stays a capacitor in the sweep.

### Band bank

The band bench (`benches/bandbank.py`) places one ring stage at every band code, drives each stage's output with an AC source at half the ring level and reads the bank's capacitance at 3.2 GHz. Its row, `band_dnl`, holds the largest step between adjacent codes within three mean steps of the mean step. Adjacent bands must overlap by a tenth of the DAC's span, which is at least 13.6% of the frequency, while a mean band step moves the ring by about 2.3%, so about five mean steps would close the overlap.

| Corner | Mean step, wire 1 | Largest step off the mean, wire 1 | Mean step, wire 2 | Largest step off the mean, wire 2 |
|---|---|---|---|---|
| tt_0p70v_25c | 0.240 fF | 1.40 | 0.226 fF | 2.44 |
| ss_0p665v_125c | 0.267 fF | 1.30 | 0.252 fF | 2.29 |
| ff_0p735v_m40c | 0.213 fF | 1.52 | 0.199 fF | 2.63 |

These come from `signoff sim signoff/qclk.toml bandbank` at each corner and wire load, about one CPU-second each. The largest step is the middle one, from code 15 to 16. An unused capacitor stays in series with its off switch's junction and the wire on its bottom plate, so each unused bit still adds part of its capacitance, and the 16-unit bit's residue is the largest. The doubled wire adds to that residue. This is also why the least overlap sits at the step from band 15 to band 16.

The planted band-order fault reverses the band bus inside the ring stage. Its band bank reads 30.6 mean steps off at ff_0p735v_m40c (hand run of the fault's patch). When the fault was aimed at `band_overlap`, it read −95.95% at tt_0p70v_25c, −392.54% at ss_0p665v_125c and −4.82% at ff_0p735v_m40c (clean-clone CI run of the previous version, wire 1), at 11.8 CPU-minutes over the three tuning runs. It now reruns the band bench only.

### Coarse steps and crossings

The ring source's fixed slice is mirrored from vbpf by l = 40 nm PMOS and carries x0.5, x0.71, x1.0 and x1.5 of its nominal current over coarse 0 to 3 (12, 17, 24 and 36 fins). It has 12 fins always on, a group of 5 that follows coarse0, a group of 12 that follows coarse1 and a group of 7 that is on at coarse 3 only. The proportional slice follows at 1.5 times these fins (section "Proportional path") and the DAC's reference at 6:9:13:21 (section "Integral DAC"). Each group's gate is passed from vbpf by a 1-fin 20 nm NMOS and parked at vdd by a 1 µm PMOS (for the proportional slice's groups, passed from vp and parked by a 20 nm PMOS). The passes and parks of the coarse 3 groups are driven by a line `c3`, which a transmission gate passes from coarse0 while coarse1 is high and a pull-down holds low otherwise, with an inverter that makes the complement of coarse1 for both. That decode needs the ring source's `vss` pin, so its port list is `vdd vss vring vbpf vp coarse0 coarse1`.

Coarse 2 carries the currents that coarse 1 carried on the earlier steps, so runs made there at coarse 1 are quoted in this datasheet as coarse 2. The logic's register and reset default for the coarse setting is 2. No step is larger than 1.5, because the coarse search keeps the largest setting whose band 16 at DAC mid-scale is slower than the target, so each step must stay within what the upper half of the band bank spans (failure note "Lowest setting too fast with fast devices at 125 °C").

The bench runs the logic's coarse and band searches on the sweep's readings, with DAC mid-scale taken as the mean of the two DAC ends, for 2.4, 2.8, 3.2 and 3.6 GHz. It prints the least distance in percent from the target to either end of the landed band's DAC range as `search_margin_pct`, which the rows `search_lands`, `search_lands_wire2`, `search_lands_fast_hot` and `search_lands_slow_cold` hold at 0 or more. The sweep's counting windows come from tables of band ends by process and temperature in `benches/tuning.py`, scaled by the speed that the latched run measures, and a corner without a table fails. The crossings are rows of their own: `range_low_fast_hot` (fmin at most 2.4 GHz with ff models at 125 °C, at 0.665 and 0.735 V) and `range_high_slow_cold` (fmax at least 3.6 GHz with ss models at −40 °C).

Hand runs of the tuning bench at 96518ed (`signoff sim signoff/qclk.toml tuning --corner CORNER --at wire=W -j 1`, and `--at temp=T --at vdd=V` with wire 1 for the crossings, which keep the corner's passives):

| Run | fmin (GHz) | fmax (GHz) | Least overlap (%) | Search margin (%) | Bias start | CPU |
|---|---|---|---|---|---|---|
| tt_0p70v_25c, wire 1 | 1.318 | 5.305 | 79.2 | 8.65 | 54.3 ns | 2.46 min |
| tt_0p70v_25c, wire 2 | 1.308 | 5.066 | 74.2 | 7.06 | 54.3 ns | 2.43 min |
| ss_0p665v_125c, wire 1 | 1.177 | 4.253 | 73.8 | 6.07 | 75.3 ns | 2.38 min |
| ss_0p665v_125c, wire 2 | 1.169 | 4.063 | 66.0 | 5.54 | 75.3 ns | 2.48 min |
| ff_0p735v_m40c, wire 1 | 1.458 | 6.121 | 82.2 | 9.81 | 38.2 ns | 2.49 min |
| ff_0p735v_m40c, wire 2 | 1.447 | 5.888 | 75.1 | 7.86 | 38.2 ns | 2.52 min |
| fast and hot (ff models, 125 °C, 0.735 V) | 2.180 | 7.002 | 79.6 | 7.15 | 36.6 ns | 2.09 min |
| fast and hot at low supply (ff models, 125 °C, 0.665 V) | 2.000 | 6.374 | 76.7 | 8.31 | 38.9 ns | 2.15 min |
| slow and cold (ss models, −40 °C, 0.665 V) | 0.836 | 3.978 | 80.5 | 9.99 | 82.2 ns | 2.96 min |

The range rows are met with 220 MHz to spare at fast and hot and 378 MHz at slow and cold, and every search lands at least 5.5% inside its DAC range. On the earlier steps (x0.67 to x1.67) the same crossings read fmin 2.6148 GHz at 0.735 V and 2.4003 GHz at 0.665 V, with search margins of −8.57% and −0.01% (hand runs at 041d8bd, wire 1).

Range of each coarse setting with wire 1, from band 31 at DAC zero to band 0 at full scale, from the bench's progress lines in the same runs:

| Run | Coarse 0 | Coarse 1 | Coarse 2 | Coarse 3 | Search for 3.2 GHz lands on |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1.318 to 2.590 GHz | 1.701 to 3.318 GHz | 2.153 to 4.103 GHz | 2.806 to 5.305 GHz | coarse 2, band 9 |
| ss_0p665v_125c | 1.177 to 2.359 GHz | 1.478 to 2.938 GHz | 1.817 to 3.549 GHz | 2.272 to 4.253 GHz | coarse 3, band 12 |
| ff_0p735v_m40c | 1.458 to 2.813 GHz | 1.921 to 3.647 GHz | 2.479 to 4.657 GHz | 3.313 to 6.121 GHz | coarse 1, band 2 |
| fast and hot, 0.735 V | 2.180 to 3.892 GHz | 2.725 to 4.791 GHz | 3.332 to 5.740 GHz | 4.172 to 7.002 GHz | coarse 0, band 7 |
| fast and hot, 0.665 V | 2.000 to 3.602 GHz | 2.498 to 4.434 GHz | 3.056 to 5.297 GHz | 3.802 to 6.374 GHz | coarse 0, band 2 |
| slow and cold | 0.836 to 1.774 GHz | 1.102 to 2.332 GHz | 1.426 to 2.985 GHz | 1.912 to 3.978 GHz | coarse 3, band 6 |

With doubled wire the search for 3.2 GHz lands on the same coarse setting at each corner (bands 7, 11 and 0 at tt, ss and ff). The search for 2.4 GHz lands on coarse 0 at fast and hot (band 30 at 0.735 V and band 23 at 0.665 V), and the search for 3.6 GHz on coarse 3 at slow and cold (band 0).

## Integral DAC

The integral DAC divides one regulated current among 67 resistor cells and steers each cell's share either into vring or into a dump node held at vring's level, so a code change moves no gate of a current source. Every cell is the same subcell (`cells/units/idac_unit.sch`): a resistor from the shared top node and two PMOS switches at its bottom, one to vring and one to the dump, with a minimum inverter for the first. The 63 unit cells of 16 LSB are placed as one instance array (`xunit[1:63]`), and the binary cells of 1, 2, 4 and 8 LSB are the same cell with 1389, 693, 345 and 171 kΩ: 16, 8, 4 and 2 times a unit's 84 kΩ and its switch's 3 kΩ, less their own switch.

A main PMOS source of 512 fins feeds the top node. A replica source of 1/16 of its size feeds four unit cells into a sink of the DAC's own reference current, and a five-transistor amplifier sets the shared gate line so that the replica's bottom sits at vring. The main source then carries 16 times the reference at the replica's drop, whatever headroom is left above vring, and a cell's current follows that reference and the ratio of the resistors, not vdd − vring. The reference is mirrored from vbpf by 1-fin l = 500 nm PMOS units in steps of 6:9:13:21 over the coarse settings, a little steeper than the fixed slice's 12:17:24:36, because the ring gains less from each LSB at ss and coarse 3 (failure note "DAC LSB below its window at ss, coarse 3"). 6 units are always on, 3 follow coarse0 and 7 follow coarse1, and 5 more are switched in at coarse 3 by a PMOS whose gate `c3b` comes from the DAC's own transmission gate, pull-down and inverter, as in the ring source (section "Tuning", "Coarse steps and crossings"). A PMOS follower, biased at about 95 µA and driven by a two-stage amplifier from the difference between dump and vring, holds the dump node, and 10 pF on the dump takes the switching charge of a carry (failure note "DAC carry settling held up by the dump node").

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vring | output | current into the ring's supply |
| vbpf | input | filtered bias of the ring currents |
| coarse0, coarse1 | input | coarse setting, which scales the reference as the fixed slice is scaled |
| t1 to t63 | input | unit cells in thermometer order; a high line steers its cell into vring |
| b0 to b3 | input | binary cells of 1, 2, 4 and 8 LSB |

### The dac bench

You run the bench with `signoff sim signoff/qclk.toml dac --corner CORNER` (`benches/dac.py`, both wire loads unless you add `--at wire=1`). It makes three measurements.

- The LSB as a share of the ring's frequency, ln(f_full / f_zero) / 1023, from one ring run with its loads, the DAC at zero and then at full scale. The run is at a coarse setting and band whose DAC range holds 3.2 GHz at each process (coarse 2 band 12 at tt, coarse 3 band 12 at ss, coarse 1 band 2 at ff), on the coarse setting where the logic's search for 3.2 GHz lands. The bench fails if the ring does not reach 3.2 GHz there. The run steps at 15 ps, which reads the share 2.2% low against a 5 ps run at tt. It shunts every node with 100 GOhm in place of 1 TOhm, because at ff, −40 °C and coarse 1 its transient operating point reached NaN with 1 TOhm.
- Settling of the DAC alone, with vring held at the ring's mean level from the ring run and every code line driven by its own kit inverter: the carry from code 511 to 512 and back, a one-LSB step from 512 to 513 and back, and full scale from 0 to 1023 and back. Each step is timed into 0.1 LSB of the operating point of its new code.
- The DNL of every code step from 30 mismatch runs, in which each of the DAC's 460 devices carries its own offset (`delvtrand`, sigma `vt_sigma`, fixed seeds). With vring held and the dump held by its own loop, each run solves two steering states (the even cells on, then the odd ones), and each cell's conductance on vring and on the dump gives the divider's output at every code. The row takes the worst |mean| + 3 sigma over the 1023 code steps.

Hand runs of the dac bench at 96518ed (`signoff sim signoff/qclk.toml dac --corner CORNER --at wire=W -j 1`), both wire loads, with the ring run carrying the samplers and their partners as cells:

| Corner, wire | Coarse, band | f at DAC zero to full scale | LSB share | Span | Settling: one LSB, carry, full scale | DNL 3σ: worst (code), mid-scale carry | LSB spread (σ) | Gate line | Dump − vring | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 2, 12 | 2.795 to 3.384 GHz | 0.01871% | 21.09% | 0.115, 0.129, 0.160 ns | 0.302 LSB (1007), 0.200 LSB | 12.9% | 0.493 V | 0.087 mV | 0.31 min |
| tt, 2 | 2, 12 | 2.725 to 3.304 GHz | 0.01883% | 21.24% | 0.128, 0.141, 0.182 ns | 0.302 LSB (1007), 0.200 LSB | 12.9% | 0.493 V | 0.082 mV | 0.29 min |
| ss, 1 | 3, 12 | 2.983 to 3.429 GHz | 0.01362% | 14.95% | 0.122, 0.136, 0.158 ns | 0.193 LSB (959), 0.132 LSB | 16.0% | 0.491 V | 0.180 mV | 0.38 min |
| ss, 2 | 3, 12 | 2.912 to 3.349 GHz | 0.01365% | 14.99% | 0.126, 0.152, 0.175 ns | 0.193 LSB (959), 0.132 LSB | 16.0% | 0.491 V | 0.172 mV | 0.35 min |
| ff, 1 | 1, 2 | 2.871 to 3.553 GHz | 0.02084% | 23.76% | 0.109, 0.165, 0.171 ns | 0.661 LSB (719), 0.440 LSB | 17.4% | 0.497 V | 0.094 mV | 0.32 min |
| ff, 2 | 1, 2 | 2.774 to 3.419 GHz | 0.02044% | 23.26% | 0.111, 0.165, 0.177 ns | 0.659 LSB (719), 0.439 LSB | 17.4% | 0.497 V | 0.092 mV | 0.30 min |

The LSB (`lsb_na`) is 51.5 nA at tt (coarse 2), 76.6 nA at ss (coarse 3) and 38.5 nA at ff (coarse 1). The DNL and the LSB do not depend on the wire load, since both come from operating points.

Note that the specification's resistors carry no mismatch, so the DNL above comes from the cells' switches and from their systematic errors alone. Resistors that matched to 1% in each cell would add about 0.18 LSB rms at each unary carry (hand estimate, not simulated). The LSB itself spreads by 12.9 to 17.4% (one sigma) over the mismatch runs, because the reference mirror, the replica and the main source run in weak inversion. At 3 sigma that is more than the 2:1 window allows, and no row holds it.

Every step settles in 0.2 ns in these runs. With each code held for 60 ns at tt (hand run of the bench's settling deck), the steps stay within 0.066 LSB of their operating points from 0.2 ns on, with a tail of about 15 ns from the dump's hold loop (failure note "DAC carry settling held up by the dump node").

Note that at mid-scale the divider presents about 0.2 mS to vring above 30 MHz, and −5 µS below 3 MHz, where its regulators hold the top node and the dump to vring (AC analysis of the DAC at code 512, tt, coarse 2). The effect of that on the proportional path's gain has not been run.

LSB share and span at every coarse setting, at the three corners and at two crossings, read from the windows of this version's tuning sweeps at band 8 (wire 1, hand runs at 96518ed, section "Tuning", "Coarse steps and crossings"). A hand script took the share as ln(f_full / f_zero) / 1023 from the sweep's readings at DAC zero and full scale, and the bench does not print these figures:

| Run | Coarse 0 | Coarse 1 | Coarse 2 | Coarse 3 |
|---|---|---|---|---|
| tt_0p70v_25c | 0.0194%, 21.9% | 0.0194%, 22.0% | 0.0190%, 21.4% | 0.0187%, 21.1% |
| ss_0p665v_125c | 0.0179%, 20.1% | 0.0180%, 20.2% | 0.0170%, 18.9% | 0.0139%, 15.3% |
| ff_0p735v_m40c | 0.0209%, 23.8% | 0.0209%, 23.9% | 0.0216%, 24.7% | 0.0207%, 23.5% |
| slow and cold (ss models, −40 °C) | 0.0213%, 24.3% | 0.0217%, 24.9% | 0.0211%, 24.1% | 0.0212%, 24.2% |
| fast and hot (ff models, 125 °C, 0.735 V) | 0.0171%, 19.2% | 0.0166%, 18.5% | 0.0159%, 17.7% | 0.0149%, 16.5% |

The share stays within 0.0139 to 0.0217% and the span at or above 15.3% (ss, coarse 3). Fast and hot at 0.665 V was not read. The dac bench's settling and DNL were not run at the crossings on the present coarse steps.

The merged loop decks carry the DAC as 322 devices (63 units and four binary and four replica cells of 4 devices each, and 38 in the regulator, the reference with its coarse switches and the dump's hold), against 205 for the previous DAC, and 460 devices as drawn (`devices_merged` and `devices` in the dac bench). The tuning and preset decks tie the cells that share a code net into one, with eight code groups in the tuning sweep. The bias start deck of the tuning bench does not check the DAC's own start, which hand runs from en put at 120 ns to within 0.02% at tt and 200 ns to within 0.05% at ss (code 512, vring held; failure note "DAC gate line slow to start"). With the DAC in place, the bias start deck itself read 74.8 ns at tt (tuning run above), 114.2 ns at ss and 41.0 ns at ff (hand runs of that deck, wire 1), against 72.3, 111.4 and 39.1 ns with the previous DAC, because the reference adds gate load to vbpf. With the precharged filters of section "Bias" the tuning bench reads it at 75.3 ns at ss (hand runs at 96518ed, section "Tuning").

The tuning bench at tt with wire 1 and this DAC (`signoff sim signoff/qclk.toml tuning --corner tt_0p70v_25c --at wire=1`) read fmin 1.614 GHz, fmax 5.585 GHz and a least overlap of 72.4% (78.1% with the previous DAC, whose span was wider at tt), with the DAC spanning 19.6% of the frequency at coarse 2, band 10, alpha 0.678, and the bias started in 74.8 ns. This version's hand run reads a span of 19.5% and alpha 0.684 at the same band. The run took 2.92 CPU-minutes, against 4.1 to 4.5 for the clean-clone CI run of the previous version. An earlier run of this bench with a draft of this DAC took 4.71 CPU-minutes on a busier machine, so the CPU figure moves with the load.

## Phases

The four outputs come from the ring's 0°, 90°, 180° and 270° nodes through the output buffers, each into 20 fF, and the odd ring nodes carry dummy buffers so that every node sees the same load. A buffer's first stage is an inverter on vdd for each of its two inputs (the phase and its antiphase), with weak 40 nm keepers between the two sides, and its output stage drives `out` and a dummy with the same 20 fF, cross-coupled by a pair of small inverters.

Every instance carries its own threshold offset under mismatch, so the devices that set the duty and the spacing are drawn as one-fin instances: the ring stage's 24-fin inverters and 6-fin keepers, and the buffer's first stage, output inverters and output pair. A stage's delay then carries about 1/n of one device's offset variance. The total fins are those of the single devices that they replace, and `tools/mergedevices.py` joins them again, so the merged decks of the tuning, loop, model, dac and wander benches see the same circuit as before. The buffer's keepers stay at one fin each, because they are the smallest device and more keeper strength made the spread wider. Splitting was chosen over a differential first stage because it keeps the ring's load and therefore every other bench's figures. It is not enough for the buffer (failure note "Output buffers: quadrature and duty under mismatch"). A first stage on vring, which switches at mid-swing of the ring's own levels, was tried with a level shifter and ahead of the first stage as drawn, and did not narrow the spread, because the ring's edge is only about 1.4 times steeper at mid-swing than where the first stage as drawn trips. It also draws 10 to 12 µA from vring, which slows the ring by 2.5 to 3% at a fixed code (same failure note, attempt 5, hand runs on branch issue26-outbuf).

### Phases bench

`benches/phases.py` (signoff bench `phases`, rows `quadrature`, `duty_cycle` and their `_wire2` rows) runs the ring at the loop's lock state with the bias, the ring source, the DAC at a held code (its units on one code net merged), vp held as the tuning bench holds it, the eight buffers, the samplers with their antiphase partners, the divider and the replica on vring. The samplers are held as the loop's ring decks hold them: the samplers' clock high, the partners evaluating and every sampler without its output latch. The divider is held disabled, so its input stages switch with the ring while its flops stay put.

| Process | Coarse, band | DAC code, wire 1 | DAC code, wire 2 | Maximum step | Nominal count starts | Seed count starts |
|---|---|---|---|---|---|---|
| tt | 2, 11 | 516 | 643 | 5 ps | 0.35 ns | 0.25 ns |
| ss | 2, 1 | 383 | 653 | 6 ps | 0.8 ns | 0.45 ns |
| ff | 2, 22 | 667 | 747 | 4 ps | 0.35 ns | 0.25 ns |

The codes are the loop bench's lock states with wire 1. The runs below were made on the earlier coarse steps at coarse 1, which carried the currents of today's coarse 2. With wire 2 the code moves by the preset search's own wire-2 offset at the same band. A nominal run without offsets comes first, and if its ring runs more than 1% off 3.2 GHz the code is moved once by the process's LSB share and the nominal run repeated. Then `mismatch_runs` seeds (seed 2600 plus the run's index) each draw Gaussian offsets of sigma `vt_sigma` for every device of the four ring stages, the eight buffers, the eight samplers and the divider's input stages and their inverters, 1,178 devices, none merged. Each run has a folder of its own.

Each run starts as the wander bench's does, with the ring held in mid-swing at the corner's starting level and the band bank's off nodes at their ratios, and with the buffers on ph0 and ph180 held in the state that they leave as ph0 rises (failure note "Phases bench: operating point at ff with offsets drawn"). Each seed then starts from the nominal run's running state. Every node voltage outside the devices at the stored point just before the nominal run's last rise of ph0 against ph180 is held for the operating point and released at the start of the transient, so a seed only has to fade from the nominal ring to its own, and its count starts earlier (failure note "Phases bench over its CPU share"). Every count covers 1.2 periods. The period comes from the eight zero crossings of the ring's phase pairs, and every edge is read modulo that period at vdd/2 on the buffer outputs:

| Figure | Content |
|---|---|
| spacing | rising edge of clk90 after clk0, clk180 after clk90, clk270 after clk180 and clk0 after clk270, in degrees |
| duty | high time of clk0, clk90, clk180 and clk270, in percent of the period |
| `quad_error_deg` | the larger of the worst \|spacing − 90°\| over the seeds and the largest \|mean\| + 3σ of one spacing over the seeds |
| `duty_error_pct` | the same for \|duty − 50%\| |
| `nominal_quad_error_deg`, `nominal_duty_error_pct` | the nominal run's own worst errors |
| `cpu_min` | CPU of the whole run |

### Figures

Hand runs of `signoff sim signoff/qclk.toml phases --corner CORNER --at wire=W -j 1` on branch issue26-phases, tt and ff at fe4bec2, ss at 56608c5 (the ss decks are the same at fe4bec2), transistors, schematic view, 30 seeds, at most two at a time with other simulations on the machine:

| Run | Nominal ring | Nominal errors | Worst seed: spacing, duty | Mean + 3σ: spacing, duty | `quad_error_deg` | `duty_error_pct` | CPU | Nominal run, one seed |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, wire 1 | 3.1960 GHz | 0.58°, 0.28% | 5.99°, 1.97% | 7.69°, 2.83% | 7.693 | 2.833 | 2.92 min | 0.21, 0.07 to 0.13 min |
| ss_0p665v_125c, wire 1 | 3.1937 GHz | 0.88°, 1.57% | 10.66°, 4.39% | 12.54°, 5.88% | 12.535 | 5.885 | 2.78 min | 0.23, 0.07 to 0.10 min |
| ff_0p735v_m40c, wire 1 | 3.1977 GHz | 0.63°, 0.58% | 5.04°, 2.13% | 6.36°, 2.71% | 6.356 | 2.711 | 3.29 min | 0.31, 0.08 to 0.13 min |
| tt_0p70v_25c, wire 2 | 3.1961 GHz | 0.54°, 0.37% | 6.33°, 2.12% | 8.01°, 2.96% | 8.013 | 2.959 | 3.22 min | 0.28, 0.07 to 0.14 min |
| ss_0p665v_125c, wire 2 | 3.2039 GHz | 0.77°, 1.52% | 11.10°, 4.50% | 12.85°, 5.91% | 12.845 | 5.914 | 2.86 min | 0.24, 0.07 to 0.12 min |
| ff_0p735v_m40c, wire 2 | 3.1957 GHz | 0.56°, 0.66% | 5.26°, 2.27% | 6.61°, 2.84% | 6.613 | 2.843 | 3.87 min | 0.47, 0.09 to 0.16 min |

Both rows are missed at every corner and wire load, most at ss, where the buffers' nominal duty error already takes 1.5 to 1.6% of the 2%. No seed was dropped. Against the bench at a07cce6, which counted every seed from the held start, no spacing of seeds 2600 to 2605 at tt and ss moved by more than 0.056° and no duty by more than 0.028%, and over all 30 seeds of the six runs the largest moves were 0.086° and 0.031%. The ss runs are within the plan's 3 CPU-minutes and the tt runs at it, while the ff runs are over it. The same seed took 0.07 to 0.16 CPU-minutes as the machine's load changed (failure note "Phases bench over its CPU share").

Six seeds (2600 to 2605) at tt with wire 1 and offsets drawn on one part at a time split the spread as follows (hand runs of the same deck before the ph0 and ph180 buffers were held at the start, 4 ps step, counted from 0.2 to 1.0 ns, one sigma over the seeds averaged over the four spacings or duties). The ring stages are well inside their share once split, and the buffers' first stage is the largest part:

| Offsets drawn on | Spacing, each device one instance | Duty, each device one instance | Spacing, one-fin instances | Duty, one-fin instances |
|---|---|---|---|---|
| ring stages | 3.81° | 1.06% | 0.91° | 0.27% |
| buffers | 4.43° | 1.45% | 1.74° | 0.67% |
| every part | | | 2.03° | 0.88% |

### Output buffer deck

`benches/blocks/outbuf.sp` drives one buffer from two ring-level inverters on vring at 3.2 GHz, first with centred drives and then with both drives 5% of a period short of half a period high. Hand runs at a07cce6 with vring at the loop's lock level (`.param vring`), at wire 1:

| Figure | tt_0p70v_25c, 0.4256 V | ss_0p665v_125c, 0.4275 V | ff_0p735v_m40c, 0.4163 V |
|---|---|---|---|
| input duty error, centred drives | +1.88% | +5.20% | −1.29% |
| output duty error, centred drives | −1.96% | −4.92% | −3.05% |
| input duty error, skewed drives | +13.17% | +19.10% | +7.64% |
| output duty error, skewed drives | −0.29% | −1.90% | −1.04% |
| delay, rising and falling | 96.8, 84.8 ps | 128.7, 97.1 ps | 70.0, 64.5 ps |
| power | 90.0 uW | 71.5 uW | 107.9 uW |
| input capacitance | 0.19 fF | not read (measure failed) | 0.21 fF |

The deck's ring-level drivers were sized for vring = 0.5 V. At the lock levels their own duty is already 1.3 to 5.2% off, and at ss the input never falls to vring/5, so the capacitance measure fails there. The deck therefore no longer stands for the ring at these levels, and the buffers in place are read from the phases bench's nominal runs above.

## Loop model

The loop model (`model/`) follows the loop one reference cycle at a time. The proportional path removes a fraction g of the phase error e in each cycle, and the integral path adds k for each LSB that the DAC's code stands off the lock code:

e[n+1] = e[n] − g·e[n] + k·(code[n] + INL[code[n]] − code_0)

e is the time from the ring's 0° edge to the samplers' clock edge, positive when the ring is early, and it wraps into the reference period. The samplers and the early flop read e as the analog top wires them (`i_bit` from ph0 against ph180, `q_bit` from ph90 against ph270, W from the divider's window retimed on 180°, `early` from the PFD's early flop with its offset). The accumulator, sigma-delta, gears and sequencer repeat `rtl/qclk_logic.sv` cycle for cycle, and the code reaches the DAC two cycles after its sample. `tests/test_logic_model.py` runs the RTL in Icarus against the model on the same bits.

### Gear schedule

Acquisition starts at the acquisition gear (6, one DAC LSB a cycle). A sign change of `i_bit` counts only between two aligned cycles (W inside and `q_bit` 0). The first one after the acquisition gear is taken only arms the descent, and each later one drops the gear by one. The change taken at gear 1 enters TRACK at the tracking gear (0), where lock cycles are counted, and lock rises after 64 aligned cycles in a row. A cycle that is not aligned during acquisition returns it to the acquisition gear. The gear never drops on a timer. The failure note "Gear schedule of the integral path" gives the schedules that were tried.

`python3 -m model` sweeps 64 start phases across the reference period and start codes 40 LSB either side of the lock code, with two cycles of latency, the window delay at T/8 and the early offset at 35 ps. The descent is counted from the first aligned edge to the cycle from which |e| stays under 2 ps. The lock-rise figures take 2 ps rms of Gaussian noise on every sampler (seed 17).

| g | k (ps per LSB per cycle) | Descent | Mean error over the 32 cycles before lock | Largest \|e\| at lock rise |
|---|---|---|---|---|
| 0.19 | 0.30 | 97 cycles | 3.45 ps | 3.19 ps |
| 0.19 | 0.60 | 118 cycles | 5.20 ps | 4.40 ps |
| 0.33 | 0.30 | 65 cycles | 2.75 ps | 2.40 ps |
| 0.33 | 0.60 | 72 cycles | 3.07 ps | 2.55 ps |
| 0.264 | 0.47 | 85 cycles | 2.73 ps | 2.27 ps |
| 0.173 | 0.37 | 110 cycles | 4.68 ps | 4.32 ps |

The last two rows take the first loop's settling-run fits of g at tt and at ss with doubled wire, with k from the present DAC.

### Model bench

`benches/model.py` characterises the blocks at the corner and runs the model on the result. The pump's currents (both halves at the reference point) and the effective resistance on vp, R_eff = R + 1/gm_ref, come from the pump's own deck `benches/blocks/chargepump.sp`. A ring run with the bias, sources, DAC, loads and the pump's reference device, at code 512, steps the proportional slice's gate by −10 mV and then the code by 64 LSB, and a fit of ln f over a quadratic drift gives d ln f / d vp and the LSB share. A pump pulse of width e puts I_cp·e·R_eff volt-seconds on vp, so

g = I_cp · R_eff · |d ln f / d vp|, k = LSB share × T_ref,

with I_cp the mean of the two halves. The bandwidth and peaking come from the sampled closed loop H = G/(1 + G), G = (g + K z^(1−L)/(z − 1))/(z − 1), with L = 2. The tracking gear's bang-bang step is linearised with the 2 ps rms sampler noise, K = k·2^gear/64·√(2/π)/σ. The noise is used rather than the noiseless limit cycle, whose amplitude at the tracking gear is well under 1 ps and would give a gain many times what the loop sees with any jitter. A smaller σ gives a larger K and more peaking, so 2 ps is the conservative end of the jitter budget at the sampler. For g/(z − 1 + g) alone the −3 dB point is at cos ω = 1 − g²/(2(1 − g)).

Hand runs of the model bench at 96518ed (`signoff sim signoff/qclk.toml model --corner CORNER --at wire=W -j 1`, transistors, schematic view, merged devices). The CPU includes the noise budget of section "Random jitter":

| Corner | Wire | Setting, ring at code 512 | I_cp up / dn | R_eff | d ln f / d vp | LSB share | g | k | Bandwidth | Peaking | Descent | Lock-rise mean, largest \|e\| | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | coarse 2, band 9, 3.136 GHz | 47.40 / 49.00 µA | 2.255 kΩ | 2.536 /V | 0.01847% | 0.2756 | 0.462 ps | 21.02 MHz | 0.28 dB | 80 cycles | 2.21, 2.05 ps | 1.90 min |
| tt_0p70v_25c | 2 | coarse 2, band 9, 3.048 GHz | 47.40 / 49.00 µA | 2.255 kΩ | 2.523 /V | 0.01897% | 0.2741 | 0.474 ps | 20.91 MHz | 0.29 dB | 81 cycles | 2.29, 2.11 ps | 1.87 min |
| ss_0p665v_125c | 1 | coarse 3, band 11, 3.254 GHz | 44.50 / 44.75 µA | 3.200 kΩ | 1.379 /V | 0.01460% | 0.1970 | 0.365 ps | 14.53 MHz | 0.40 dB | 103 cycles | 4.55, 4.20 ps | 1.80 min |
| ss_0p665v_125c | 2 | coarse 3, band 11, 3.180 GHz | 44.50 / 44.75 µA | 3.200 kΩ | 1.324 /V | 0.01360% | 0.1891 | 0.340 ps | 13.90 MHz | 0.41 dB | 104 cycles | 4.75, 4.30 ps | 1.77 min |
| ff_0p735v_m40c | 1 | coarse 2, band 14, 3.305 GHz | 50.84 / 52.46 µA | 1.653 kΩ | 3.654 /V | 0.01899% | 0.3120 | 0.475 ps | 24.31 MHz | 0.23 dB | 77 cycles | 2.63, 2.34 ps | 1.96 min |
| ff_0p735v_m40c | 2 | coarse 2, band 14, 3.241 GHz | 50.84 / 52.46 µA | 1.653 kΩ | 3.633 /V | 0.01900% | 0.3102 | 0.475 ps | 24.14 MHz | 0.23 dB | 77 cycles | 2.65, 2.36 ps | 1.92 min |

g lies within 0.1891 (ss, wire 2) and 0.3120 (ff, wire 1). At ss with doubled wire it is 0.5% below the plan's 0.19 to 0.33, and inside that range at every other corner and wire load. The bandwidth lies within 13.90 and 24.31 MHz, inside the row's 12 to 30 MHz. At ss the bench runs at coarse 3, where the search for 3.2 GHz lands. R's own part of R_eff is 0.181, 0.217 and 0.145 kΩ at tt, ss and ff (`r_series_kohm`), the corner's resistor spread on the drawn 180 Ω. The spread of 1.65:1 in g that is left (1.58:1 with wire 1) comes from the ring and the fixed slice, not from the pump (section "Proportional path" below, and the failure note "Loop gain below its budget at ss"). The LSB share agrees with the dac bench within 1.3% at tt, where both run at coarse 2. At ss and ff the dac bench runs at another band or coarse setting (coarse 3, band 12 and coarse 1, band 2), and the model bench reads 7% higher at ss and 9% lower at ff.

The planted pump-mirror fault (`tests/faults/pump_mirror.patch`) leaves the pump with 0.41 to 0.43 of its current. Hand runs of the model bench on a patched copy, on the earlier coarse steps, read 19.86 / 20.16 µA, g 0.1112 and 8.92 MHz at tt_0p70v_25c with wire 1, 21.18 / 21.39 µA, g 0.1276 and 10.01 MHz at ff_0p735v_m40c with wire 1, and 19.03 / 18.96 µA, g 0.0864 and 7.21 MHz at ss_0p665v_125c with doubled wire.

At 2.4 and 3.6 GHz (N = 6 and 9, window delay T/8) the model, given the bench's g and k at tt and ff with wire 1 and at ss with both wire loads, gives descents of 82 and 90 cycles at tt, 97 and 103 at ss, and 77 and 86 at ff, and lock-rise means of at most 2.78 ps at tt, 4.39 ps at ss (doubled wire, N = 6) and 2.65 ps at ff (`python3 -m model --schedules armed --ratio 6 --case 0.2678,0.4679 --case 0.2018,0.3756 --case 0.2030,0.3633 --case 0.3098,0.5085`, and `--ratio 9`). These g and k are the model bench's on the earlier coarse steps, and the sweep was not run again with this version's.

### Proportional path

The pump drives `vp` through R (180 Ω) into its reference diode, `vref`, and 150 fF from `vp` to vdd takes each pulse. The reference is four 6-fin PMOS diodes (l = 40 nm) carrying 25 µA from five 1-fin sinks on the bias cell's filtered vbn, about 1 µA a fin. The proportional slice in `ring_source` is built from the same 6-fin device at the same density (with 2- and 4-fin pieces in the coarse0 and coarse 3 groups) and carries 1.5 times the fixed slice's fins at every coarse setting: 18 fins always on, 8 with coarse0, 18 with coarse1 and 10 at coarse 3 only, so 18, 26, 36 and 54 fins over coarse 0 to 3. At coarse 2 it is 36 fins and 37.5 µA, 1.5 times the reference.

At this density the slice stays saturated with the 0.2 V that it has at ss. Its gm is then close to n gm_ref at every corner, with n the slice's ratio to the reference (1.5 at coarse 2, and 2.25 at coarse 3, where the model bench runs at ss), and R_eff times the slice's gm is nearly n (1 + gm_ref R). R is kept small because gm_ref R spreads 1.3:1 over corners (0.07 at ss, 0.09 at tt and 0.10 at ff), while the 1/gm_ref part cancels against the slice. The loop gain then goes as n I_cp / I_ring times the ring's d ln f / d ln I (α) and the share F of a slice current step that reaches the ring rather than the sources' output conductance.

Figures from `benches/blocks/ring_source.sp` (bias, pump idle, sources and DAC at code 512, vring held at the model bench's level) and `benches/blocks/chargepump.sp`, each run by hand at its corner, with F and α taken with the vring step of the model bench's ring run of that time (wire 1). The tt and ff columns were run on the earlier coarse steps at the currents of today's coarse 2. The ss column's deck figures come from a hand run at 96518ed at coarse 3 (`ngspice -b benches/blocks/ring_source.sp` in a folder from `tools/devcorner.py ss_0p665v_125c`); the figures that need the chargepump deck or the model bench's ring run were not rerun there.

| Figure | tt | ss | ff |
|---|---|---|---|
| vring held, setting | 0.4204 V, coarse 2 | 0.4758 V, coarse 3 | 0.4089 V, coarse 2 |
| vref | 0.403 V | 0.403 V | 0.418 V |
| Current into the ring | 178.6 µA | 232.0 µA | 191.2 µA |
| Slice gm at its gate | 707 µS | 673 µS | 993 µS |
| Slice gm against its ratio times gm_ref | 0.98 | not rerun | 1.00 |
| Output conductance of the sources, all / without the slice | 84 / 71 µS | 375 / 328 µS | 51 / 40 µS |
| vring step for the −10 mV step of vp (model bench's ring run) | 3.76 mV | not rerun | 3.89 mV |
| F, α | 0.955, 0.651 | not rerun | 0.980, 0.713 |
| UP / DN mismatch within vref ± 50 mV | −5.2 to −1.3% | −3.5 to +3.5% | −4.9 to −1.6% |
| UP / DN mismatch within vref ± 100 mV | −7.3 to +1.5% | −6.5 to +11.0% | −6.9 to +0.2% |
| Pole of vp | 461 MHz | not rerun | 696 MHz |

α times F is 0.622 and 0.698 at tt and ff, and was 0.485 at ss on the earlier steps, which made 1.44:1 of the 1.54:1 spread that g had with wire 1 at those settings. The fixed slice runs at the bias unit's 5 µA a fin and sits near triode at ss, which sets most of the output conductance there. At ss the source half of the pump runs short of headroom above vref + 50 mV, where the mismatch reaches 11.0% at vref + 100 mV.

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, not a simulation of noise in time, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench takes the ring's sensitivity and each source's noise from transistor runs at its corner (`benches/noisebudget.py`, arithmetic in `model/noise.py`). Each source is shaped by the loop's sampled response H at the same corner, with the g and linearised K of section "Model bench", and integrated from 1 to 200 MHz. Sources that act at the ring are shaped by |1 − H|² and sources at the PFD's input by |H|². `rj_ps` is the root sum of squares of the parts below, the integral dither included.

| Part | Figure | How it is estimated | Shaping |
|---|---|---|---|
| Ring devices | `rj_ring_ps` | Impulse sensitivity and device noise, combined as below | high-pass |
| Bias after its filter, resistor included | `rj_bias_ps` | `.noise` of v(vbpf) with the bias, pump, ring sources and DAC as netlisted, in lock (filter in, both pump halves off, code 512) with the ring supply held at the ring run's level, times d ln f / d vbpf | high-pass |
| Proportional slice's reference | `rj_slice_reference_ps` | `.noise` of v(vp) in the same deck (the pump's sinks, diode and R, and vbn), times the ring run's d ln f / d vp | high-pass |
| Ring sources and DAC | `rj_sources_ps` | Current noise of `ring_source` and the DAC into the held ring supply, with vbpf and vp held quiet, times d ln f / d I | high-pass |
| Pump switching | `rj_pump_ps` | Current noise into vp held at its level with both halves on, less that with both off, over the PFD's reset pulse, read as a timing error of that charge over I_cp | low-pass |
| Reference | `rj_reference_ps` | −150 dBc/Hz white at 400 MHz | low-pass |
| Integral dither | `dither_ps` | The loop model's noiseless run in lock at the tracking gear (8192 cycles after 1024), the error's spectrum within the band | as run |

The dither is deterministic and is not random jitter. It is added to `rj_ps` as the integral dither line of the jitter budget (architecture, Budgets), and it holds the sigma-delta's quantisation. `sigma_delta_ps` gives that quantisation alone, as white timing noise of k²/12 a cycle shaped by |1 − H|², and it is not added again.

### Ring

The impulse sensitivity comes from two transients of the model's ring deck at its lock codes near 3.2 GHz (coarse 2 band 9 at tt, coarse 3 band 11 at ss, coarse 2 band 14 at ff, code 512), at 200 steps a period. The first puts 24 kicks of 0.1 fC (a 3 ps triangle of current) on ph0 from 1.5 ns on, 1.25 periods and 1/24 of a period apart, so that they walk once through the period. The second is the same deck without kicks. Crossing by crossing, the kicked run's lead over the unkicked one changes by each kick's step, read from 0.6 of a period after the kick, and the step over the charge is the sensitivity s(x) in s/C at the kick's phase x, taken from the rising crossing of ph0 − ph180. Reading against the unkicked run removes the ring's drift, which no fit followed closely enough (failure note "Noise budget: kicks fitted against the ring's drift"). The lead stays within 4.8 to 7.9 fs between kicks (15.2 fs at ss with wire 1), against steps up to 568 fs, and the bench fails above a tenth of the largest step.

The device noise is taken at 24 instants of one period of the unkicked run. Every device of `ring_stage` with a terminal on outp (five, as netlisted) is placed alone with its terminals held at that instant's levels of ph0, ph180, ph135, ph315 and vring, and `.noise` gives its drain current noise from 1 kHz to 1 GHz, split into W + K/f. A device whose noise that form misses by more than 5% fails the bench. The ring's timing noise density is

S(f) = 8 (Σ_d mean(s² W_d) + Σ_d mean(s √K_d)² / f) / (2πf)²,

summed over the devices d on one node, with the means taken over the period and 8 nodes alike. White noise is weighted by the mean square of the sensitivity, and each device's flicker by the square of its mean, because its slow noise is modulated by its own conduction over the period. This is the impulse sensitivity model (Γ_rms for white noise and Γ_dc for flicker) with each device's noise modulation inside Γ.

As a check, the bench prints the thermal limit of an inverter ring at the ring's own power, L = 7.33 kT/P (f0/f)², shaped by the same |1 − H|² (`ring_thermal_bound_ps`). The ring draws 0.122, 0.149 and 0.140 mW at tt, ss and ff, which gives 1.11, 1.36 and 0.87 ps, and the estimate of the ring's devices lies 0.3 to 1.0 ps above it, the FinFETs' excess thermal noise and flicker.

### Ring currents

The bias, pump reference, sources and DAC are run in one `.noise` deck with the ring supply held, since every source there acts as a current into the ring. A current into the held supply moves the ring as the proportional slice's own current does, so d ln f / d I is the ring run's d ln f / d vp over the slice's gm from the same deck (the quiet-gate deck's gain from vp to the sources' output). For vbpf the sensitivity is that figure times the gm of sources and DAC from vbpf at each frequency, because the DAC's reference mirror follows vbpf only up to about 10 MHz. The kicked run ends with a 1 mV step of vbpf held for four periods, and its slope (`gain_vbpf_step_per_v`) reads within 5% (ss), 6% (tt) and 8% (ff) of the sources' part of that gm (`gain_vbpf_sources_per_v`), which is what a 1 ns step can show. `ring_currents_together_ps` integrates all four with their correlations kept, and it lies within 0.2% of the root sum of squares of the bias, reference and sources parts (1.70 ps at ss, 3.15 ps at tt and 3.30 ps at ff, wire 1).

The pump's on time is the PFD's reset pulse from its block runs with the wire doubled: 57.7, 80.2 and 42.5 ps at tt, ss and ff (section "PFD"). The bench does not characterise the PFD.

### Figures

From the hand runs of the model bench at 96518ed in section "Model bench", with the bias cell's 7 pF filter on vbpf and its filtered vbn (section "Bias"). All figures are ps rms from 1 to 200 MHz. The bench prints each part under the name in the first table, so you can read them in a run's `command.log`, and its progress lines give the sensitivities behind them. The CPU is the whole model bench's, of which the two impulse sensitivity runs take about 1.3 minutes and the noise decks a few seconds.

| Corner | Wire | Ring | Bias | Slice's reference | Sources and DAC | Pump | Reference | Dither | `rj_ps` | Largest | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 1.87 | 0.21 | 0.81 | 3.03 | 0.45 | 0.10 | 0.15 | 3.69 | sources and DAC | 1.90 min |
| tt_0p70v_25c | 2 | 1.84 | 0.20 | 0.80 | 3.05 | 0.44 | 0.10 | 0.16 | 3.69 | sources and DAC | 1.87 min |
| ss_0p665v_125c | 1 | 1.64 | 0.11 | 0.72 | 1.54 | 0.45 | 0.08 | 0.12 | 2.41 | ring | 1.80 min |
| ss_0p665v_125c | 2 | 1.66 | 0.11 | 0.70 | 1.51 | 0.44 | 0.08 | 0.11 | 2.39 | ring | 1.77 min |
| ff_0p735v_m40c | 1 | 1.88 | 0.31 | 0.84 | 3.17 | 0.40 | 0.11 | 0.16 | 3.82 | sources and DAC | 1.96 min |
| ff_0p735v_m40c | 2 | 1.80 | 0.31 | 0.84 | 3.19 | 0.40 | 0.11 | 0.16 | 3.80 | sources and DAC | 1.92 min |

| Figure | tt | ss | ff |
|---|---|---|---|
| Free-running ring L(1 MHz), wire 1 | −81.5 dBc/Hz | −83.5 dBc/Hz | −80.5 dBc/Hz |
| d ln f / d I | 3636 /A | 2070 /A | 3744 /A |
| d ln f / d vbpf at 1 MHz, sources' part, 1 mV step | −4.87, −3.92, −3.69 /V | −2.11, −1.68, −1.61 /V | −7.55, −6.07, −5.63 /V |
| Slice's reference with vbn held quiet (`slice_reference_own_ps`) | 0.79 ps | 0.71 ps | 0.81 ps |
| Ring currents together, correlations kept (`ring_currents_together_ps`) | 3.15 ps | 1.70 ps | 3.30 ps |
| Sigma-delta quantisation alone (`sigma_delta_ps`) | 0.14 ps | 0.11 ps | 0.15 ps |

The limit of 5 ps is met at every corner with both wire loads, by 1.18 ps or more. The noise of the ring's current sources and of the DAC is the largest part at tt and ff. Each group of the fixed slice takes its gate through a 1-fin pass from vbpf, whose channel noise reaches the group's fins unfiltered, and at coarse 2 the coarse1 group's 12 fins sit behind one such pass, where 8 fins did on the earlier steps. That is why this part reads 3.03 ps at tt against 2.72 ps on the earlier steps at the same currents (hand runs at fda8a2e), and `rj_ps` 3.69 against 3.44 ps (`coarse-pass-noise` in `signoff/pending`). The passes stay at 1 fin, because wider ones stopped the sweep at its coarse switches (failure note "Lowest setting too fast with fast devices at 125 °C"). At ss `rj_ps` fell to 2.41 ps from 2.82 ps, because ss now runs at coarse 3, and the ring's own devices are the largest part there. They stay within their 2.0 ps line at every corner (1.64 to 1.88 ps). On the earlier steps the DAC's own noise, most of it below its 10 MHz pole, was about 0.85 of the sources and DAC part at tt and ff, and the sources' own noise about 0.8 at ss (the two spectra of wire 1 runs, each shaped by a 15 MHz high-pass, by hand), and that split has not been read again. The jitter budget (architecture, Budgets) has no line of its own for them, and at ss the estimate is 2.41 ps (2.39 ps with wire 2) against the budget's 2.4 ps in all (`noise-ring-sources` in `signoff/pending`). The proportional slice's reference reads 0.70 to 0.84 ps, nearly all its own diodes and sinks, since its vbn line is filtered, against the 0.5 ps line (`pump-reference-noise`).

Before the bias cell's filters were changed, the same bench on the branch that built it (hand runs at ed81e24, the previous bias cell) read 5.09, 3.72 and 5.89 ps at tt, ss and ff, with the slice's reference at 2.13 to 3.44 ps through the unfiltered vbn and the bias part at 1.37 to 3.33 ps from the 500 kΩ and 500 fF filter (failure note "Noise budget: ring supply current over its lines").

The estimate leaves out the divider and the PFD (the plan's 0.5 ps line), the band-bank switches' noise through their capacitors, and the noise that the ring's own devices put on its supply. These are open in `signoff/pending`.

### Phase noise plot

![Phase noise by source at ss with wire 1](phase_noise_ss.png)

The plot shows each source's phase noise at the output and the ring's free-running phase noise at ss with wire 1. It was drawn from the run folder of the ss hand run at fda8a2e, on the earlier coarse steps (`rj_ps` 2.82 ps), with `make noise-plot NOISE_RUN=build/lead/model6/spec/model/ss_0p665v_125c_wire_1.0`, and has not been redrawn for this version. To redraw it from your own run, run `signoff sim signoff/qclk.toml model --corner ss_0p665v_125c --at wire=1`, which writes `build/signoff/qclk/spec/model/ss_0p665v_125c_wire_1.0`, and then `make noise-plot`, which reads that folder unless you name another in `NOISE_RUN`.

## Closed loop

The loop bench (`benches/loop.py`) runs the specification's two-run substitute at every corner and wire load. It first takes the loop model's parameters from the model bench's own block runs, then searches the preset codes and fits the stand-in ring and divider, then runs the settling run and the ten-cycle transistor run, and puts the model beside both.

The settling run keeps the bias, pump, replica, PFD, samplers and logic on transistors and in co-simulation, with the stand-in ring and divider. Its phases take the steepness fitted to the ring's own ph0 − ph180 at the lock code (2.31 to 2.83) and a source resistance fitted to a ring stage's output at its crossing (5.5 to 8.8 kΩ). The reference moves by 1.25 ring periods at its third edge, and the run lasts the two cycles before the step, the model's descent after it and 4 cycles more. The step is held near 3.3 ps (1.9 ps at ff) in windows around every reference and divider edge, and is 20 ps between them (failure note "Settling run too costly for a 100-cycle length").

### Transistor run

The transistor run continues the settling run's lock on transistors. The bench replays the logic's integral path from the settling run's own sampler and early bits, and the replay must give every code that the run's logic drove. Its state at the last edge, the accumulator with its 6-bit fraction and the sigma-delta's state, is built into the logic as its reset values (`PRESET_FRACTION`, `PRESET_SIGMA`), with the logic in lock at the tracking gear. A locked preset leaves reset at the first reference edge, so the code steps from the fourth.

The gate run is the preset runs' ring deck at the accumulator's integer code. It clocks the samplers and their partners through the analog top's reference inverters for two reference cycles and counts the second, and then counts the ring with the samplers' clock held high, as the loop run starts. The held count is compared with the stand-in ring, which was fitted with the clock held high, within 0.05%. The loop run starts from the gate run's state 0.7 ns before an aligned ring edge of the held part, and its free-running period before the first reference edge must match the held count within 0.05%.

The first reference edge reaches the samplers at the lock phase and is not counted. The replica, PFD and pump start from an operating point, and at that edge UP rises 13 to 23 ps earlier than at every later one. The reference then moves by 25 ps before the first counted edge, so the ten counted cycles start with the ring 25 ps early. The bench prints the rise of UP after `refs` and of DN after the ring's aligned edge at every edge, and the first counted cycle's must lie within 2 ps of every later one's, or the run is not taken as locked. vp has a pole of 0.34 ns, so it carries no state from one reference cycle to the next. The uncounted edge gives it the pump's running pulse before the count, and a start away from its quiet level would only move the ring's free-running period before the first edge.

The loop model starts from the first counted error in lock at the same accumulator and sigma-delta state, holds the code over the logic's reset as the RTL does, and checks its code record against the run's. It takes the ring's frequency at the integer code with the samplers clocked from the gate run, and the PFD's null against the sampler from the transistor run's own UP and DN widths. The per-cycle gain is fitted over the counted cycles up to the one from which the error stays within 2 ps of the PFD's null, and at least four.

### Figures

Hand runs of the loop bench on the earlier coarse steps (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=W -j 1` with `TUNING_JOBS=1`, transistors, schematic view, stand-in ring and divider in the settling run, four to seven other runs on the machine). The clean-clone CI runs at 472465b and 3298fa0 printed the same figures in every row but the last, and their CPU is in the README, section "Run times":

| Figure | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---|---|---|---|---|
| Model's g, k (ps per LSB per cycle) | 0.274, 0.462 | 0.200, 0.358 | 0.311, 0.486 | 0.274, 0.486 | 0.198, 0.356 | 0.311, 0.483 |
| Model's descent after the step, settling run's length | 55, 61 cycles | 65, 71 | 50, 56 | 53, 59 | 67, 73 | 50, 56 |
| Settling run locked, standing PFD error | yes, −3.25 ps | yes, −5.24 ps | yes, −4.22 ps | yes, −4.58 ps | yes, −6.00 ps | yes, −4.41 ps |
| Settling run's vp over its last 32 cycles, against its quiet level | −0.21 mV | −0.25 mV | −0.06 mV | −0.19 mV | −0.24 mV | −0.10 mV |
| Settling run against the model, RMS over the settling interval | 3.7% of the step | 1.3% | 5.6% | 4.3% | 2.3% | 5.1% |
| Settling run's per-cycle gain over its settling interval | 0.215 | 0.188 | 0.220 | 0.206 | 0.170 | 0.220 |
| Lock state: accumulator, sigma-delta | 516 + 48/64, 40 | 383 + 40/64, 56 | 667 + 16/64, 32 | 644 + 0/64, 48 | 634 + 16/64, 32 | 751 + 16/64, 16 |
| Gate run, clock held, against the stand-in | −0.013% | −0.012% | −0.016% | −0.017% | −0.006% | −0.021% |
| Gate run, samplers clocked, against the held clock | +0.011% | +0.015% | +0.010% | +0.009% | +0.009% | +0.007% |
| Transistor run: start period against the gate run | −0.001% | −0.003% | −0.004% | −0.001% | −0.004% | −0.009% |
| UP after `refs`: uncounted edge, counted edges | 102.2, 119.3 to 119.8 ps | 136.6, 158.9 to 159.2 ps | 78.3, 91.4 to 91.9 ps | 112.6, 128.8 to 129.3 ps | 151.2, 172.8 to 173.1 ps | 85.6, 98.0 to 98.5 ps |
| First counted cycle against the later ones: UP, DN after the ring's edge | +0.48, −1.14 ps | +0.34, −1.33 ps | +0.49, −0.72 ps | +0.42, −1.24 ps | +0.31, −1.36 ps | +0.47, −0.74 ps |
| Transistor run: error over the counted cycles, count 8 in every cycle | +31.9 to −6.5 ps | +33.7 to −5.0 ps | +31.2 to −4.4 ps | +31.6 to −7.9 ps | +33.1 to −5.5 ps | +30.5 to −6.2 ps |
| vbpf at the first and last counted cycles, against the operating point | 0.00, +0.01 mV | +0.01, +0.03 mV | +0.04, +0.04 mV | 0.00, +0.01 mV | +0.01, +0.03 mV | +0.04, +0.04 mV |
| Drift at the integer code, samplers clocked; PFD's null against the sampler | −1.86 ps a cycle, −4.69 ps | −1.23, −4.57 ps | −1.15, −4.76 ps | −1.84, −5.76 ps | −1.24, −6.53 ps | −1.87, −5.32 ps |
| Per-cycle gain, transistor run against the model | 0.275, 0.285 | 0.228, 0.206 | 0.292, 0.317 | 0.271, 0.274 | 0.211, 0.199 | 0.293, 0.319 |
| Model error: RMS part, gain part | 0.7%, 3.6% | 3.6%, 9.4% | 2.2%, 8.5% | 4.6%, 1.1% | 1.8%, 5.6% | 5.1%, 8.8% |
| Transistor run's settled value (the proportional path's null), fit residual | −8.3, 0.39 ps | −8.6, 0.31 ps | −6.0, 0.48 ps | −10.1, 0.34 ps | −9.4, 0.19 ps | −7.9, 0.49 ps |
| Static phase error | 4.23 ps | 3.85 ps | 3.66 ps | 4.97 ps | 4.97 ps | 4.07 ps |
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| Power, reference spur | 0.999 mW, −47.5 dBc | 0.860 mW, −48.5 dBc | 1.171 mW, −47.7 dBc | 1.013 mW, −47.6 dBc | 0.868 mW, −49.8 dBc | 1.188 mW, −47.6 dBc |
| CPU: preset search with the model's block runs, settling run a cycle, gate run, transistor run, sampler part, whole bench | 1.74 min, 4.08 s, 45 s, 308 s, 1.16 min, 13.2 min | 1.80 min, 3.49 s, 41 s, 309 s, 0.91 min, 13.0 min | 1.72 min, 5.49 s, 54 s, 435 s, 1.23 min, 16.5 min | 1.86 min, 3.74 s, 44 s, 293 s, 0.71 min, 12.1 min | 1.33 min, 3.87 s, 48 s, 294 s, 1.20 min, 13.3 min | 1.76 min, 5.40 s, 55 s, 436 s, 0.86 min, 16.2 min |

The model follows the settling run's pull-in and descent to within a few percent of the step, and the transistor run from its first counted cycle within 0.7 to 5.1% of the start offset. The per-cycle gain fitted to the transistor run reads 1.1 to 9.4% off the model's, so the model agreement rows are met at every corner and wire load. The UP edge of every counted cycle lies within 0.5 ps of the others, and vbpf moves by at most 0.03 mV over the run.

Over ten cycles the integral path moves the code by at most one LSB, so the transistor run settles where the PFD's null and the drift at the integer code over g put it, −6.0 to −10.1 ps, not where the settling run's integral path held the loop. The settling run's lock holds the code where its stand-in, with vp 0.06 to 0.25 mV below its quiet level, runs on frequency, and its standing PFD error reads −3.3 to −6.0 ps. In the transistor run the PFD balances at −4.6 to −6.5 ps of sampler error, so at the same code its proportional path needs a larger error to hold the same vp. That settled value is printed as `proportional_null_ps` for diagnosis, and the static phase error is measured at the in-phase sampler's decision instant (section "Static phase error and the PFD null"; failure note "Static phase error and model agreement on the ten-cycle transistor run"). The settling run's tail mean was printed at tt and ff with wire 1 and at ff with wire 2 (1.87, 0.62 and 1.16 ps in magnitude), where the model's own tail lay within 0.3 ps of its long-run mean, and at the other three it was not.

The runs before this version's CPU cuts, on the merged design with its two faults mended (failure notes "Transistor run's pacer refused the uncounted edge at ff" and "Preset fit drifting from its start level at ss with doubled wire"), read the same `locked`, static phase errors within 0.04 ps, model errors of 4.1 to 13.8%, the same powers to 0.001 mW and spurs within 0.6 dB (README, section "Run times").

The presets now sit at coarse 2 with the same bands and codes. A hand run at tt with wire 1 at 96518ed locked (`locked` = 1) with a static phase error of 4.230 ps, a model error of 3.77%, 0.9988 mW and a reference spur of −47.27 dBc.

`doc/lock_tt.png` shows both runs at tt with wire 1 with the model's trajectories over them (the clean-clone CI run at 3298fa0, whose figures are those of the table above).

## Merged devices

Decks that draw no mismatch (the tuning bench and the loop bench's preset, settling and transistor decks) take the cells with identical parallel devices merged into one device with their fins summed (`tools/mergedevices.py`). The tuning and preset decks also merge the DAC's units that share a code net. A deck that draws offsets (`delvtrand`) never takes the merged cells.

The kit cells in these decks also have their extracted wiring networks shorted. Each resistor of a cell's wiring joins its two nodes and the wiring capacitance stays on the joined nets, which is not the same circuit: at tt the reference buffer's delay to the samplers reads 23.10 ps against 23.54 ps with the extracted cells, and the divider's delays move by 0.03 ps (failure note "Kit cells' wiring networks in the loop and tuning decks"). The fingers of a kit cell then share their nodes and merge too. Any node left that joins exactly two resistors and nothing else is taken out, with the two resistors summed into one. The transistor run carries 2,941 equations, against 10,041 with the extracted cells as drawn.

| Deck | Devices as drawn | Merged |
|---|---|---|
| loop preset deck (ring, sources, DAC, buffers, samplers, divider) | 1,017 | 522 |
| tuning sweep | 654 | 325 |
| transistor run, analog top | 1,321 | 922 |
| settling run, transistor blocks | 450 | 294 |

The counts above were taken before the ring stages and the buffers were drawn as one-fin instances (section "Phases"), and before the coarse 3 decode of the ring source and the DAC's reference. As drawn, the preset deck and the transistor run now carry 640 more devices and the tuning sweep 480 more, and the merged counts are the same. Hand runs at tt with wire 1 on branch issue26-phases read the figures of the clean-clone CI run at 3298fa0, before the split: `signoff sim signoff/qclk.toml wander` 0.688 ps (ring at 3.0858 GHz) and `signoff sim signoff/qclk.toml bandbank` 1.40 steps. The loop bench's sampler part includes the ring stages and buffers unmerged, and one decision run at tt took 7.5 CPU-seconds with the split cells against 2.7 with those two cells merged, with the same waveforms to 2 uV (hand run of `decision_deck` at band 11 and 0.4256 V).

Before the wiring networks were shorted, the preset deck at tt_0p70v_25c with doubled wire (coarse 2, band 16, code 464, `benches/merge_ring.py`) read 2.99015 GHz both ways and 184.105 against 184.104 uA, and took 53.7 CPU-seconds as drawn against 24.6 with the devices merged and the series nodes taken out.

## Blocks

Figures from each block's own deck in `benches/blocks/`, run by hand at the corners named. The integral DAC has a bench of its own (Integral DAC, above).

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| bias | vbpf within 1 mV of its settled level after en, bypass closed | 54.3 ns | 75.2 ns | 38.1 ns |
| chargepump | Icp up / dn | 47 / 49 uA | 44 / 45 uA | 51 / 52 uA |
| chargepump | loop gain g at I_ring 330 uA, alpha 1, slice of 36 fins (coarse 2) | 0.238 | 0.218 | 0.257 |
| pfd | reset pulse at zero lead | 56 ps | 78 ps | 41 ps |
| pfd | early flop offset | 23.3 ps | 32.7 ps | 17.0 ps |
| divider | output delay, window delay d | 46 / 33 ps | 59 / 42 ps | 37 / 26 ps |
| replica | standing PFD error (UP − DN) in the null deck, with its supply regulator | +0.55 ps | +1.33 ps | −1.69 ps |
| sampler | decision delay with a ring-stage drive, aperture, offset rms (30 seeds) | 3.09, 3.8, 0.43 ps | 2.50, 6.4, 0.72 ps | 2.26, 2.2, 0.43 ps |
| outbuf | duty error in the phases bench's nominal run (wire 1), delay and power in its block deck at the lock level of vring | 0.28%, 97 / 85 ps, 90 uW | 1.57%, 129 / 97 ps, 71 uW | 0.58%, 70 / 65 ps, 108 uW |

The bias row comes from hand runs of `benches/blocks/bias.sp` on this version's cell (section "Bias" below). The previous cell read vbpf's settling to 1% of a probe current, 72, 105 and 42 ns.

The budgets missed at block level are the PFD reset pulse (25 to 40 ps) and its net pulse near zero lead (within 20% of the lead), the sampler's decision delay (2 ps), the window delay at ss (39 ps), and the output buffers' duty and spacing under mismatch (section "Phases"). Each has a note in `doc/failures/`.

### Bias

The bias cell is a beta multiplier of about 10 µA with a start-up circuit, followed by two filtered lines. vbpf sets the fixed slice and the DAC's reference, and so about 80% of the ring current. vbn sets the charge pump's currents and its reference sinks, whose diode the proportional slice mirrors. Each line is an RC low-pass from the core: 400 kΩ with 7 pF to vdd on vbpf and 400 kΩ with 3 pF to vss on vbn, with poles near 57 kHz and 130 kHz at tt. Above its pole a filter's output noise is its resistor's and falls as 1/(C √R), which sets these values (failure note "Bias filter's own resistor and the pump reference's vbn dominating the ring's jitter").

While `settle` is high, a copy of each branch of the core drives its line through a tee of switches: 24 times the right branch (the vbp diode and its sinks) for vbpf and 16 times the left branch for vbn. A copy runs at the core's current density and node voltages, so it charges the capacitor to the core's level within the settle and the core sees only the copies' gates. When `settle` falls, the copies turn off and the tee's middle node is held at the core's line, so the switch at the filter has only the filter's drop across it. The copies draw about 0.4 mA during the settle. The core's own vbp is a port for benches only and has no load in the top level.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | enables the core; while low, vbp and vbpf are pulled to vdd and vbn to vss |
| settle | input | high for the logic's 64-cycle bias settle, while the copies precharge both filters |
| vbp | output | the core's pmos bias, unfiltered |
| vbpf | output | filtered pmos bias of the ring's fixed slice and the DAC's reference |
| vbn | output | filtered nmos bias of the charge pump and its reference sinks |

Figures from hand runs on this version's cell with wire 1: `benches/blocks/bias.sp` (en at 20 ns, `settle` high for 160 ns after each en edge), `python3 benches/bias_filter.py` (operating points of the bias, pump, sources and DAC at coarse 2 and code 505, and the wander deck twice with the ring running), `python3 benches/bias_filter.py noise` (the ring's sensitivity to each line from 1 mV steps in static ring runs at the preset's first codes, then `benches/blocks/bias_noise.sp`), each run with a `tools/devcorner.py` corner. These runs were made on the earlier coarse steps at coarse 1, whose currents are today's coarse 2. Jitter is integrated from 1 to 200 MHz after the loop's high-pass 1 − H at the model bench's g (0.274, 0.200 and 0.311), and is an estimate from `.noise`, not from a transient.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn, vbpf within 1 mV after en | 39.4, 54.3 ns | 50.6, 75.2 ns | 30.5, 38.1 ns |
| Step of vbpf, vbn as the bypass opens | −0.07, −0.06 mV | −0.06, −0.08 mV | −0.08, −0.06 mV |
| vbpf through the filter against its level with the bypass closed | +0.09 mV | +0.28 mV | +0.03 mV |
| vbn through the filter against its level with the bypass closed | −0.01 mV | +0.01 mV | −0.01 mV |
| Filter's time constant, and its level's move with the ring running | 2.9 µs, −0.01 mV | 3.9 µs, 0.00 mV | 2.1 µs, 0.00 mV |
| d ln f / d vbpf, d ln f / d vbn, d ln f / d vp | −4.53, +1.58, −2.36 per volt | −2.47, +1.06, −1.46 per volt | −7.28, +2.14, −3.54 per volt |
| Codes of the sensitivity runs (coarse, band, DAC) | 2, 11, 504 | 2, 1, 363 | 2, 22, 658 |
| vbpf noise at 1, 5, 20, 100 MHz | 5.01, 0.974, 0.242, 0.050 nV/√Hz | 4.74, 0.922, 0.229, 0.047 nV/√Hz | 5.43, 1.07, 0.265, 0.054 nV/√Hz |
| vbn noise at 1, 5, 20, 100 MHz | 11.6, 2.26, 0.562, 0.112 nV/√Hz | 10.8, 2.11, 0.526, 0.105 nV/√Hz | 12.7, 2.51, 0.625, 0.125 nV/√Hz |
| vp noise at 1, 5, 20, 100 MHz, pump idle | 10.4, 6.52, 6.22, 6.04 nV/√Hz | 12.5, 9.07, 8.73, 8.23 nV/√Hz | 9.62, 5.04, 4.71, 4.63 nV/√Hz |
| Jitter from vbpf, of which its filter resistor | 0.196, 0.174 ps | 0.137, 0.123 ps | 0.304, 0.271 ps |
| Jitter from vbn, of which its filter resistor | 0.158, 0.143 ps | 0.133, 0.124 ps | 0.211, 0.188 ps |
| Jitter from vp (the reference's devices and the vbn line) | 0.740 ps | 0.734 ps | 0.806 ps |
| CPU: `bias.sp`, `bias_filter.py`, `bias_filter.py noise` | 37 s, 0.85 min, 1.39 min | 37 s, 0.70 min, 1.37 min | 37 s, 1.18 min, 1.56 min |

The previous cell (500 kΩ with 500 fF on vbpf, vbn unfiltered) gave 2.22 ps from vbpf and 2.89 ps from vp at tt, and 1.58 and 2.21 ps at ss. What now sets vp's noise is the reference's own channel noise, four diodes and five sinks, over the 0.5 ps line of the jitter budget (pending `pump-reference-noise`). The tuning bench at ss with wire 1 reads the bias start (`bias_start_ns`) at 75.3 ns against its 120 ns limit (hand run at 96518ed), where the previous cell read 114.2 ns.

The loop bench at ss with wire 1 (`signoff sim signoff/qclk.toml loop --corner ss_0p665v_125c --at wire=1 -j 1`, hand runs with this cell on the earlier coarse steps, 7.8 CPU-minutes in the bench) locks with these cells and reads a static phase error of 3.844 ps, a model error of 13.50%, 0.860 mW and a reference spur of −49.70 dBc. The same run with the previous bias cell read 3.852 ps, 9.42%, 0.860 mW and −48.48 dBc, as in the CI run at 3298fa0. The transistor run's per-cycle gain reads 0.2427 against 0.2276, and the model's 0.2100 against 0.2062 at lock code 385 against 383, while the settling run's moved from 0.1882 to 0.1912. Which part of the change raised the transistor run's gain has not been isolated. The model bench at ss with wire 1 read g 0.2014, a bandwidth of 14.87 MHz and 0.39 dB of peaking on the earlier coarse steps (0.200, 14.75 MHz and 0.39 dB in the CI run), and this version's figures are in section "Model bench".

You can reuse `benches/blocks/bias_noise.sp` for the noise budget. Run it from a folder that holds the corner's `header.spice`, `cells.spice` and `.spiceinit`, with the plain Sparse solver, since KLU breaks `.noise`. It holds vring at 0.425 V at coarse 1 and code 512 with the pump idle and `settle` low, and prints `iring_dc` and the ring current's gain per volt of each line at 1 MHz (`gain_vbpf`, `gain_vp`, in A/V). On the present steps its coarse 1 carries 0.71 of the nominal fixed current, while the figures above were taken at the nominal current. Its table is a line `noise_table:` with the column names, then one `noise_row:` line for each of 1, 5, 20 and 100 MHz:

| Column | Unit | Content |
|---|---|---|
| f_hz | Hz | frequency |
| vbpf_v, vbpf_filter_v | V/√Hz | v(vbpf, vdd), and the share of its filter resistor |
| vbn_v, vbn_filter_v | V/√Hz | v(vbn), and the share of its filter resistor |
| vp_v | V/√Hz | v(vp, vdd) |
| iring_a | A/√Hz | current noise into vring from every device of the deck, the slices and DAC included |
| iring_vbpf_a, iring_vp_a | A/√Hz | current noise into vring through the vbpf and vp lines, each line's noise times its gain |

It also writes the spectra from 1 to 200 MHz, 20 points a decade, as `wrdata` pairs of frequency and density: `bias_noise_vbpf.txt` and `bias_noise_vbn.txt` with the filter resistor's share as a second pair, `bias_noise_vp.txt` and `bias_noise_iring.txt`. A run takes about 30 CPU-seconds. `python3 benches/bias_filter.py noise` runs it at signoff's corner in the run folder's `noise/` and prints `dlnf_dvbpf`, `dlnf_dvbn`, `dlnf_dvp` and `jitter_<line>_ps` for each line.

### PFD

The early/late flop reads `dn` through a hold buffer (HB1xp67) loaded by an INVxp67, so it decides only when div leads ref_d by the offset below, and in lock it reads 0 in every cycle. The logic takes `early` only beyond a quarter ring period, where a 1 means that the ring is early. The dummy flop, clocked by `dn`, reads `up` through the same cells, so both lines carry the same load.

The offset must lie between 15 ps, above the flop's aperture, and 35 ps, below T/8 at 3.6 GHz. Figures come from `benches/blocks/pfd.sp` (400 MHz reference, ref_d and div through kit inverters, pump switches as 0.5 fF loads), one run per corner and wire load. The offset is found by a search over the lead to 0.3 ps. In lock the deck runs 11 cycles with leads of 0, ±1, ±3, ±5, ±8 and ±10 ps, and reads `early` at mid-cycle and just before the next edge. The wide run alternates the sign of the lead over ±69.4 and ±104.2 ps (T/4 at 3.6 and 2.4 GHz) and ±139, ±208, ±625, ±1000 and ±1200 ps.

| Corner | Wire | Offset | `early` in lock | `early` at +69.4 / −69.4 ps | `early` at +104.2 / −104.2 ps | Larger leads | Reset pulse | CPU |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 23.3 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 56.2 ps | 1006 s |
| ss_0p665v_125c | 1 | 32.7 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 78.1 ps | 656 s |
| ff_0p735v_m40c | 1 | 17.0 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 41.4 ps | 807 s |
| tt_0p70v_25c | 2 | 24.2 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 57.7 ps | 948 s |
| ss_0p665v_125c | 2 | 34.2 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 80.2 ps | 987 s |
| ff_0p735v_m40c | 2 | 17.7 ps | 0 in all 11 | 1 / 0 | 1 / 0 | right in all 10 | 42.5 ps | 648 s |

The offsets spread 1.9:1 from ff to ss, as every gate delay does, so the margins are 2.0 ps at ff with wire 1 and 0.8 ps at ss with doubled wire. The load is sized to favour the low end, because a standing PFD error (up to 11.8 ps in the settling runs) is a lead toward the offset. At the crossings slow and cold (ss models, −40 °C) and fast and hot at 0.665 V (ff models, 125 °C) the offset reads 28.0 and 22.3 ps. In the lock cycles `dnd` rises after `up` by at least 2.7 ps at ff and up to 15.8 ps at ss with doubled wire (`lock_margin_ps`, the least over the 11 cycles). The reset pulse misses its 25 to 40 ps budget everywhere, and the net pulse is 1.2 to 1.3 times the lead within ±10 ps, against a 20% check. The deck prints both as failures (failure notes "PFD reset pulse too long" and "PFD net pulse over its check near zero lead"). The early flop's design and its time-step runs are in the failure note "Early flop resolving a balanced input in lock".
