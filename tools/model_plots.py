# ============================================================================
# model_plots.py  phase noise by source and cold-start lock plots
# ============================================================================
"""Draws doc/img/phase_noise_typ.png and doc/img/cold_start_typ.png from a model bench folder.

usage: model_plots.py MODEL_FOLDER RUN_NAME
"""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import jittermeasure, model, modelmeasure  # noqa: E402

F_DCO         = 3.2e9
BINS          = 80
COLD_SHOWN_US = 20


def phase_noise(record):
    """Single-sideband phase noise in dBc/Hz of the 3.2 GHz output, averaged in BINS log-spaced
    bins, and the rms jitter in s."""
    output = record["output_s"][model.JITTER_SKIP:]
    frequency, density = jittermeasure.spectrum(output, model.F_REF)
    edges = np.geomspace(jittermeasure.F_LOW, jittermeasure.F_HIGH, BINS + 1)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            levels.append(10 * math.log10((2 * math.pi * F_DCO) ** 2 * np.mean(density[inside]) / 2))
    return np.array(centres), np.array(levels), jittermeasure.integrated_jitter(output, model.F_REF)


def worst_position(folder):
    """Index and record of the fine-code position with the largest jitter, all sources on."""
    records = {}
    for index in range(model.FINE_POSITIONS):
        records[index] = modelmeasure.read_record(folder / f"model_jitter_pos{index:02d}.csv")
    jitters = {index: phase_noise(record)[2] for index, record in records.items()}
    index = max(jitters, key=jitters.get)
    return index, records[index]


def plot_phase_noise(folder, run, output):
    # the worst position with all sources on, then each source and none at that position
    parameters = modelmeasure.read_parameters(folder / f"model_{folder.name}.params")
    index, worst = worst_position(folder)
    curves = [("all", worst)]
    for source in [source[1] for source in parameters["sources"]] + ["none"]:
        curves.append((source, modelmeasure.read_record(folder / f"model_jitter_{source}.csv")))
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source, record in curves:
        frequency, level, jitter = phase_noise(record)
        label = "noise off" if source == "none" else source.replace("_", " ")
        axes.semilogx(frequency, level, linewidth=1.0 if source != "all" else 1.6,
                      label=f"{label}: {jitter * 1e12:.3f} ps")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at typical, fine position {index}/{model.FINE_POSITIONS} "
                   f"(the worst), model estimate\n{run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title="source: jitter 10 kHz to 50 MHz", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_cold_start(folder, run, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index in range(model.START_PHASES):
        record = modelmeasure.read_record(folder / f"model_cold_none_{index}.csv")
        shown = np.isfinite(record["error_s"])
        axes.plot(record["time_s"][shown] * 1e6, record["error_s"][shown] * 1e12, linewidth=0.8,
                  label=f"start phase {index / model.START_PHASES:.3f}")
    axes.axhspan(-5, 5, color="0.85", zorder=0)
    axes.set_ylim(-200, 200)
    axes.set_xlim(0, COLD_SHOWN_US)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("error at the detector (ps)")
    axes.set_title(f"Cold start with band search at typical, model, noise off\n{run}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    folder, run = Path(sys.argv[1]), sys.argv[2]
    plot_phase_noise(folder, run, ROOT / "doc" / "img" / "phase_noise_typ.png")
    plot_cold_start(folder, run, ROOT / "doc" / "img" / "cold_start_typ.png")


if __name__ == "__main__":
    main()
