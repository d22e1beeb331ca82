#!/usr/bin/env python3
"""Lock transient plot"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)

    # settling run: behavioural ring and divider, transistor PFD, pump, samplers and replica
    settle = numpy.loadtxt(folder / "settle_trajectory.txt")
    axes[0].plot(numpy.arange(len(settle)), settle[:, 1] * 1e12, marker=".")
    axes[0].set_ylabel("phase error at the sampler (ps)")
    axes[0].set_xlabel("reference cycle, settling run")
    axes[0].grid(True)

    # transistor run started near lock
    check = folder / "check_trajectory.txt"
    if check.exists():
        data = numpy.loadtxt(check)
        axes[1].plot(numpy.arange(len(data)), data[:, 1] * 1e12, marker=".", color="tab:red")
    axes[1].set_ylabel("phase error (ps)")
    axes[1].set_xlabel("reference cycle, whole loop on transistors")
    axes[1].grid(True)
    figure.suptitle(f"jessamine-qclk lock at 3.2 GHz, {folder.name}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_lock: {output}")


if __name__ == "__main__":
    main()
