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

The figures below come from one whole `.ci/run` on a clean clone of this version (main at 4241294; the commits after it change documents, a bench helper's signature and tests only) (`signoff run signoff/qclk.toml`, 2,290 s on 8 cores), all on transistors (the schematics) unless a row names the behavioural stand-ins. The datasheet (`doc/datasheet.md`) has the block figures and the hand runs behind them. What is not met yet stands in `signoff/pending` with its reason.

| Row | Limit | tt / ss / ff, wire 1 | tt / ss / ff, wire 2 |
|---|---|---|---|
| Range low (tuning bench) | ≤ 2.4 GHz | 1.604 / 1.392 / 1.809 GHz | 1.592 / 1.382 / 1.795 GHz |
| Range high (tuning bench) | ≥ 3.6 GHz | 5.538 / 4.347 / 6.559 GHz | 5.303 / 4.163 / 6.287 GHz |
| Band overlap (tuning bench) | ≥ 10% | 78.5 / 68.8 / 81.8% | 72.4 / 60.6 / 75.9% |
| Band bank, largest step off the mean (project row) | ≤ 3 steps | 1.40 / 1.30 / 1.52 | not a row (hand runs 2.44 / 2.29 / 2.63) |
| Integral DAC DNL, 3 sigma over 30 seeds (project row, dac bench) | ≤ 2 LSB | 0.229 / 0.179 / 0.636 LSB | 0.229 / 0.179 / 0.637 LSB |
| Integral DAC one-LSB settling into 0.1 LSB (project row, dac bench) | ≤ 2.5 ns | 0.116 / 0.124 / 0.111 ns | 0.127 / 0.134 / 0.115 ns |
| Ring phase wander over a reference cycle, samplers clocked (project row, wander bench) | ≤ 1 ps | 0.803 / 0.613 / 0.646 ps | 0.827 / 0.827 / 0.867 ps |
| Settling run locked (stand-in ring and divider) | locks and holds | yes / yes / yes | yes / yes / yes |
| Transistor run: count, error over six cycles | 8 every cycle, error shrinks | 8, +30.3 to −4.8 ps / 8, +30.7 to −14.5 ps / 8, +29.5 to −10.7 ps | 8, +30.5 to −1.8 ps / 8, +30.7 to −14.3 ps / 8, +29.5 to −13.0 ps |
| Transistor run's start against the gate run's period | within 0.05% | 0.063 / 0.001 / 0.187% | 0.052 / 0.004 / 0.190% |
| `locked` (both runs) | 1 | 0 / 1 / 0 (not met) | 0 / 1 / 0 (not met) |
| Ring period with `refs` high / low, transistor run | no row | 313.03 / 313.10, 313.29 / 313.33, 313.30 / 312.98 ps | 312.88 / 313.05, 313.27 / 313.34, 313.40 / 312.95 ps |
| Static phase error | ≤ 6 ps | not settled at any corner | not settled at any corner |
| Standing PFD error (`pfd_error_ps`, budget ±5 ps) | no row | −7.8 / −18.2 / −8.1 ps | −9.9 / −9.4 / −7.2 ps |
| Power, transistor run | ≤ 20 mW at tt | 0.960 mW (met) | 0.976 mW (met) |
| Reference spur (stretch, over the transistor run's six cycles) | ≤ −35 dBc | −49.7 / −49.4 / −44.1 dBc | −49.1 / −50.0 / −42.3 dBc |
| Quadrature, duty cycle | ≤ 5°, 50 ±2% | phases bench not built yet | |
| Lock time, aligned edge, bandwidth, peaking, jitter, model agreement | see the specification | loop model not built yet | |
| Logic bench, reset test, routing and slack | see the specification | not built yet | |

The planted band-order fault is caught: with the band bank's bit order reversed, the band bank bench reads its largest step 30.6 mean steps off the mean (row `band_dnl`, limit 3), against 1.3 to 2.6 for the bank as drawn.

The closed loop runs as the specification's two-run substitute, because the whole loop on transistors costs about 33 CPU-seconds per simulated nanosecond. The settling run keeps the bias, pump, replica, PFD, samplers and logic on transistors and in co-simulation, with a behavioural ring and divider fitted at the corner (`spice/behavioural/oscillator.spice`). The stand-in integrates the ring's phase, so no state has to follow the ring's waveform. The loop and tuning decks take the kit cells with their extracted wiring resistors shorted and their wiring capacitance kept, which moves the reference buffer's delay by 0.44 ps and cuts the settling run's CPU by about a third (failure note "Kit cells' wiring networks in the loop and tuning decks"). At ff the runs take a 2 ps step, because the PFD's flip-flops and the samplers' latches resolve nearly balanced inputs in lock and a longer step across their edges lets Newton reach NaN (failure note "Loop runs stopped with timestep too small"). The settling run runs 46 reference cycles, with the reference moved by 1.25 ring periods at its third edge. The transistor run then starts the whole loop from the state of a static ring run at the code that the logic drives, with its operating point solved around that state, gates on the ring's frequency against the stand-in's within 0.05%, and runs six reference cycles (failure note "Transistor loop run started away from its lock state").

The divider switches at the crossing of ph0 and ph180, and the replica copies that stage, so the PFD's null in its block deck sits within 3.4 ps of the in-phase sampler's decision at every corner. Each ring node pair carries a second sampler clocked in antiphase, so the samplers load the ring alike in both halves of the reference cycle, and the DAC steers its current at its cells' bottoms, so no gate moves on a code change. The transistor run's error at tt now shrinks from its start offset over its six cycles, but its start check still fails (failure note "Lock on transistors: attempts"). The gears and the lock rule come with the loop model.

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

`make lock` builds everything, runs the loop bench at tt_0p70v_25c with both wire loads side by side, and writes `doc/lock_tt.png` from the wire-1 run. Each run costs about 18 CPU-minutes in the CI run above, and 12.0 in a hand run at tt with wire 1 with little else on the machine, with about as many minutes of wall time. The settling run locks, and the plot's lower panel shows the transistor run, whose error shrinks from +30 to −5 ps over its six cycles, but whose start is 0.063% off the gate run's period against 0.05%, so the bench prints `locked = 0`. The committed plot comes from the CI run above.

Run the tests:

    make check

CI runs `.ci/run`, which installs what it needs, builds everything with `make`, runs `make check`, runs `signoff run signoff/qclk.toml` whole and prints the open items.

## Run times

`.ci/run` prints the CPU of every process that it waited for, and each bench run's own share (the `cpu_min` figure that every bench prints), at its end. The clean-clone run of this version took 2,290 s on 8 cores and 198.96 CPU-minutes, just within the 200 CPU-minute budget, so a 2-core machine would need about 100 minutes of wall time against CI's 120. An earlier clean-clone run of the same code, except that its dac bench stopped at once (about 4.8 CPU-minutes less), took 173.5 CPU-minutes with the same figures to the last printed digit, so the same runs move by about 13% between CI runs here, and the margin is thin. The same deck's CPU time moves by up to 40% from run to run on this machine, and more when every core is busy (failure note "Preset search and settling run over their CPU share"): the tuning bench took 4.3 to 4.5 CPU-minutes a run alone at tt and ss and 6.9 to 7.9 in CI.

| Bench | Runs | CPU-minutes | Plan's share |
|---|---|---|---|
| tuning | 6 | 44.4 (6.9 to 7.9 a run) | 24 (4 a run) |
| loop: preset search, settling run, transistor run and checks | 6 | 137.0 (tt 19.7 and 20.1, ss 18.4 and 20.6, ff 29.0 and 29.3) | 120 (20 a run) |
| dac | 6 | 4.8 (0.71 to 0.89 a run) | 6 |
| wander | 6 | 11.5 (1.5 to 2.9 a run) | none |
| band bank | 3 | 0.04 | |
| fault band order (band bank at tt, ss, ff) | 3 | 0.04 | with the faults, 12 |
| install, build, tests, signoff | 1 | 1.1 | 3 |
| whole CI | | 198.96 | 196 with every bench of the plan |

The tuning bench is over its share in the plan's CPU table (architecture, Verification), the loop bench's ff runs are over 20 a run, and the wander and dac benches have no line there. The benches not built yet (phases 18, model 6, logic 3, flow 10 and their faults) do not fit beside today's costs, so the table must be re-costed before they land. A loop run at tt spends about 4.9 CPU-minutes on its preset search, 7.2 on the settling run and 7.3 on the transistor part (gate run and six-cycle run) in CI. At ff the settling run takes 12.9 and the transistor part 10.4, because of the 2 ps step. The settling run carries the antiphase samplers as capacitors on `refsb`, which took it from 9.4 to 4.2 CPU-minutes at tt in hand runs (failure note "Preset search and settling run over their CPU share"). The levers that brought the loop bench from 168.7 CPU-minutes before, with the runs behind each, are in the failure notes "Kit cells' wiring networks in the loop and tuning decks" and "Preset search and settling run over their CPU share". The tuning sweep starts from the bias's operating point, with the bias start-up in a short deck of its own (failure note "Tuning sweep started before the bias core").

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
