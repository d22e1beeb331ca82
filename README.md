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

This is the first closed loop on transistors. Each figure names its run and whether it comes from transistors (the schematic) or from the behavioural stand-ins. The datasheet (`doc/datasheet.md`) has the block figures. What is not met yet stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Range low, tt / ss / ff (wire 1; wire 2) | ≤ 2.4 GHz | 1.621 / 1.398 / 1.846 GHz; 1.609 / 1.388 / 1.831 GHz | transistors, `signoff sim` of the tuning bench |
| Range high, same corners | ≥ 3.6 GHz | 5.395 / 4.085 / 6.870 GHz; 5.131 / 3.925 / 6.653 GHz | same runs |
| Band overlap, same corners | ≥ 10% | 76.1 / 51.0 / 83.9%; 72.1 / 30.4 / 82.2% | same runs |
| Lock, ss_0p665v_125c | locks and holds | settling run locked (W inside, q_bit 0 over the last 32 cycles, error −8 to −20 ps) | settling run: behavioural ring and divider, PFD, pump, replica, samplers and logic on transistors and in co-simulation; CI's clean-clone run |
| Lock, tt_0p70v_25c wire 2 | locks and holds | settling run locked (error −18 ps); transistor run `locked = 0` (ring starts 9% slow) | same, CI's clean-clone run |
| Lock, ss_0p665v_125c wire 2 | locks and holds | `locked = 1`: settling run locked, transistor run counts 8 and corrects 38 ps to −2 ps | same, CI's clean-clone run |
| Static phase error, tt wire 2 | ≤ 6 ps | 14.4 ps (not met) | settling run, CI's clean-clone run |
| Power, tt wire 2 | ≤ 20 mW | 0.86 mW | transistor run, CI's clean-clone run |
| Reference spur, ss / ss wire 2 | ≤ −35 dBc (stretch) | −28.3 / −37.9 dBc | transistor run, CI's clean-clone run |
| Lock, tt_0p70v_25c (`lock_typical`) | locks and holds | not met: the settling run stops at 21 ns with "timestep too small" | same |
| Lock, ff_0p735v_m40c | locks and holds | not met: the preset search stops with "timestep too small" | same |
| Quadrature, duty cycle | ≤ 5°, 50 ±2% | not built yet | phases bench |
| Lock time, aligned edge, bandwidth, peaking, jitter, model agreement | see the specification | not built yet | loop model |
| Logic bench, reset test, routing and slack | see the specification | not built yet | logic bench and flow |

The closed loop runs as the specification's two-run substitute, because the whole loop on transistors costs about 30 CPU-seconds per simulated nanosecond (a 5 ns slice at ss_0p665v_125c took 163 s), so 250 ns would take over two hours a corner. The settling run keeps the PFD, pump, replica, samplers, bias and logic on transistors and in co-simulation, with a behavioural ring and divider fitted at the corner (`spice/behavioural/oscillator.spice`), and runs 64 reference cycles from a phase error of 1.25 ring periods. The transistor run then starts every block from its preset codes and operating point and runs ten reference cycles to show the divider's count and the sign of the correction. Several runs still stop in ngspice with "timestep too small" (`doc/failures/loop-timestep.md`), so `lock_typical` is not met yet.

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

Run the tests:

    make check

CI runs `.ci/run`, which installs what it needs, builds everything with `make`, runs `make check`, runs `signoff run signoff/qclk.toml` whole and prints the open items.

## Run times

The loop's CPU time was measured before its length was fixed, at one thread per ngspice run:

| Run | Corner | CPU |
|---|---|---|
| whole loop on transistors, 5 ns slice, 2 ps step | ss_0p665v_125c | 163 s (33 s per ns) |
| settling run (behavioural ring and divider), 3 ns | tt_0p70v_25c | 35 s (12 s per ns) |
| tuning bench, whole (sweep and latched start) | tt, ss, ff, both wire loads | 5.3 to 6.6 min (datasheet, Tuning) |
| loop preset deck, cells as drawn and merged | tt_0p70v_25c wire 2 | 59.1 and 38.8 s (datasheet, Merged devices) |
| loop bench, preset search | tt, ss (both wire loads) | 6 to 9 min |
| loop bench, to the end of the 64-cycle settling run | ss, ss wire 2, tt wire 2 | 22.7, 24.3, 24.1 min |
| loop bench, settling run stopped at 21 ns | tt | 7.8 min in all |

The loop figures are the CPU minutes that each run of the bench printed in a clean-clone CI run; complete runs took 33.0 (ss), 33.0 (ss wire 2) and 35.2 (tt wire 2) CPU minutes in all. The transistor run adds about 11 minutes of wall time a corner on top. A whole `.ci/run` on a clean clone took 2,922 s (49 minutes) on 8 cores; `.ci/run` prints its own total time at the end.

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
