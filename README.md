# jessamine-qclk

jessamine-qclk is a quadrature clock PLL for the base die of a wide stacked-memory interface. It multiplies a 400 MHz reference by N = 6, 7, 8 or 9 and delivers 2.4 to 3.6 GHz in four phases (0°, 90°, 180°, 270°) to the DDR data and strobe paths. It is a pre-layout design on the ASAP7 low-threshold FinFETs at 0.7 V ±5% and −40 to 125 °C.

The loop is hybrid. A flop-based PFD and a current-steering charge pump correct the ring's phase within each reference cycle (the proportional path). A quadrature-sampling phase quantizer steps a digital accumulator that drives the ring's current DAC (the integral path). Its window flop hands the accumulator over from the PFD's early bit to the in-phase bit only on the aligned ring edge.

## Block diagram

```
ref ─┬──────────────────────────────► sampler I (ring 0°/180°)   ── i_bit ──┐
     ├──────────────────────────────► sampler Q (ring 90°/270°)  ── q_bit ──┤
     ├──────────────────────────────► sampler W (win/winb)       ── w_bit ──┤
     └─► replica ─► pfd ◄── div_out ◄── divider ◄── ring 0°, 180°           ├─► logic (SystemVerilog, ref clock)
                    │  └── early ──────────────────────────────────────────┤    sequencer, searches, lock and
                    ▼ up/dn                                                │    loss of lock, accumulator with
               chargepump ── vp ──► ring_source ──┐                          │    sigma-delta, handover, registers
                                                   ├─► vring ─► ring ─► outbuf x4 ─► clk0..clk270 (20 fF each)
               idac ◄── dac code ───────────────────┘   4 x ring_stage with band bank ◄── band[4:0]
               ring_source ◄── coarse[1:0], kick ◄────────────────────────────┘
bias (beta multiplier, start-up, filtered vbpf for the ring currents) ─► chargepump, ring_source, idac
```

## Results

The rows marked "at 96518ed" come from that version's hand runs (`signoff sim signoff/qclk.toml BENCH --corner CORNER --at wire=W -j 1`, the crossings with `--at temp=T --at vdd=V`), since that version changed the ring source's coarse steps (failure note "Lowest setting too fast with fast devices at 125 °C"). The other figures below come from a whole `.ci/run` on a clean clone of main at 3298fa0 (`signoff run signoff/qclk.toml`, 1,482 s on 8 cores). The clean-clone run of the commit before it (472465b) printed the same figures to the last digit for every bench but the tuning bench, whose sweep that commit changed. All figures are on transistors (the schematics) unless a row names the behavioural stand-ins or the loop model. The datasheet (`doc/datasheet.md`) has the block figures and the hand runs behind them. What is not met yet stands in `signoff/pending` with its reason.

