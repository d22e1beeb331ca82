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
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=False)

    # settling run from its step: stand-in ring and divider, every other block on transistors
    settle = numpy.loadtxt(folder / "model_settle_trajectory.txt")
    axes[0].plot(settle[:, 0], settle[:, 1] * 1e12, marker=".", label="settling run")
    axes[0].plot(settle[:, 0], settle[:, 2] * 1e12, color="black", linewidth=1, label="loop model")
    axes[0].set_ylabel("phase error at the sampler (ps)")
    axes[0].set_xlabel("reference cycle, settling run")
    axes[0].legend()
    axes[0].grid(True)

    # ten cycles of the whole loop on transistors, started in lock
    check = numpy.loadtxt(folder / "model_check_trajectory.txt")
    axes[1].plot(check[:, 0], check[:, 1] * 1e12, marker=".", color="tab:red", label="transistor run")
    axes[1].plot(check[:, 0], check[:, 2] * 1e12, color="black", linewidth=1, label="loop model")
    axes[1].set_ylabel("phase error (ps)")
    axes[1].set_xlabel("reference cycle, whole loop on transistors")
    axes[1].legend()
    axes[1].grid(True)
    figure.suptitle(f"jessamine-qclk lock at 3.2 GHz, {folder.name}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_lock: {output}")


if __name__ == "__main__":
    main()
