#!/usr/bin/env python3
"""Phase noise plot by source"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring": "ring devices", "bias": "bias (vbpf)", "slice_reference": "proportional slice's reference (vp)",
          "sources": "ring sources and DAC", "pump": "pump, both halves on", "reference": "reference"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png")
    source = Path(sys.argv[1]) / "phase_noise.json"
    if not source.is_file():
        sys.exit(f"plot_noise: no {source}; run the model bench into that folder first")
    record = json.loads(source.read_text())
    frequency = np.array(record["frequency_hz"])
    missing = [name for name in LABELS if name not in record["sources"]]
    if missing or "free_ring" not in record:
        sys.exit(f"plot_noise: {source} lacks {', '.join(missing) or 'free_ring'}")

    # Add the sources at the output
    total = np.zeros_like(frequency)
    for name in LABELS:
        total += 10 ** (np.array(record["sources"][name]) / 10)

    print(f"plot_noise: {record['corner']} wire {record['wire']:g}, carrier {record['carrier_hz'] / 1e9:.4f} GHz",
          flush=True)
    figure, axes = plt.subplots(figsize=(8.4, 4.0), dpi=80)
    axes.semilogx(frequency, record["free_ring"], "k:", label="ring free-running")
    for name, label in LABELS.items():
        rms = record["rms_ps"][name]
        axes.semilogx(frequency, record["sources"][name], label=f"{label}, {rms:.2f} ps")
    rms_total = np.sqrt(sum(value ** 2 for value in record["rms_ps"].values()))
    axes.semilogx(frequency, 10 * np.log10(total), "k", linewidth=2,
                  label=f"sum at the output; with dither {rms_total:.2f} ps")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate, {record['corner']}, wire {record['wire']:g}", fontsize=10)
    axes.set_ylim(-160, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_noise: wrote {sys.argv[2]}", flush=True)


if __name__ == "__main__":
    main()