| Row | Limit | tt / ss / ff, wire 1 | tt / ss / ff, wire 2 |
|---|---|---|---|
| Range low (tuning bench, at 96518ed) | ≤ 2.4 GHz | 1.318 / 1.177 / 1.458 GHz | 1.308 / 1.169 / 1.447 GHz |
| Range high (tuning bench, at 96518ed) | ≥ 3.6 GHz | 5.305 / 4.254 / 6.121 GHz | 5.066 / 4.063 / 5.888 GHz |
| Range low with ff models at 125 °C, 0.735 V and 0.665 V (project row `range_low_fast_hot`, at 96518ed) | ≤ 2.4 GHz | 2.180 and 2.000 GHz (2.615 and 2.400 GHz on the previous coarse steps) | not a row |
| Range high with ss models at −40 °C (project row `range_high_slow_cold`, at 96518ed) | ≥ 3.6 GHz | 3.978 GHz | not a row |
| Searches' landing: least distance from 2.4 to 3.6 GHz to the ends of the landed band's DAC range (project rows `search_lands`, at 96518ed) | ≥ 0% | 8.65 / 6.07 / 9.81%; 7.13% and 8.31% fast and hot, 9.99% slow and cold | 7.06 / 5.54 / 7.86% |
| Band overlap (tuning bench, at 96518ed) | ≥ 10% | 79.2 / 73.8 / 82.2% | 74.2 / 66.0 / 75.1% |
| Band bank, largest step off the mean (project row) | ≤ 3 steps | 1.40 / 1.30 / 1.52 | not a row (hand runs 2.44 / 2.29 / 2.63) |
| Integral DAC DNL, 3 sigma over 30 seeds (project row, dac bench, at 96518ed) | ≤ 2 LSB | 0.302 / 0.193 / 0.661 LSB | 0.302 / 0.193 / 0.659 LSB |
| Integral DAC one-LSB settling into 0.1 LSB (project row, dac bench, at 96518ed) | ≤ 2.5 ns | 0.115 / 0.122 / 0.109 ns | 0.128 / 0.126 / 0.111 ns |
| Ring phase wander over a reference cycle, samplers clocked (project row, wander bench, hand runs of this version's wander deck) | ≤ 1 ps | 0.693 / 0.512 / 0.651 ps | 0.750 / 0.708 / 0.462 ps |
| Bandwidth (model bench, at 96518ed) | 12 to 30 MHz | 21.02 / 14.53 / 24.31 MHz | 20.91 / 13.90 / 24.14 MHz |
| Peaking (model bench, at 96518ed) | ≤ 2 dB | 0.28 / 0.40 / 0.23 dB | 0.29 / 0.41 / 0.23 dB |
| Loop gain g per reference cycle (model bench, at 96518ed) | no row, plan 0.19 to 0.33 | 0.276 / 0.197 / 0.312 | 0.274 / 0.189 / 0.310 |
| Gear descent to \|e\| < 2 ps, worst of 64 phases and ±40 LSB (project row, model bench, at 96518ed) | ≤ 160 cycles | 80 / 103 / 77 | 81 / 104 / 77 |
| Mean error over the 32 cycles before lock rises, 2 ps sampler noise (project row, model bench, at 96518ed) | ≤ 6 ps | 2.21 / 4.55 / 2.63 ps | 2.29 / 4.75 / 2.65 ps |
| Settling run locked (stand-in ring and divider), length | locks and holds | yes, 61 / yes, 71 / yes, 56 cycles | yes, 59 / yes, 73 / yes, 56 cycles |
| Transistor run: count, error over the ten counted cycles | 8 every cycle | 8, +31.9 to −6.5 ps / 8, +33.7 to −5.0 ps / 8, +31.2 to −4.4 ps | 8, +31.6 to −7.9 ps / 8, +33.1 to −5.5 ps / 8, +30.5 to −6.2 ps |
| First counted cycle against the later ones: UP after `refs`, DN after the ring's edge | within 2 ps | +0.48, −1.14 / +0.34, −1.33 / +0.49, −0.72 ps | +0.42, −1.24 / +0.31, −1.36 / +0.47, −0.74 ps |
| Transistor run's start against the gate run's period | within 0.05% | −0.001 / −0.003 / −0.004% | −0.001 / −0.004 / −0.009% |
| `locked` (both runs) | 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| Static phase error: decision delay, three sigma of the offset and the model's mean in lock | ≤ 6 ps | 4.23 / 3.85 / 3.66 ps | 4.97 / 4.97 / 4.07 ps |
| In-phase sampler's decision delay (part of the row above, budget 2 ps) | no row | 2.22 / 1.47 / 1.74 ps | 3.11 / 2.80 / 2.27 ps |
| Ten-cycle settled value, the proportional path's null (printed for diagnosis) | no row | −8.3 / −8.6 / −6.0 ps | −10.1 / −9.4 / −7.9 ps |
| PFD's balance against the sampler, transistor run (budget ±5 ps) | no row | −4.7 / −4.6 / −4.8 ps | −5.8 / −6.5 / −5.3 ps |
| Model agreement with the transistor run | ≤ 20% | 3.6 / 9.4 / 8.5% | 4.6 / 5.6 / 8.8% |
| Power, transistor run | ≤ 20 mW at tt | 0.999 mW | 1.013 mW |
| Reference spur (stretch, over the transistor run's eleven cycles) | ≤ −35 dBc | −47.53 / −48.48 / −47.73 dBc | −47.57 / −49.84 / −47.65 dBc |
| Quadrature, duty cycle (phases bench, 30 seeds, hand runs at fe4bec2) | ≤ 5°, 50 ±2% | 7.69° 2.83% / 12.54° 5.88% / 6.36° 2.71%, missed | 8.01° 2.96% / 12.85° 5.91% / 6.61° 2.84%, missed |
| Random jitter, an estimate from simulated sensitivities and device noise (model bench, at 96518ed) | ≤ 5 ps rms, 1 to 200 MHz | 3.69 / 2.41 / 3.82 ps | 3.69 / 2.39 / 3.80 ps |
| Lock time, aligned edge | see the specification | real-number SV model not built yet | |
| Logic bench, reset test, routing and slack | see the specification | not built yet | |

The planted faults are caught. With the band bank's bit order reversed, the band bank bench reads its largest step 30.6 mean steps off the mean (row `band_dnl`, limit 3), against 1.3 to 2.6 for the bank as drawn. With the charge pump's mirror ratio slipped, the pump carries 0.41 to 0.43 of its current and the model bench's bandwidth falls below 12 MHz (row `bandwidth`).

The closed loop runs as the specification's two-run substitute, because the whole loop on transistors costs about 33 CPU-seconds per simulated nanosecond. The settling run keeps the bias, pump, replica, PFD, samplers and logic on transistors and in co-simulation, with a behavioural ring and divider fitted at the corner (`spice/behavioural/oscillator.spice`). The stand-in integrates the ring's phase, so no state has to follow the ring's waveform. The loop and tuning decks take the kit cells with their extracted wiring resistors shorted and their wiring capacitance kept, which moves the reference buffer's delay by 0.44 ps and cuts the settling run's CPU by about a third (failure note "Kit cells' wiring networks in the loop and tuning decks"). At ff the preset, gate and transistor runs take a 3 ps step, because a 4 ps step across the running divider's flip-flops lets Newton reach NaN, and the transistor run holds about 1.9 ps around every reference edge, where the PFD's flip-flops and the samplers' latches resolve nearly balanced inputs in lock (failure note "Loop runs stopped with timestep too small"). The settling run holds a short step only in windows around the reference and divider edges (failure note "Settling run too costly for a 100-cycle length"). The reference moves by 1.25 ring periods at its third edge, and the run lasts as long as the loop model's descent from that step at the corner, plus 4 cycles. The transistor run then starts the whole loop from the state of a static ring run at the code that the logic drives, in lock at the tracking gear with the settling run's accumulator fraction and sigma-delta state, with its operating point solved around that state, gates on the ring's frequency against the stand-in's within 0.05%, and runs one uncounted reference edge and ten counted cycles (failure note "Transistor loop run started away from its lock state").

The divider switches at the crossing of ph0 and ph180, and the replica copies that stage, so the PFD's null in its block deck sits within 3.4 ps of the in-phase sampler's decision at every corner. Each ring node pair carries a second sampler clocked in antiphase, so the samplers load the ring alike in both halves of the reference cycle, and the DAC steers its current at its cells' bottoms, so no gate moves on a code change. The loop model (`model/`) follows the loop one reference cycle at a time, with the logic's accumulator, sigma-delta, gears and handover, and takes its parameters from the model bench's own block runs at the corner (datasheet, section "Loop model"). The gear schedule was chosen on it: the gear drops one step at each sign change of i_bit between aligned cycles, and lock is counted only at the tracking gear. The loop bench puts the model beside its settling run and its transistor run (datasheet, section "Closed loop").

## Getting started

You need the tools below on your PATH and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off command and is required. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Tool | Used for |
|---|---|
| signoff | sign-off of every row of the specification |
| ngspice 45 with OSDI and XSPICE | every analog bench and the closed loop |
| xschem | netlisting the leaf cells |
| Verilator (through ngspice's `vlnggen`) | the logic in co-simulation |
| Python 3.11 with numpy, pytest and matplotlib | bench scripts, measurements and plots |

Set up and run the main job, a closed-loop run at the typical corner with its plot:

    python3 -m pip install -r requirements.txt
    make lock

`make lock` builds everything and runs the loop bench at tt_0p70v_25c with wire 1 through `signoff sim`. While it runs it prints one line a stage (model parameters, preset search, settling run, gate run, transistor run, the sampler's static phase) with the CPU used so far, and the bench's whole log is in `build/signoff/lock/spec/loop/tt_0p70v_25c_wire_1.0/command.log`. At its end it prints signoff's verdict on every row of the bench, met or missed with its figure, writes the plot to `build/lock_tt.png` and prints the bench's `locked` line. `signoff sim` judges every row of the bench on its one run, the rows named `_wire2` too; `signoff run` judges those on runs with the wire loads doubled. A missed row does not stop it; a run that ends without a `locked` line fails. On a fresh clone of 3298fa0 with an empty HOME it ran 11.4 CPU-minutes in the bench (14.1 on a fresh clone of 4675258, before this version's CPU cuts), with about as many minutes of wall time, printed `locked = 1` and met every row of the bench. The plot's upper panel shows the settling run from its step with the loop model beside it, and its lower panel the ten-cycle transistor run with the model started from the same state. `make lock-plot` draws the plot into `doc/lock_tt.png` from the lock run's folder, or from the run folder that `LOCK_RUN` names. The committed plot comes from the CI run above at 3298fa0, at tt with wire 1 (`make lock-plot LOCK_RUN=build/signoff/qclk/spec/loop/tt_0p70v_25c` in that clone).

Run the tests:

    make check

CI runs `.ci/run`, which installs what it needs, builds everything with `make`, runs `make check`, runs `signoff run signoff/qclk.toml` whole and prints the open items.

## Run times

`.ci/run` prints the CPU of every process that it waited for, and each bench run's own share (the `cpu_min` figure that every bench prints), at its end. The plan's table (architecture, Verification) leaves the benches built so far 132 CPU-minutes with their faults, build and tests. Four clean-clone runs of this issue's versions, each alone on the machine's 8 cores, printed:

| Bench | Runs | Plan's share | fab3dd4 | b7a12fa | 472465b | 3298fa0 (this version) |
|---|---|---|---|---|---|---|
| tuning | 6 | 18 (3 a run) | 31.54 (4.98 to 5.56) | 24.71 (3.89 to 4.39) | 26.57 (4.08 to 5.10) | 23.41 (3.48 to 4.37) |
| loop | 6 | 96 (16 a run) | 97.28 (14.24 to 19.01) | 95.72 (14.15 to 18.75) | 96.82 (13.98 to 19.46) | 109.78 (16.53 to 20.76) |
| model | 6 | 15 (2.5 a run) | 2.08 | 2.04 | 1.82 | 1.74 |
| dac | 6 | 5 (0.8 a run) | 3.40 | 3.75 | 2.93 | 3.72 |
| wander | 6 | 6 (1 a run) | 6.09 (0.77 to 1.31) | 5.91 (0.79 to 1.30) | 5.46 (0.69 to 1.23) | 5.87 (0.82 to 1.24) |
| band bank | 3 | with its fault | 0.04 | 0.04 | 0.04 | 0.05 |
| faults: band order (band bank), pump mirror (model bench), at tt, ss, ff | 3 + 3 | 8 with the faults to come | 0.81 | 0.82 | 0.73 | 0.72 |
| install, build, tests, signoff, scripts | 1 | 3 | 0.76 | 0.81 | 0.83 | 0.82 |
| whole CI | | 132 for the benches built | 141.99 | 133.80 | 135.20 | 146.11 |
| wall time | | | 1,412 s | 1,351 s | 1,427 s | 1,482 s |

A fifth run, at 0ea3b73, which changed documents only, printed the same figures and 135.55 CPU-minutes (loop 101.37, tuning 22.21). The versions at 472465b and 3298fa0 differ only in the tuning bench's sweep: the loop, model, dac and wander benches printed the same figures to the last digit in both runs, and the loop bench took 96.82 and 109.78 CPU-minutes for the same work, 13% apart. The same 30 ns cut of the tuning sweep took 35 CPU-seconds alone on this machine, 48 on average as four copies ran side by side and 55 as eight did, so a CI run, which keeps every core busy, pays about 1.5 times a deck's own CPU, and the machine's other tenants move it by 10% or more from run to run (failure note "Tuning bench over its CPU budget", section "Third pass"). The built benches are therefore not within 132 with any margin: `ci-cpu` stays in `signoff/pending`. What this issue took off, measured alone or side by side on the same load:

| Cut | Bench | Figure kept | CPU |
|---|---|---|---|
| sampler without its output latch where the clock is held, KLU, only the read vectors | tuning | rows the same to the last digit at tt, within 0.01% at ss and ff | 3.75 to 3.09 CPU-minutes at tt, alone |
| output buffers' first stage with the second stage's load | tuning | windows +0.022% on average at tt; fmax at ff moved 0.6 and 1.7% (one window above 6 GHz) | 3.09 to 2.55 at tt, alone |
| KLU and read vectors in the preset runs (the whole sampler cell, since their partners' clock is released) | loop | every row the same at tt, ss and ff | ring runs 71.5 to 47.8 CPU-seconds at tt, alone |
| KLU in the gate run | loop | gate errors the same, model error within 0.01 points | 38 and 49 CPU-seconds at ss and ff with two runs on the machine, against 61 and 68 in the CI run at b7a12fa |
| held sampler, KLU and read vectors in the model's ring run; held sampler and read vectors in the dac's | model, dac | figures the same to the last digit | 0.22 to 0.24 (model) and 0.37 to 0.38 (dac) CPU-minutes a run with three to six runs on the machine, against 0.30 to 0.36 and 0.54 to 0.70 in the CI run at b7a12fa; the CI totals above do not show the dac's cut |
| KLU and read vectors | wander | figures the same to the last digit | 0.56 to 0.83 CPU-minutes a run with three runs on the machine, against 0.79 to 1.30 in the CI run at b7a12fa; the CI totals above do not show it |
| preset logic libraries compiled without optimisation | loop | the same library | 12.6 to 8.8 CPU-seconds of `vlnggen` a build, two a run |

The tuning bench still takes more than its 3 a run in CI, and the fast corner's loop runs more than 16, where the transistor run (418 to 555 CPU-seconds in the last two CI runs) and the settling run (7.1 to 7.7 CPU-seconds a cycle) are held to short steps by the kit's flip-flops (failure note "Loop runs stopped with timestep too small"). By the load figures above, a 2-core machine, with less of the load's penalty, would need about 55 to 75 minutes of wall time for these totals against CI's 120; no 2-core run was made.

### Tuning runs at the crossings

The project rows `range_low_fast_hot`, `range_high_slow_cold` and the `search_lands` rows at the crossings run the tuning bench three more times in CI: ff models at 125 °C with 0.735 V and with 0.665 V, and ss models at −40 °C. Their hand runs at 96518ed took 1.97, 2.15 and 2.96 CPU-minutes, and the six runs at the CI corners took 2.38 to 2.52 CPU-minutes each, with about a dozen other simulations on the machine. The tuning bench therefore runs nine times, against the six that the plan's share of 18 CPU-minutes covers.

### Phases bench and noise budget

The phases bench and the model bench's noise budget come with the version after fc66157, whose clean-clone CI run printed 132.25 CPU-minutes (loop 97.62, tuning 21.77, wander 5.52, dac 3.44, model 1.95, faults 1.00, install, build and tests 0.91). The plan's table gives the phases bench 18 CPU-minutes (3 a run), which brings the share of the benches built to 150, and the model bench 15 (2.5 a run) with lock from enable still to come. Their hand runs, each with one or two other simulations on the machine, took:

| Bench | Runs | Plan's share | Hand runs, CPU-minutes a run | Runs named |
|---|---|---|---|---|
| phases | 6 | 18 (3 a run) | 2.92 / 2.78 / 3.29 at tt / ss / ff with wire 1, 3.22 / 2.86 / 3.87 with wire 2, 18.94 in all | `signoff sim signoff/qclk.toml phases --corner C --at wire=W -j 1` at fe4bec2 (ss at 56608c5) |
| model, with the noise budget | 6 | 15 (2.5 a run) | 1.55 to 1.68, 9.84 in all | the model bench's hand run at fda8a2e (datasheet, section "Random jitter") |
| fault: pump mirror (model bench) | 3 | with the faults | about 1.6 a corner, the noise budget included | not run by hand |

The noise budget adds about 1.3 CPU-minutes to every model bench run, and so to each of the pump mirror fault's three runs. The clean-clone CI run of this version prints each bench's share at its end, and the issue's closing note records it. `phases-cpu` and `ci-cpu` stay in `signoff/pending` until a clean-clone run shows them within their shares.

### Hand runs of the CPU cuts

The runs below are hand runs of this branch against its first commit (aaaec52), each `signoff sim signoff/qclk.toml BENCH --corner CORNER --at wire=1 -j 1` with `TUNING_JOBS=1`, on this machine while 5 to 10 other ngspice runs shared it. The CPU of one deck moved by up to a third with that load, so the pairs that ran side by side, at the load given, are the fairest comparison. The loop bench's parts are the figures that it prints (`preset_search_cpu_min` is the search alone, `presets_cpu_min` adds the model's block runs).

| Bench, corner, wire 1 | Before: CPU-minutes (load) | After: CPU-minutes (load) | Parts, before and after | Figures, before and after |
|---|---|---|---|---|
| loop, tt | 14.25 (6) and 15.45 (7 to 8) | 12.04 (6), side by side with the first; 12.19 (8) with the final search | search and model 4.44 and 1.69; settling run 4.03 and 4.12 CPU-s a cycle over 62 cycles; gate 32 and 36 s; transistor run 290 and 322 s | locked 1 and 1; final code 498 and 498; static phase error 12.645 and 12.647 ps; model error 28.71 and 28.62%; power 0.9504 and 0.9504 mW; spur −46.93 and −46.93 dBc; gate error −0.0029 and −0.0086% |
| loop, ss | 14.31 (7 to 8) | 13.44 (4 to 10) | search and model 3.72 and 1.91; settling run 3.86 and 4.02 CPU-s a cycle over 76 cycles; gate 34 and 37 s; transistor run 292 and 332 s | locked 1 and 1; final code 361 and 362; static phase error 33.19 and 31.99 ps; model error 79.14 and 86.29%; power 0.8219 and 0.8219 mW; spur −45.97 and −46.90 dBc; gate error −0.0283 and −0.0275% |
| loop, ff | 19.53 (7 to 8) | 15.40 (8 to 10) | search and model 3.67 and 2.37; settling run 5.76 CPU-s a cycle over 54 cycles and 5.43 over 59; gate 54 and 49 s; transistor run 566 and 388 s | locked 1 and 1; final code 651 and 650; static phase error 6.73 and 8.64 ps; model error 27.82 and 24.83%; power 1.1001 and 1.1003 mW; spur −49.05 and −48.28 dBc; gate error +0.0303 and −0.0081% |

With the machine loaded, the loop bench now takes about 12 CPU-minutes a run at tt and ss and 15 at ff, where it took 14 and 19.5. The preset search takes 1.5 to 2.1 CPU-minutes (failure note "Preset search over its CPU share") and the transistor run at ff two thirds of its former CPU (failure note "Loop runs stopped with timestep too small"). The ss run's model error moves by 7 points, and the ff run's static phase error by 1.9 ps. Both follow the transistor run's start code, and at ff the settling run ended one code lower. The settling run is unchanged (failure note "Settling run too costly for a 100-cycle length", section "Cost a cycle, second pass"). The tuning and wander benches are in the next section. Scaled to the clean-clone CI run at aaaec52, the built benches would take about 185 CPU-minutes against the 132 that the plan leaves them, with the loop bench at about 119 against 96, so `ci-cpu` stays open.

### Hand runs of the tuning and wander cuts

The runs below are hand runs of the commit before these cuts (80957f5) and of the cuts (tuning at b1f5b24, wander at 0cf8868), each `signoff sim signoff/qclk.toml BENCH --corner CORNER --at wire=W -j 1` with `TUNING_JOBS=1`. Three of them ran side by side at a time, beside 3 to 5 ngspice runs of another bench. The dac bench shares only the tuning bench's deck and drivers, which the cuts leave as they were, and it read the same figures to the last digit.

| Bench, corner, wire | CPU-minutes, before and after | Figures, before and after |
|---|---|---|
| tuning, tt, 1 | 4.66, 4.14 | fmin 1.6238 and 1.6238 GHz, fmax 5.5861 and 5.5921 GHz, overlap 76.22 and 77.97% |
| tuning, ss, 1 | 4.37, 4.10 | fmin 1.4199 and 1.4200 GHz, fmax 4.4150 and 4.3986 GHz, overlap 72.02 and 71.11% |
| tuning, ff, 1 | 4.79 to a stop with NaN at 159.26 ns, 4.34 | none before; fmin 1.8268 GHz, fmax 6.5319 GHz, overlap 80.34% |
| tuning, tt, 2 | 4.79, 4.11 | fmin 1.6117 and 1.6117 GHz, fmax 5.3510 and 5.3451 GHz, overlap 70.88 and 73.95% |
| tuning, ss, 2 | 4.76, 4.22 | fmin 1.4100 and 1.4101 GHz, fmax 4.2156 and 4.2288 GHz, overlap 62.98 and 62.28% |
| tuning, ff, 2 | 4.99, 4.27 | fmin 1.8125 and 1.8124 GHz, fmax 6.2617 and 6.2039 GHz, overlap 73.51 and 75.81% |
| wander, tt, 1 | 1.03, 0.76 | ring_wander 0.735 and 0.688 ps |
| wander, ss, 1 | 0.85, 0.70 | ring_wander 0.738 and 0.620 ps |
| wander, ff, 1 | 1.60, 1.22 | ring_wander 0.660 and 0.641 ps |
| wander, tt, 2 | 1.10, 0.72 | ring_wander 0.732 and 0.752 ps |
| wander, ss, 2 | 0.98, 0.70 | ring_wander 0.709 and 0.709 ps |
| wander, ff, 2 | 1.68, 1.28 | ring_wander 0.558 and 0.473 ps |
| dac, tt / ss / ff, 1 | 0.47 / 0.40 / 0.43, 0.47 / 0.50 / 0.49 | dac_dnl 0.227 / 0.169 / 0.627 LSB and dac_settle_lsb 0.115 / 0.124 / 0.111 ns, the same before and after |
| dac, tt / ss / ff, 2 | not run before, 0.48 / 0.50 / 0.58 | dac_dnl 0.228 / 0.169 / 0.627 LSB, dac_settle_lsb 0.126 / 0.133 / 0.117 ns |

The tuning bench takes 4.1 to 4.3 CPU-minutes a run with the machine loaded, 10 to 15% less than before, and now reaches its end at ff, where it stopped with NaN before (failure note "Tuning sweep stopped with NaN at the fast corner"). Its sweep is 12 to 15% shorter: band ends by process, settling by the band bit that a switch flips, and shorter waits after switches at DAC zero (failure note "Tuning sweep over its CPU share, and full-scale passes read before the DAC recovered", section "Second pass"). Its CPU follows the simulated time at any step from 10 to 20 ps, so a sweep that counts whole periods of every window cannot reach the plan's 3 CPU-minutes a run. Single windows read with about 0.3% of noise at the 15 ps step, and fmin, fmax and the overlap moved within that.

The wander bench takes 0.70 to 0.76 CPU-minutes a run at tt and ss and 1.2 to 1.3 at ff, where the samplers' decisions need a step of 2 ps or less. It now starts the band bank's off nodes at their running level, so the ring no longer drifts for its first nanoseconds, and its run is 6.6 ns long in place of 9.2 ns (failure note "Wander bench over its CPU share", section "Second pass"). Its figure depends on where the ring's crossings fall against the samplers' clock edges, which the open-loop ring sets by the time from its start to the first edge. At tt, moving the first edge by 10 and 20 ps read 0.530 and 0.846 ps against 0.698 ps, so the figures before and after are samples of the same spread.

### Loop bench after the merge

The merged design was run first at every corner and wire load, and two faults were mended before any CPU work: the ff transistor run's pacer refused the uncounted first edge (failure note "Transistor run's pacer refused the uncounted edge at ff"), and at ss with doubled wire the preset fit drifted from its start level, so the gate run failed (failure note "Preset fit drifting from its start level at ss with doubled wire"). Three cuts followed (failure note "Loop bench over 13 CPU-minutes a run after the merge"): every sampler decision run after the first starts from the first run's operating point, the pacer's reference windows end by process (300 ps after a rising edge at tt, 260 ps at ff, and 200 ps after a falling edge at ff), and the settling run ends 4 cycles past the model's descent in place of 8.

Hand runs (`signoff sim signoff/qclk.toml loop --corner CORNER --at wire=W -j 1` with `TUNING_JOBS=1`), the mended merge at bca895d and this version side by side with the same load on the machine:

| Bench, corner, wire 1 | Before | After | Parts, before and after | Figures, before and after |
|---|---|---|---|---|
| loop, tt | 13.19 | 12.89 | settling run 3.73 and 3.70 CPU-s a cycle over 65 and 61 cycles; sampler part 1.05 and 0.97 min; transistor run 307 and 308 s | locked 1 and 1; static phase error 4.21 and 4.23 ps; model error 4.14 and 3.64%; power 0.999 and 0.999 mW; spur −48.0 and −47.5 dBc |
| loop, ff | 18.15 | 17.05 | settling run 6.30 and 5.78 CPU-s a cycle over 60 and 56 cycles; sampler part 1.26 and 1.22 min; transistor run 455 and 449 s | locked 1 and 1; static phase error 3.66 and 3.66 ps; model error 7.17 and 8.54%; power 1.172 and 1.171 mW; spur −47.6 and −47.7 dBc |

Every corner and wire load, before (the merged design at 80957f5 at tt and ss, with the pacer mended at ff and the start level mended at ss with doubled wire) and after, four to seven other runs on the machine:

| Corner, wire | CPU-minutes, before and after | Static phase error | Model error | Power, spur | `locked` |
|---|---|---|---|---|---|
| tt, 1 | 13.01, 13.17 | 4.23, 4.23 ps | 4.14, 3.64% | 0.999, 0.999 mW; −47.4, −47.5 dBc | 1, 1 |
| ss, 1 | 12.97, 12.95 | 3.85, 3.85 ps | 13.82, 9.41% | 0.860, 0.860 mW; −49.1, −48.5 dBc | 1, 1 |
| ff, 1 | 18.19, 16.49 | 3.66, 3.66 ps | 8.95, 8.54% | 1.171, 1.171 mW; −47.7, −47.7 dBc | 1, 1 |
| tt, 2 | 12.25, 12.14 | 4.97, 4.97 ps | 6.95, 4.59% | 1.013, 1.013 mW; −47.9, −47.6 dBc | 1, 1 |
| ss, 2 | 13.25, 13.34 | 4.98, 4.97 ps | 6.91, 5.58% | 0.868, 0.868 mW; −49.7, −49.8 dBc | 1, 1 |
| ff, 2 | 18.33, 16.15 | 4.03, 4.07 ps | 12.26, 8.84% | 1.188, 1.188 mW; −47.9, −47.6 dBc | 1, 1 |

Side by side the cuts took 0.30 CPU-minutes off the run at tt and 1.10 at ff. Across the six runs the two columns differ by less than the 10% that the machine's load moves a run, except at ff. The loop bench now takes about 13 CPU-minutes a run at tt and ss and 16 to 17 at ff. The fast corner's transistor run (435 to 455 CPU-s) and settling run (5.4 to 5.8 CPU-s a cycle) are held to their steps by the kit's flip-flops (failure note "Loop runs stopped with timestep too small"), so ff stays over 13.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic per leaf block, the project's symbols, netlist finishing |
| spice/ | the ring, the analog top, the logic's co-simulation wrapper and the behavioural stand-ins |
| rtl/ | the logic in SystemVerilog (see `rtl/README.md`) |
| model/ | the per-cycle loop model in Python (`python3 -m model` prints the gear schedule's figures) |
| benches/ | bench scripts for signoff, block decks and the measurement code |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code, test inputs and planted faults |
| doc/ | datasheet, design review table, failure notes and plots |
