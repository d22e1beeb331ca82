"""Gear schedules over the loop budget's corners"""
import argparse
import time

from . import LoopParameters, sweep
from .logic import SCHEDULES

# (label, g, k in ps per LSB per cycle): the plan's corners, then the settling-run fits of the
# first loop with the new DAC's k
CASES = [("budget", 0.19, 0.30), ("budget", 0.19, 0.60), ("budget", 0.33, 0.30), ("budget", 0.33, 0.60),
         ("tt fit", 0.264, 0.47), ("tt wire 2 fit", 0.265, 0.47), ("ff fit", 0.231, 0.50),
         ("ss wire 2 fit", 0.173, 0.37)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schedules", nargs="+", default=list(SCHEDULES), choices=SCHEDULES)
    parser.add_argument("--phases", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=1200)
    parser.add_argument("--noise-ps", type=float, default=2.0)
    parser.add_argument("--seed", type=int, default=17)
    parser.add_argument("--ratio", type=int, default=8, help="ring periods per reference period")
    parser.add_argument("--case", action="append", metavar="G,K_PS",
                        help="a loop gain and a DAC gain in ps per LSB per cycle, in place of the built-in cases")
    options = parser.parse_args()
    cases = CASES
    if options.case:
        cases = [("given", *(float(value) for value in case.split(","))) for case in options.case]
    period = 2.5e-9 / options.ratio

    print("| Schedule | Case | g | k (ps) | Descent (cycles) | Lock-rise mean, noiseless (ps) | "
          "Lock-rise mean, noise (ps) | Largest error at lock rise (ps) | Not locked |")
    print("|---|---|---|---|---|---|---|---|---|")
    for schedule in options.schedules:
        for label, gain, dac_gain in cases:
            started = time.process_time()
            params = LoopParameters(loop_gain=gain, dac_gain_s=dac_gain * 1e-12, latency_cycles=2,
                                    ring_period_s=period, ratio=options.ratio, window_delay_s=period / 8,
                                    early_offset_s=35e-12, acquire_gear=6, track_gear=0)
            quiet = sweep(params, 512.37, phases=options.phases, cycles=options.cycles, schedule=schedule)
            noisy = sweep(params, 512.37, phases=options.phases, cycles=options.cycles, schedule=schedule,
                          noise_s=options.noise_ps * 1e-12, seed=options.seed)
            largest = max(quiet.lock_rise_error_s, noisy.lock_rise_error_s)
            print(f"| {schedule} | {label} | {gain} | {dac_gain} | {quiet.descent_cycles} | "
                  f"{quiet.lock_rise_mean_s * 1e12:.2f} | {noisy.lock_rise_mean_s * 1e12:.2f} | "
                  f"{largest * 1e12:.2f} | {quiet.late_lock + noisy.late_lock} |", flush=True)
            if largest > 6e-12:
                print(f"model: {schedule}, {label}: lock rose with |e| = {largest * 1e12:.2f} ps, above 6 ps "
                      f"({time.process_time() - started:.0f} CPU-s)", flush=True)


if __name__ == "__main__":
    main()
