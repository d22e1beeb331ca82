# Loop logic

`qclk_logic` runs on the reference clock (400 MHz) and holds the start-up sequencer, the coarse and band searches, lock and loss-of-lock detection, the integral accumulator with its sigma-delta, and the register block. The reset is asynchronous and active low, and its release is synchronised to the reference clock. The divider output clocks only a Gray-coded counter, which the searches read through a two-flop synchroniser.

## Integral path

The accumulator holds 10 DAC bits above 6 fraction bits and saturates at both rails. A first-order sigma-delta on the fraction adds its carry to the integer part, and the sum drives the DAC (`dac_therm` for the 6 MSBs as 63 unit cells, `dac_lsb` for the 4 binary LSBs). On a cycle where W reads inside and Q reads 0 the accumulator follows `i_bit`, and on every other cycle it follows `early`. A 1 on either bit means that the ring is early, so the code goes down.

The step is 2^gear fraction LSBs. Acquisition starts at the acquisition gear and steps down one gear at each sign change of `i_bit`, down to the tracking gear, which is used in tracking and lock. A sign change counts only between two aligned cycles, and the first one after the acquisition gear is taken only arms the descent, because from a large start phase the proportional path alone carries the error through zero once while the code is still far from lock. A cycle that is not aligned returns acquisition to the acquisition gear and disarms the descent. In tracking and lock the acquisition gear is used whenever Q reads 1. The gear never drops on a timer. The default acquisition gear of 6 is one DAC LSB a cycle, which covers the ±3% left by the band search (about 256 LSBs) in about 0.65 µs. The default tracking gear of 0 is one fraction LSB.

The samplers resolve within half a cycle after the rising edge, so `i_bit`, `q_bit` and `w_bit` are taken on the falling edge. `early` is taken on the rising edge, which falls inside its stable second half-cycle. A decision made at reference edge k moves the DAC lines one output-flop delay after edge k+2.

## Sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| IDLE | 0 | kick | CTRL.enable is set |
| SETTLE | 1 | bias_en, settle, kick | 64 cycles have passed |
| COARSE | 2 | bias_en, div_en | 2 steps at band 16 are done |
| BAND | 3 | bias_en, div_en | 5 steps, MSB first, are done |
| ENDBAND | 4 | bias_en, div_en | one count at the near DAC rail is done (band 0 or 31 only) |
| ACQUIRE | 5 | bias_en, div_en, pump_en | i_bit changes sign at the gear above the tracking gear |
| TRACK | 6 | bias_en, div_en, pump_en | 64 consecutive aligned cycles at the tracking gear |
| LOCK | 7 | bias_en, div_en, pump_en, lock | W reads outside on 2 consecutive cycles (back to ACQUIRE, lol set) |

Each search step holds the DAC at mid-scale for 8 cycles and then counts divider cycles over 32 reference cycles against 32. A slow count keeps a coarse bit and a fast count keeps a band bit. `cal_fail` is set when the end-band count is still on the wrong side, when acquisition and tracking last 4096 cycles without lock, or when the accumulator has sat on a rail for 64 acquisition cycles with the band set by hand or after 3 search retries. Lock is never asserted while `cal_fail` is set. Note that one count in 32 is 3% of frequency, about two band steps, so the search lands within ±3% and acquisition has to cover the rest with the DAC.

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 0 enable, 1 band_manual, 2 gear_manual, 3 restart (self-clearing), 4 quick start (skips the bias settle) |
| RATIO | 1 | 1:0 N − 6. A write restarts the sequence. |
| BAND | 2 | 4:0 band, 6:5 coarse. A write restarts the sequence. Reads return the codes in use. |
| GEAR | 3 | 3:0 acquisition gear (reset 6), 7:4 tracking gear (reset 0) |
| DACSET | 4, 5 | 10-bit accumulator preset (reset 512), loaded while the accumulator is idle and on restart |
| STATUS | 6 | 0 lock, 1 lol (sticky, cleared by writing 1 or by a restart), 2 cal_fail, 7:4 state |

With `band_manual` set, enable goes from the bias settle straight to acquisition at the BAND register's codes. With `quick` also set, the settle is skipped. `gear_manual` holds the step at the acquisition gear in every state.

## Co-simulation

`qclk_cosim` wraps the logic for ngspice's `d_cosim` with one 6-bit input vector and three 28-bit output vectors. The Verilator shim builds its bit masks from a plain int, so no port may be 32 bits or wider. The wrapper has no bus and no reset pin. It resets the logic for its first four reference cycles, and the outputs hold their reset values from time zero.

| Target | Result |
|---|---|
| `make logic` | `build/logic/qclk_cosim.so` and `build/logic/model.spice` (registers at their reset values, logic disabled) |
| `make logic-preset PRESET_BAND=12 PRESET_COARSE=2 PRESET_DAC=600 PRESET_RATIO=2` | `build/logic/preset_b12_c2_d600_r2_l0_f0_s0/`, enabled with the band set by hand and the settle skipped, so the loop starts in acquisition at those codes |
| `make logic-preset ... PRESET_LOCKED=1` | as above, but reset puts the logic in LOCK at the tracking gear with the accumulator at the preset code and `lock` asserted |
| `make logic-preset ... PRESET_LOCKED=1 PRESET_FRACTION=37 PRESET_SIGMA=50` | as above, with the accumulator's 6-bit fraction and the sigma-delta's state preset too, so that a run continues a locked loop's code sequence |

A deck includes the chosen `model.spice`, the kit's `INVx1_ASAP7_75t_L`, and `spice/logic_cosim.spice`, then places `qclk_logic_spice`. Its ports are `vdd vss clk i_bit q_bit w_bit early div_clk` followed by `t1`…`t63`, `b0`…`b3`, `band0`…`band4`, `coarse0 coarse1 ratio0 ratio1 bias_en settle kick pump_en div_en lock lol cal_fail`. Inputs switch at vdd/2. Each output is a bridge at the complement level driving one kit inverter, so every line reaches the analog blocks with a real edge.

`d_cosim` does not evaluate the model at the operating point, so every output line reads 0 there and takes its reset or preset value within 5 ps of the start of the transient. A deck that needs the preset codes in its operating point must give them as initial conditions. The accumulator starts to step at the eighth reference edge, after the four-cycle power-on reset and its synchroniser. A locked preset ends its reset at the first edge, so its accumulator steps from the fourth.

The 84 output inverters dominate the cost of the co-simulation. A 50 ns run with the logic alone at the typical corner and a 2 ps maximum step took 3.3 s of CPU per simulated ns, against 0.15 s per ns without the inverters. Plan the loop run's length with this in mind.
