Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who worked
concrete cases by hand. No circuit was simulated in either review. The table keeps each failing case,
its severity, the fix taken (or the reason for none) and the test or run that covers it. Where that
test or run is not built yet, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The window is retimed on 180 degrees, so it reaches T/2 + d. A ring 2.5% fast enters the strip
       T/2 < t < T/2 + d, where W reads inside but i_bit reads late, and parks there until cal_fail.
     - Breaks lock time and aligned edge
     - The accumulator steps on i_bit, and lock cycles are counted, only when W reads inside and
       q_bit reads 0. The early bit steps it otherwise.
     - Handover rule in ``rtl/``. The closed-loop transistor run starts 1.25 ring periods off, so the
       early bit, the window and the handover all act. The model's lock sweep over initial phases
       and a logic-bench case with W inside and q_bit 1 are not built yet (pending).
   * - Bandwidth budgeted from the continuous formula. The sampled loop g/(z - 1 + g) with g = 0.41
       measures 34 MHz at -3 dB against a 30 MHz limit.
     - Breaks bandwidth at the top of the spread
     - Loop gain budgeted as g = 0.25 within 0.19 to 0.33, with alpha taken from the tuning bench.
     - The tuning bench prints alpha. The model's -3 dB figure and its unit test against
       g/(z - 1 + g) are not built yet (pending).
   * - One DAC LSB per cycle gives an integral gain near the proportional one: 11 to 20 dB of
       peaking and a 2.5 to 5 ps limit cycle.
     - Breaks peaking and jitter
     - Six fraction bits below the ten DAC bits, a first-order sigma-delta on the fraction, a
       tracking step of one fraction LSB.
     - Accumulator in ``rtl/``. The peaking row and the noiseless limit-cycle run of the model are
       not built yet (pending).
   * - Bias noise reaches the ring unfiltered through a 200:1 mirror, 4 to 5 ps on its own.
     - Breaks random jitter
     - RC filter (pole at or below 1 MHz) on the bias of every ring current, bypassed while the
       bias settles.
     - The filter and its bypass are in the bias cell and its block deck. The noise budget and the
       model's lock time with the bypass sequence are not built yet (pending).
   * - The ring current follows T/R, so slow and cold runs at 0.59 and fast and hot at 1.85 of the
       typical frequency. One bank cannot cover both.
     - Breaks range and lock at the crossings
     - Two-bit coarse setting of the fixed slice (x0.5, x0.71, x1.0 and x1.5), found by a coarse
       search ahead of the band search.
     - Tuning bench at every corner and wire load, and at fast and hot (both supply ends) and slow
       and cold as CI rows (``range_low_fast_hot``, ``range_high_slow_cold`` and the
       ``search_lands`` rows).
   * - The x0.67 to x1.67 coarse steps left the slowest setting at 2.615 GHz (ff, 125 C, 0.735 V).
     - Breaks range low there
     - Steps x0.5 to x1.5, none over 1.5 (failure note "Lowest setting too fast with fast devices
       at 125 °C").
     - ``range_low_fast_hot``, 2.180 GHz.
   * - A balanced, noiseless enable can leave the ring in its common-mode latch (p = n on every
       stage). Band search then counts zero.
     - Breaks lock from enable
     - Stage 1 is held differential (kick) while the ring is disabled and released when the
       search starts.
     - Every tuning run starts from an enable ramp with no initial conditions, and one run starts
       in the latched state (``latch_free``).
   * - End bands are counted at DAC mid-scale only, so band 0 at N = 9 fails a tight count yet
       would lock near code 796.
     - Breaks the ends of the range
     - When band search ends on band 0 or 31, one more count at the near DAC rail decides.
     - End-band state in ``rtl/``. The logic-bench cases for both end bands and one beyond band 0
       are not built yet (pending).
   * - A ratio change in lock needs -25% while a band reaches about 12%, so re-acquisition at the
       current band pins the accumulator until cal_fail.
     - Breaks re-acquisition
     - A write to RATIO, BAND or coarse restarts the sequence, the accumulator saturates, and 64
       acquisition cycles at a rail restart the searches.
     - Sequencer in ``rtl/``. The logic-bench cases for a ratio change and a slow 10% drift are not
       built yet (pending).
   * - A single-instance sampler input pair has 1.6 to 2.1 ps rms of offset, which costs the static
       phase error margin.
     - Costs static phase error margin
     - Each input device of samplers I and Q is drawn as four instances, and the 3 sigma offset
       is carried in the budget.
     - Sampler cell and its block deck. The sampler bench over 30 seeds is not built yet (pending).
   * - A DAC on the bias core's gate at about 30 per volt cannot be monotonic: the mid-scale carry
       has a DNL sigma of 14 LSB or more.
     - Costs jitter and lock margin
     - Own strong-inversion mirror, 63 unary unit cells and 4 binary LSBs, bound of 2 LSB DNL at
       3 sigma.
     - DAC cell and its block deck. The DNL figure over 30 seeds in the tuning bench is not built
       yet (pending).
   * - At the plan's run times CI takes over 32 minutes on 8 cores, and the loop run was never
       timed.
     - Costs CI margin
     - The loop run's length was fixed after timing a 20 ns slice at the slow corner, and
       ``minutes`` is set on the loop bench.
     - The slice timing and the CI time of a whole run in a clean clone are recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A lock acquired cold is lost as the die warms. Band and coarse codes are frozen in lock, and
       the ring current follows the bias core's temperature by far more than the DAC's range.
     - Breaks lock in service
     - None yet. The DAC now spans 14 to 22% of f, but its full scale itself moves with
       temperature and the drift has not been analysed.
     - Still open. A tuning run that freezes the codes found at one temperature extreme and must
       reach 3.2 GHz at the other is listed in ``signoff/pending`` (``case-temperature-drift``).
   * - Lock can rise with about 70 ps of error left, because nothing requires the frequency to
       have settled before the 64 lock cycles are counted.
     - Breaks static phase error at lock
     - The logic leaves acquisition only after i_bit has changed sign four times on aligned
       cycles, and counts lock cycles only after that.
     - Sequencer in ``rtl/``. The model's check of the phase error when lock rises comes with the
       model (pending).
   * - The coarse setting changes the loop gain, since it switched only the fixed slice.
     - Moves bandwidth at the crossings
     - The proportional slice is switched by coarse in nearly the same ratio as the fixed slice
       (x0.63 to x1.63 against x0.67 to x1.67).
     - ``ring_source`` cell. The bandwidth figure at the crossings of resistance and temperature
       comes with the model (pending).
   * - The model agreement row passes with the loop gain wrong by a factor of two, because the
       RMS is taken over 100 cycles when the response is over in 15.
     - Hides a bandwidth miss on transistors
     - The comparison is to take the RMS over the settling interval only, and to report the larger
       of that and the relative difference of per-cycle gains fitted to both trajectories.
     - Not built yet. The rule is written into the ``model`` entry of ``signoff/pending``.
   * - The static phase error is read before the integral path can reach the sampler's null, so
       it measures the preset and the replica.
     - Hides a static phase error miss
     - The loop bench gives no static phase error figure unless i_bit takes both values over the
       averaged 32 cycles and the phase error drifts by less than 2 ps over them.
     - Loop bench (``benches/loop.py``).
   * - The quadrature bit did not shift the accumulator's gear, so a 1% disturbance in lock
       takes about 5 us to recover with lock asserted.
     - Breaks recovery in lock
     - The acquisition gear is selected whenever q_bit reads 1, in tracking and in lock too.
     - Gear selection in ``rtl/``. The logic-bench case with a 1% frequency step in lock and a
       recovery limit comes with the logic bench (pending).

Changes to the plan made during design
--------------------------------------

* The integral DAC has a ``vss`` port, since its own strong-inversion mirror needs an nmos
  mirror. Its port list is ``vdd vss vring vbpf t1 ... t63 b0 ... b3``.
* The ring source has a ``vss`` port for the inverter and transmission gate that decode coarse 3.
  Its port list is ``vdd vss vring vbpf vp coarse0 coarse1``.
* The PFD flops rest set and are reset through SETN, with D held low, because the kit flop's
  SETN path is 31 ps against 52 ps for RESETN. The early bit comes from a flop clocked by ``up``
  that reads ``dn``, so both inputs arrive through matched paths.

Review of the first closed loop
-------------------------------

The first landed loop was reviewed as built, with its benches rerun and the generated decks cut down one
change at a time. Each point is listed with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The typical settling run stops with "timestep too small" at 21.0 ns, about 37 ps after a
       reference edge, and tolerances move the stop without removing it.
     - Breaks lock_typical
     - Cause found by cutting the deck down: the kit cells' extracted internal nodes hold charges
       far below chgtol, so the step grows across their edges and the trapezoidal rule rings on
       them. The ring stand-in now integrates its phase, so the settling run can use gear (maxord 2)
       with KLU at a 4 ps step. At ff the runs take a 2 ps step, because a longer step across
       the edges of the PFD's flip-flops and the samplers' latches, which resolve nearly balanced
       inputs in lock, lets Newton reach NaN. The shared tolerances are set once in
       ``[spice] options``.
     - Every loop and tuning run fails unless it reaches its end time, and CI's log prints each
       run's end. Failure note "Loop runs stopped with timestep too small".
   * - The transistor run starts from ``uic`` values that ngspice does not honour at the first point,
       so the ring starts 5 to 9% slow and the run is not in lock.
     - Breaks lock at every corner
     - The kit devices' internal nodes cannot take ``.ic``, so the run no longer uses ``uic``. Its
       operating point is solved with every node held at the state of a static gate run at the lock
       code, and the pump, PFD, replica and window sampler at their own operating points. The preset
       runs start the ring running, with no kick.
     - The loop bench's frequency gate and its start and end checks, printed with each run.
   * - The DAC switches its unit gates, so every code change moves charge onto a gate line with a
       17 ns time constant, and the units sit in triode.
     - Costs lock and jitter margin
     - The DAC steers each cell's current at its drain between vring and a dump node held at
       vring's level, so no gate moves on a code change (finding 22 below).
     - ``dac`` bench: one-LSB, carry and full-scale settling at every corner, rows
       ``dac_settle_lsb`` and ``dac_settle_lsb_wire2``.
   * - The static phase error is the in-phase sampler's clock-to-decision delay, 14 to 18 ps at tt
       with doubled wire.
     - Breaks static phase error
     - The sampler's tail is driven by its clock pin, with no inverter of its own, and the reference
       distribution ends in one INVx8. The decision instant is within 2 ps of the pin at tt, ss and
       ff (ff at an estimated vring) with normal wire, and 2.3 to 2.5 ps with doubled wire (not
       met).
     - The sampler's block deck (decision delay and aperture at every corner) and the loop bench's
       static phase error row.
   * - CI costs about 350 CPU-minutes, over three hours on a 2-core machine.
     - A CI run on 2 cores does not land
     - Identical parallel devices are merged, and the kit cells' extracted wiring networks are
       shorted with their capacitance kept, in the decks that draw no mismatch. The tuning sweep
       starts from the enabled bias's operating point, with the bias start-up in a short deck of
       its own, steps the DAC in eight groups and sizes its windows at the corner's speed. The
       settling run is 46 cycles long on the phase-integrating stand-in, with no start run. The
       transistor run counts six cycles, and its operating point goes straight to gmin stepping
       with only the nodes that devices touch held. The band-order fault reruns a one-second band
       bank bench in place of the tuning sweep. The README gives each bench's CPU in CI.
     - ``.ci/run`` prints the CPU of every process and each bench run's share at its end.
   * - The tuning sweep reads up to 3.5% low near 5.5 GHz at its 15 ps step, and loads the ring with
       capacitors where the loop's preset runs use the cells.
     - Costs range margin
     - The step stays at 15 ps, which now reads at most 2.1% low near 5 GHz against a 2 ps run. The
       sweep now carries the samplers and their antiphase partners as cells, with their clock held
       high, which loads the ring as the clocked samplers do (finding 25 below). The divider's input
       stages stay capacitors, because its flops follow the ring and cost the sweep most of the
       2.3 to 2.8 times. Both are recorded in the tuning failure notes.
     - Tuning bench at every corner and wire load.
   * - ``make lock``, the README's first command, runs the typical loop, which stopped at 21 ns.
     - A new user's first run fails
     - The typical settling run finishes and locks. The transistor run does not lock yet, so
       ``make lock`` ends with ``locked = 0`` and its plot.
     - ``make lock``, timed in the README.
   * - The DAC is drawn as 63 unit cells one by one, and the divider and replica repeat the same
       TSPC flop and restore stage.
     - Maintenance
     - The DAC's unit cell is drawn once (``cells/units/idac_unit.sch``) and placed as an instance
       array ``xunit[1:63]``; the binary cells are the same cell with other resistors. The divider
       and the replica still repeat the flop and restore stage.
     - The netlist build and its tests, which check every subcircuit the schematics call.
   * - Power is 0.86 mW at tt against 20 mW, with 185 uA in the ring, and the jitter budget may want
       more ring current.
     - Open question for jitter
     - Decided by the noise budget of the loop model.
     - Listed in ``signoff/pending`` under the model's jitter rows.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the plan's per-bench caps CI adds to about 247 CPU-minutes, and the ten-cycle transistor
       run alone costs 17 to 18 at the slow corner against a 15-minute loop cap.
     - A CI run on 2 cores does not land
     - CPU table per bench summing to 197, the loop at 18 per run and tuning at 5, identical
       parallel devices merged in decks that draw no mismatch.
     - ``.ci/run`` prints the CPU total and each bench run's share, recorded in the README.
   * - A current-steering DAC at the slow corner needs thousands of instances to reach 2 LSB DNL.
     - Misses DNL or CPU
     - The requirement is that no gate moves on a code change. The DAC now divides one regulated
       current among 67 resistor cells and steers each cell's share at its bottom, into vring or a
       dump node held at vring, so its DNL rests on resistor ratios and switch conductances, not on
       thousands of matched sources. The worst 3-sigma DNL over 30 seeds reads 0.23, 0.18 and 0.64
       LSB at tt, ss and ff, with the resistors drawn without mismatch (section "Review of the loop
       at every corner", finding 22).
     - ``dac`` bench, rows ``dac_dnl`` and ``dac_dnl_wire2``. Resistor mismatch is listed in
       ``signoff/pending`` (``dac-lsb-spread`` gives the related spread of the LSB).
   * - The lock rule could raise lock with 70 ps of error, because the tracking step removes only
       0.047 ps a cycle.
     - Lock claimed a fifth of a period off
     - The logic stays in the acquisition gear until i_bit has changed sign four times.
     - Sequencer in ``rtl/``. The logic-bench case with a 70 ps residual and the model's check at
       lock rise come with the model and logic bench (pending).
   * - The PFD and the in-phase sampler null at different instants, so the pump fires 14 to 25 ps
       in every locked cycle.
     - Spur and phase wander
     - The replica is clocked from ``refs`` and carries a copy of the sampler's clock load. The
       divider's input now switches at the crossing of ph0 and ph180 in a small differential
       stage, and the replica drives an exact copy of it from a ring-level pair. The null deck
       reads −2.0 to +3.4 ps at tt, ss and ff (wire 1), also with vring 30 mV low and slower edges.
       The settling run still reads −6.7 to −13.3 ps in the CI run (not met).
     - The settling run prints the standing PFD error (``pfd_error_ps``) over its last 32 cycles,
       and the PFD null deck (``benches/blocks/pfd_null.sp``).
   * - The start-in-lock gate could pass a ring that is 0.5% off, 30 ps from the null.
     - Transistor figures of a ring not in lock
     - The transistor run starts from the state of a static gate run at the lock code and is gated
       on that ring's frequency within 0.05% of the stand-in's at the same code. The bias nodes and
       ring period at the first and last counted cycles are compared with an operating point of the
       current blocks at the same codes.
     - The loop bench's own checks, printed with each run.

Review of the loop at every corner
----------------------------------

The landed loop was reviewed again at every corner, from its clean-clone CI run, the settling runs'
per-cycle trajectories and the transistor runs' ring periods, with one gate deck changed by hand. Its
findings on the samplers, the DAC and the PFD's early flop came first, and those on the gears, the loop
gain, the lock rule and the transistor run's length came with the loop model (``model/``).

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 22: the DAC's LSB spreads 5:1 over corners (0.010% of the frequency at ss to 0.053%
       at ff), because its triode units carry a current that follows vdd − vring, and each code step
       moves its gate line.
     - Gear schedule, peaking and descent time all set by the worst gain
     - One regulated current, divided among 67 resistor cells and steered at each cell's bottom
       between vring and a dump node held at vring. A replica of 1/16 of the main source sets the
       gate line so that its bottom sits at vring, so the current follows the DAC's own reference,
       which is mirrored from vbpf and scaled with the coarse setting. The LSB reads 0.01867% (tt,
       coarse 1), 0.01478% (ss, coarse 2) and 0.02042% (ff, coarse 0) in the ``dac`` bench, and
       0.0127 to 0.0207% over every coarse setting at the three corners (hand runs of the static
       ring deck). The one-LSB step settles within 0.13 ns and full scale within 0.19 ns.
     - ``dac`` bench at every corner: rows ``dac_dnl``, ``dac_dnl_wire2``, ``dac_settle_lsb`` and
       ``dac_settle_lsb_wire2``, with the LSB share and span printed. The LSB's spread under
       mismatch (11 to 17% one sigma), the divider's load on vring and the DAC's start time are
       listed in ``signoff/pending``.
   * - Finding 23: the PFD's early flop samples ``dn`` on the rising edge of ``up``, so in lock it
       resolves a balanced input in every cycle.
     - Simulator cost at ff, and an unknown early bit in silicon
     - The flop reads ``dn`` through a hold buffer loaded by an inverter, and the dummy flop reads
       ``up`` through the same cells. The offset reads 23.3, 32.7 and 17.0 ps at tt, ss and ff
       (24.2, 34.2 and 17.7 ps with doubled wire), inside 15 to 35 ps, and ``early`` reads 0 in every
       lock cycle and right at ±69.4 and ±104.2 ps and every larger lead.
     - PFD block deck (``benches/blocks/pfd.sp``) at every corner and wire load, and the time-step
       deck (``benches/blocks/pfd_step.sp``). The reset pulse, the net pulse near zero lead and the
       step that ff still needs are listed in ``signoff/pending``.
   * - Finding 25: the samplers load the ring about 2% more while they evaluate, for half of each
       reference cycle, so the transistor run walked about 28 ps a cycle.
     - The loop cannot lock on transistors
     - Each ring node pair carries a second sampler clocked from ``refsb``, so one of each pair
       always evaluates. The replica's ring-level inverters, which drew their switching charge from
       vring at each edge of ``refs``, now run from a local node held at vring's level by a small
       amplifier that draws from vdd. The preset runs, the gate run and the tuning sweep carry the
       samplers as cells. The ``wander`` bench reads 0.80, 0.61 and 0.65 ps
       peak to peak at tt, ss and ff, and 0.83, 0.83 and 0.87 ps with doubled wire, against 1 ps
       (clean-clone CI run).
       In the loop bench's transistor run at tt (wire 1) the ring's mean period is 313.03 ps with
       ``refs`` high and 313.09 ps with it low, and what is left at the edges of ``refs`` follows
       the phase error, which is the pump's correction.
     - ``wander`` bench at every corner and wire load (rows ``ring_wander`` and
       ``ring_wander_wire2``), and the per-period record of the loop bench's transistor run.
   * - Finding 17: the settling run never left the acquisition gear. The logic shifted from gear 6
       to gear 0 after four sign changes of i_bit, which came at cycle 41 of 46 at tt, so the run
       ended in that gear's limit cycle of about 8 ps.
     - No static phase error at any corner
     - The gear drops one step at each sign change of i_bit between two aligned cycles, after a
       first change that only arms the descent, down to the tracking gear. The schedule was chosen
       on the loop model, which repeats the RTL cycle for cycle (failure note "Gear schedule of the
       integral path"). The settling runs now reach the tracking gear and lock at every corner.
     - Model bench rows ``gear_descent`` and ``gear_descent_wire2`` (76 to 103 cycles against
       160), ``tests/test_logic_model.py`` (RTL in Icarus against the model), and the loop bench's
       settling runs with the model's trajectory beside them.
   * - Finding 18: the loop gain g read 0.173 at ss with doubled wire, and the model bench then read
       0.134 there against 0.323 at ff, 2.4:1 against the 1.74:1 of the plan's window. The
       proportional slice sat near triode with 0.21 V across it at ss.
     - Bandwidth at ss on or below 12 MHz
     - The pump's reference and the proportional slice run at about 1 uA a fin, so the slice stays
       saturated at ss and follows its reference. The slice is switched with coarse in the fixed
       slice's 2:1:2 ratio, and R is 180 ohm. g reads 0.2018 to 0.3098 at every corner and wire load
       (failure note "Loop gain below its budget at ss").
     - Model bench rows ``bandwidth`` and ``bandwidth_wire2`` (14.9 to 24.1 MHz) with g printed at
       each corner, and ``benches/blocks/ring_source.sp``.
   * - Finding 19: the descent takes about 140 cycles, not 64, and a descent on a timer reaches gear
       0 still wound up.
     - Settling length, CPU and lock time
     - No timer. The model prints the descent at the corner's g and k over 64 start phases and
       +/-40 LSB offsets with two cycles of latency, and the plan's g and k corners are in the
       datasheet (65 to 118 cycles).
     - Model bench rows ``gear_descent`` and ``gear_descent_wire2``, and ``python3 -m model``.
   * - Finding 20: a settling run that ends on the tracking gear has no bound, and its tail mean is
       biased.
     - CPU and a biased static phase error
     - The settling run lasts the two cycles before its step, the model's descent after it and 8
       cycles more (54 to 76 cycles), and ``locked`` reads 0 if it has not locked by then. The static phase error is
       the settled value fitted to the ten-cycle transistor run, and the settling run's tail mean is
       printed only where the model's own tail lies within 0.3 ps of its long-run mean.
     - Loop bench (``settle_descent_cycles``, ``static_phase_error_ps``, ``static_fit_residual_ps``,
       ``settle_tail_ps``). The static phase error rows are not met (``signoff/pending``).
   * - Finding 21: lock could rise with 45 to 88 ps of error at gear 5.
     - Lock claimed far from lock
     - Lock cycles are counted only in TRACK, at the tracking gear.
     - Model bench rows ``lock_rise_error`` and ``lock_rise_max`` (and their doubled-wire twins),
       at most 4.4 ps with 2 ps rms of sampler noise against 6 ps. The logic-bench case comes with
       the logic bench (pending).
   * - Finding 24: the transistor run had six cycles, not the specification's ten.
     - Rows judged on a run the specification does not name
     - Ten cycles, started in lock at the tracking gear (``PRESET_LOCKED``) at the code that the
       logic drives. The logic's outputs read 0 for their first picoseconds in co-simulation, which
       kicked vring and the bias and put the earlier runs 0.05 to 0.19% off the gate run, so each
       line that is high at the lock code is held high for 5 ps on the logic side of its bridge
       (failure note "Transistor run's start offset from the logic lines"). The run keeps SPICE's
       usual truncation-error tolerance, which ngspice otherwise drops with XSPICE devices.
     - Loop bench (``start_period_error_pct``, counts and errors of each cycle).
   * - Review point 5: the standing PFD error was read on the stand-in, whose phases were ideal
       sources of steepness 3.
     - A standing error that does not describe the loop
     - The transistor run prints its own standing error and the sampler error at which the PFD
       balances, fitted cycle by cycle. The stand-in's steepness and source resistance are fitted
       to the ring's own waveform and stage at the corner. The PFD balances 4.3 to 6.4 ps before the
       sampler's null on transistors (not met, ``loop-pfd-null`` in ``signoff/pending``).
     - Loop bench (``pfd_error_ps``, ``pfd_null_ps``, ``settle_pfd_error_ps``, ``standin_steepness``,
       ``standin_source_ohm``).
   * - Review point 6: the sampler's decision delay, the window delay at ss and the buffers' duty
       error miss their block budgets.
     - Static phase error and row margins
     - The decision delay stays listed (``sampler-decision-delay``). The window delay enters the
       model as measured by the loop bench's divider run (29.0 ps at tt, 39.0 ps at ss, 22.1 ps at
       ff). The buffers' duty error comes with the phases bench.
     - ``signoff/pending`` (``sampler-decision-delay``, ``bench-phases``), and the loop bench's
       divider run.


Review of lock on transistors and the loop model
------------------------------------------------

The loop that locked on transistors was reviewed again from a clean-clone CI run, with the transistor
runs' pump edges, ring periods and node levels read edge by edge. The points below were taken.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 26: the static phase error was the settled value of the ten-cycle transistor run,
       where only the proportional path acts, so it read the PFD's null plus the start's drift over
       g (6.7 to 33.2 ps).
     - Two rows red on a figure that is not the specification's quantity
     - The loop bench measures the in-phase sampler's decision instant against its clock pin with
       ring stages at the lock band, its partner and loads in place, adds three sigma of its offset
       over 30 seeded copies turned into time by the measured slope, and the loop model's mean error
       in lock with the run's PFD null and 2 ps rms of sampler noise. The part costs about 1 CPU-minute
       and was checked once against the sampler's block deck at tt. The sampler's tail is now held in
       reset by a follower, which brings the decision 0.9 to 1.4 ps sooner. The ten-cycle settled
       value is printed as the proportional path's null.
     - Loop bench (``static_phase_error_ps`` with ``sampler_decision_delay_ps``,
       ``sampler_offset_3sigma_ps``, ``model_lock_mean_ps``; ``proportional_null_ps``).
   * - Finding 27: the transistor run's first pump pulse came 13 to 23 ps short, because the replica,
       PFD and pump started from an operating point, and the one-tap fit over all ten cycles read the
       model's gain 28.7 to 79.1% wrong.
     - A model that is right reported wrong
     - One uncounted reference edge at the lock phase before the counted cycles. The bench prints the
       rise of UP and DN after each edge and fails the run if the first counted cycle's lies more than
       2 ps from the later ones'. The gain and the comparison start from the first counted cycle.
     - Loop bench (UP and DN edges per cycle, ``model_error_pct``, ``check_loop_gain``).
   * - Finding 28: the transistor run started at the integer code with vp at its quiet level, away
       from the locked loop's frequency, and the gate run held the samplers still.
     - Settled value 8 to 29 ps off the loop's, correction check failed at ss with doubled wire
     - The logic's preset carries the settling run's accumulator fraction and sigma-delta state,
       replayed from the run's own bits, and the same replay must give the transistor run's codes. The
       gate run clocks the samplers and gives the model the drift that it still measures.
     - Loop bench (start and end period against the gate run, ``lock_wire2``).
   * - Finding 29: vbpf rose 0.065 mV a cycle at ss in the transistor run.
     - No settled correction at ss, and a bias that moves with leakage
     - The running ring moves vbpf by less than 0.03 mV. The drift was the filter relaxing from the
       bypassed level against about 15 nA of leakage at 125 °C, which held vbpf 9.3 mV high. The
       bias cell's disable pull-up now takes its source from vbp and the ring source's gate pull-ups are
       1 um long, so vbpf sits 0.04 to 0.39 mV above vbp. The rest is the DAC reference's gate leakage.
     - Loop bench node table at the first and last counted cycles; ``bias-filter-offset`` in
       ``signoff/pending`` for the residual offset, with the filter's resizing left to the noise budget.
   * - CPU: the built benches took 171.9 to 211.3 CPU-minutes, with the phases, noise, lock from
       enable, logic and flow benches still to come.
     - CI cannot land within 120 minutes on two cores
     - The preset search starts from the process's usual band and code (three ring runs), the ff loop
       decks take 3 ps with a short step held only around the reference edges, the settling run ends 4
       cycles past the model's descent, the tuning sweep's settling follows the band bit that flips,
       and the wander bench starts the band bank's off nodes at their running level. Decks that hold
       the samplers' clock (the tuning sweep, the model's and dac's ring runs) take
       the sampler without its output latch, the tuning sweep takes the output buffers' first stage
       with the second stage's load, and decks solve with KLU where their runs at every corner passed
       with it (failure note "Tuning bench over its CPU budget", section "Third pass").
     - ``.ci/run``'s CPU report against the plan's table (README, section "Run times"). Not met: five
       clean-clone runs printed 133.8 to 146.1 CPU-minutes against 132, and ``ci-cpu`` stays in
       ``signoff/pending``.
   * - ``make lock`` on a fresh clone ran 16.7 minutes silently and stopped at the first missed row
       with no plot.
     - The main job failed a new user
     - ``make lock`` follows the bench's log, prints one line a stage with the CPU so far, reports
       every row, met or missed, and writes its plot under ``build/``. ``make lock-plot`` refreshes
       the committed plot.
     - ``tests/test_lock_run.py``, and a run on a fresh clone.


Review of the plan for the phases, noise and CPU
------------------------------------------------

A reviewer read the revised plan and the built blocks for the parts still to come, by reading only,
and simulated the bias cell's noise alone. Findings 30 to 34 are theirs. Finding 33 belongs to the
logic bench and to lock from enable, which are not built yet. The others were taken as below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 30: every device of ``outbuf`` and ``ring_stage`` was one instance, so each carried
       the whole 15 mV threshold offset, about 1.3 to 1.9% of duty and 3.3 to 4.9 degrees of
       quadrature at three sigma from the buffer's first stage alone.
     - ``duty_cycle`` and ``quadrature`` at or over their limits
     - The devices that set duty and spacing are drawn as one-fin instances with the same total
       fins, so the merged decks of the other benches see the same circuit. That brought the ring
       stages within their share (0.91 degrees and 0.27% one sigma at tt, six seeds) but not the
       buffers, whose first stage is an inverter on vdd that switches high in the ring's swing. Four
       further attempts on the buffer are recorded, none kept (failure note "Output buffers:
       quadrature and duty under mismatch").
     - Phases bench, rows ``quadrature`` and ``duty_cycle`` and their doubled-wire twins: 7.69,
       12.54 and 6.36 degrees and 2.83, 5.89 and 2.71% at tt, ss and ff over 30 seeds (hand runs at
       fe4bec2, ss at 56608c5). Not met after five recorded attempts, and listed in
       ``signoff/pending`` with their figures.
   * - Finding 31: the bias filter's own resistor (500 kOhm with 500 fF) put 1.5 to 2.3 ps on the
       ring after the loop's high-pass, against the 0.5 ps line for bias noise.
     - ``random_jitter`` could fail on this source alone
     - The ring's sensitivity to vbpf was measured with 1 mV steps (-4.53, -2.47 and -7.28 per volt
       at tt, ss and ff). vbpf is filtered by 400 kOhm with 7 pF, precharged during the bias settle
       by a scaled copy of the core's branch, so the bias start at ss fell from 114.2 to 75.2 ns
       against its 120 ns gate. The filter's resistor now gives 0.12 to 0.27 ps (failure note "Bias
       filter's own resistor and the pump reference's vbn dominating the ring's jitter").
     - Model bench, ``rj_bias_ps`` (0.21, 0.12 and 0.31 ps at tt, ss and ff in the hand runs at
       fda8a2e) within ``random_jitter``, which is met at every corner; the tuning bench's bias start
       row. The residual offset of vbpf through the filter stays as ``bias-filter-offset``.
   * - Finding 32: the proportional slice mirrors the pump's reference, whose sinks sat on the
       unfiltered vbn.
     - About 1 ps of ring noise booked in the wrong place
     - vbn is filtered by 400 kOhm with 3 pF and precharged with vbpf. The budget carries the vp
       branch as continuous current noise into vring, high-passed by the loop, apart from the
       pump's switching noise over the reset pulse.
     - Model bench, ``rj_slice_reference_ps`` (0.80, 0.72 and 0.84 ps, down from 3.06, 2.13 and
       3.44 ps with vbn unfiltered) and ``rj_pump_ps``. The reference's own diodes and sinks stay
       over the 0.5 ps line (``pump-reference-noise`` in ``signoff/pending``).
   * - Finding 34: the benches still to come did not fit the CPU left, with the built benches at
       171.9 to 211.3 CPU-minutes.
     - CI cannot land within 120 minutes on two cores
     - The phases bench draws mismatch on the ring stages, buffers, samplers and the divider's clock
       stage only, with the sources and DAC merged, and times each seed. The noise budget takes its
       impulse sensitivity from one kicked and one unkicked ring run and its device noise from
       small ``.noise`` decks (about 1.4 CPU-minutes of the model bench's 1.6).
     - ``.ci/run``'s CPU report against the plan's table (README, section "Run times"), with
       ``ci-cpu`` and ``phases-cpu`` in ``signoff/pending`` while they are over their shares.
