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

The figures below come from one whole `.ci/run` on a clean clone of this version (`signoff run signoff/qclk.toml`, 2,489 s on 8 cores), all on transistors (the schematics) unless a row names the behavioural stand-ins. The datasheet (`doc/datasheet.md`) has the block figures and the hand runs behind them. What is not met yet stands in `signoff/pending` with its reason.

| Row | Limit | tt / ss / ff, wire 1 | tt / ss / ff, wire 2 |
|---|---|---|---|
| Range low (tuning bench) | ≤ 2.4 GHz | 1.621 / 1.398 / 1.846 GHz | 1.609 / 1.388 / 1.831 GHz |
| Range high (tuning bench) | ≥ 3.6 GHz | 5.394 / 4.085 / 6.922 GHz | 5.131 / 3.925 / 6.654 GHz |
| Band overlap (tuning bench) | ≥ 10% | 75.4 / 51.2 / 83.9% | 71.3 / 30.3 / 83.2% |
| Settling run locked (stand-in ring and divider) | locks and holds | yes / yes / yes | yes / yes / stopped at 6.03 ns |
| Transistor run: count, correction | 8 every cycle, error shrinks | 8, grows to −111 ps / 8, −146 ps / stopped at 3.36 ns | 8, −70 ps / 8, −135 ps / not reached |
| `locked` (both runs) | 1 | 0 / 0 / 0 (not met) | 0 / 0 / 0 (not met) |
| Static phase error | ≤ 6 ps | 1.77 ps / not settled / no figure | not settled / not settled / no figure |
| Standing PFD error (`pfd_error_ps`, budget ±5 ps) | no row | −31.8 / −36.3 / −34.1 ps | −33.8 / −35.4 ps / no figure |
| Power, transistor run | ≤ 20 mW at tt | 0.846 mW (met) | 0.863 mW (met) |
| Reference spur (stretch) | ≤ −35 dBc | −33.8 / −29.2 dBc / no figure | −33.1 / −30.3 dBc / no figure |
| Quadrature, duty cycle | ≤ 5°, 50 ±2% | phases bench not built yet | |
| Lock time, aligned edge, bandwidth, peaking, jitter, model agreement | see the specification | loop model not built yet | |
| Logic bench, reset test, routing and slack | see the specification | not built yet | |

The planted band-order fault is caught: with the band bank's bit order reversed, the band bank bench reads its largest step 30.6 mean steps off the mean (row `band_dnl`, limit 3), against 1.3 to 2.6 for the bank as drawn.

The closed loop runs as the specification's two-run substitute, because the whole loop on transistors costs about 33 CPU-seconds per simulated nanosecond. The settling run keeps the bias, pump, replica, PFD, samplers and logic on transistors and in co-simulation, with a behavioural ring and divider fitted at the corner (`spice/behavioural/oscillator.spice`). The stand-in integrates the ring's phase, so the run can integrate with gear, which damps the kit cells' stiff internal nodes that stopped earlier runs (failure note "Loop runs stopped with timestep too small"). At ff the runs take a 2 ps step, because the PFD's flip-flops and the samplers' latches resolve nearly balanced inputs in lock and a longer step across their edges lets Newton reach NaN. The settling run measures its natural start error in a four-cycle run and then runs 48 reference cycles from a phase error of 1.25 ring periods. The transistor run then starts the whole loop from the state of a static ring run at the code that the logic drives, with its operating point solved around that state, gates on the ring's frequency against the stand-in's within 0.05%, and runs ten reference cycles (failure note "Transistor loop run started away from its lock state").

The divider switches at the crossing of ph0 and ph180, and the replica copies that stage, so the PFD's null in its block deck sits within 3.4 ps of the in-phase sampler's decision at every corner. The transistor run counts right at every corner, but its error still walks away from the start offset over the ten cycles, while the logic steps the DAC code and each step lifts the DAC's gate line (failure note "Lock on transistors: attempts"). The DAC that steers its current at the drains is the planned fix.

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

`make lock` builds everything, runs the loop bench at tt_0p70v_25c with both wire loads side by side, and writes `doc/lock_tt.png` from the wire-1 run. Each run costs about 31 CPU-minutes and took about 32 minutes of wall time in the CI run above. The settling run locks, and the plot's lower panel shows the transistor run, whose error still grows, so the bench prints `locked = 0`. The committed plot comes from the CI run above.

Run the tests:

    make check

CI runs `.ci/run`, which installs what it needs, builds everything with `make`, runs `make check`, runs `signoff run signoff/qclk.toml` whole and prints the open items.

## Run times

`.ci/run` prints the CPU of every process that it waited for, and each bench run's own share (the `cpu_min` figure that every bench prints), at its end. A clean-clone run before the last fix took 2,489 s on 8 cores and 205.8 CPU-minutes (the table), and the run of this version took 2,322 s and 194.2 CPU-minutes (tuning 29.4, loop 152.1, fault 11.8) with the same figures. The CPU varies with the load on the machine, and the loop bench stays over its share, so a 2-core machine is close to its 120 minutes.

| Bench | Runs | CPU-minutes, this version | Budget |
|---|---|---|---|
| tuning | 6 | 29.0 (4.5 to 5.4 a run) | 30 |
| loop: preset search, settling run, transistor run and checks | 6 | 162.4 (about 31 a run; ff 26.4 and ff wire 2 10.4, both stopped early) | 108 |
| fault band order (tuning at tt, ss, ff) | 3 | 13.2 | with the faults, 19 |
| install, build, tests, signoff | 1 | 1.2 | 3 |
| whole CI | | 205.8 | 200 |

A loop run at tt spends about 6 CPU-minutes on its preset search, 10 on the settling run and its start run, and 14 on the transistor part (gate run and ten-cycle run). Merging identical parallel devices in the decks that draw no mismatch cut the preset deck at tt with doubled wire from 59.1 to 38.8 CPU-seconds at the same frequency (datasheet, Merged devices).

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
