"""Eye plot of a lane run at the slicer input."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_measure  # noqa: E402


def read_window(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            values[name.strip()] = float(value)
    for name in ("t0", "ui", "start", "stop"):
        if name not in values:
            raise SystemExit(f"plot_eye: {path} gives no {name}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lane run folder (holds lane_slicer.txt, sent.txt, window.txt)")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", required=True, help="title line, naming the run")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run
    run = Path(args.run)
    window = read_window(run / "window.txt")
    time, values = lane_measure.read_wrdata(run / "lane_slicer.txt", 1)
    sent = lane_measure.read_bits(run / "sent.txt")
    ui, t0 = window["ui"], window["t0"]
    print(f"plot_eye: {time.size} points from {run}")

    # Fold two UI around the measured delay
    delay = lane_measure.find_delay(time, values[:, 0], sent, t0, ui,
                                    window["start"], window["stop"], 40e-9)
    step = ui / 64
    grid = np.arange(window["start"], window["stop"], step)
    wave = np.interp(grid, time, values[:, 0]) * 1e3
    phase = ((grid - t0 - delay) % (2 * ui)) / ui

    # Draw one trace per two-UI span
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    for segment_phase, segment_wave in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axes.plot(segment_phase, segment_wave, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential slicer input (mV)")
    axes.set_xlim(0, 2)
    axes.grid(True, alpha=0.3)
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_eye: wrote {args.out}")


if __name__ == "__main__":
    main()
