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

The figures below come from one whole `.ci/run` on a clean clone of this version (`signoff run signoff/qclk.toml`, 1,622 s on 8 cores), all on transistors (the schematics) unless a row names the behavioural stand-ins. The datasheet (`doc/datasheet.md`) has the block figures and the hand runs behind them. What is not met yet stands in `signoff/pending` with its reason.

| Row | Limit | tt / ss / ff, wire 1 | tt / ss / ff, wire 2 |
|---|---|---|---|
| Range low (tuning bench) | ≤ 2.4 GHz | 1.619 / 1.397 / 1.844 GHz | 1.607 / 1.387 / 1.828 GHz |
| Range high (tuning bench) | ≥ 3.6 GHz | 5.332 / 4.090 / 6.849 GHz | 5.124 / 3.922 / 6.666 GHz |
| Band overlap (tuning bench) | ≥ 10% | 78.1 / 51.8 / 87.0% | 62.9 / 32.0 / 79.5% |
| Band bank, largest step off the mean (project row) | ≤ 3 steps | 1.40 / 1.30 / 1.52 | not a row (hand runs 2.44 / 2.29 / 2.63) |
| Settling run locked (stand-in ring and divider) | locks and holds | yes / yes / yes | yes / yes / yes |
| Transistor run: count, correction | 8 every cycle, error shrinks | 8, grows to −86 ps / 8, −108 ps / 8, −122 ps | 8, −91 ps / 8, −97 ps / 8, −123 ps |
| `locked` (both runs) | 1 | 0 / 0 / 0 (not met) | 0 / 0 / 0 (not met) |
| Static phase error | ≤ 6 ps | not settled at any corner | not settled at any corner |
| Standing PFD error (`pfd_error_ps`, budget ±5 ps) | no row | −6.0 / −9.8 / −8.8 ps | −7.1 / −11.8 / −11.1 ps |
| Power, transistor run | ≤ 20 mW at tt | 0.890 mW (met) | 0.905 mW (met) |
| Reference spur (stretch, over the transistor run's six cycles) | ≤ −35 dBc | −30.1 / −28.6 / −26.6 dBc | −30.6 / −29.5 / −26.9 dBc |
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

`make lock` builds everything, runs the loop bench at tt_0p70v_25c with both wire loads side by side, and writes `doc/lock_tt.png` from the wire-1 run. Each run costs about 15 CPU-minutes in the CI run above, and 14.2 in a hand run at tt with wire 1 beside four other runs, with about as many minutes of wall time. The settling run locks, and the plot's lower panel shows the transistor run, whose error still grows, so the bench prints `locked = 0`. The committed plot comes from the CI run above.

Run the tests:

    make check

CI runs `.ci/run`, which installs what it needs, builds everything with `make`, runs `make check`, runs `signoff run signoff/qclk.toml` whole and prints the open items.

## Run times

`.ci/run` prints the CPU of every process that it waited for, and each bench run's own share (the `cpu_min` figure that every bench prints), at its end. The clean-clone run of this version took 1,622 s on 8 cores and 128.8 CPU-minutes, within the 200 CPU-minute budget, so a 2-core machine would finish it in a little over an hour. The same deck's CPU time moves by up to 40% from run to run on this machine (failure note "Preset search and settling run over their CPU share"). A clean-clone run of the version before one refactor of the netlist reduction, with the same figures to the last printed digit, took 134.7 CPU-minutes with the loop bench at 107.3, and one before the last two levers (no direct operating-point solve in the preset runs, a 46-cycle settling run) took 144.4 with the loop bench at 114.6.

| Bench | Runs | CPU-minutes | Budget |
|---|---|---|---|
| tuning | 6 | 25.5 (4.1 to 4.5 a run) | 30 |
| loop: preset search, settling run, transistor run and checks | 6 | 102.3 (tt 15.0 and 14.5, ss 13.8 and 14.2, ff 22.7 and 22.3) | 108 |
| band bank | 3 | 0.05 | |
| fault band order (band bank at tt, ss, ff) | 3 | 0.05 | with the faults, 19 |
| install, build, tests, signoff | 1 | 0.9 | 3 |
| whole CI | | 128.8 | 200 |

A loop run at tt spends about 3.8 CPU-minutes on its preset search, 5.3 on the settling run and 5.6 on the transistor part (gate run and six-cycle run) in CI. At ff the settling run takes 9.6 and the transistor part 8.3, because of the 2 ps step, so the ff runs take 22 to 23 CPU-minutes where tt and ss take 14 to 15. The levers that brought the loop bench from 168.7 CPU-minutes to this figure, with the runs behind each, are in the failure notes "Kit cells' wiring networks in the loop and tuning decks" and "Preset search and settling run over their CPU share". The tuning sweep starts from the bias's operating point, with the bias start-up in a short deck of its own (failure note "Tuning sweep started before the bias core").

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic per leaf block, the project's symbols, netlist finishing |
| spice/ | the ring, the analog top, the logic's co-simulation wrapper and the behavioural stand-ins |
| rtl/ | the logic in SystemVerilog (see `rtl/README.md`) |
| benches/ | bench scripts for signoff, block decks and the measurement code |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest for the measurement code, test inputs and planted faults |
| doc/ | datasheet, design review table, failure notes and plots |
