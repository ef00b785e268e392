"""Datasheet plots from the CSV files that the tuning and loop benches leave in their run folders.

python3 doc/plots.py tuning RUN/tuning_curves.csv doc/tuning_tt.png "LABEL"
python3 doc/plots.py lock doc/lock.png "LABEL" CORNER=RUN/lock_transient.csv ...
python3 doc/plots.py step doc/step.png "LABEL" CORNER=RUN ...
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def rows(path):
    with open(path, newline="") as stream:
        found = list(csv.DictReader(stream))
    if not found:
        raise SystemExit(f"{path} holds no rows")
    return found


def tuning(source, target, label):
    bands = {}
    for row in rows(source):
        bands.setdefault(int(row["band"]), []).append((float(row["vf_v"]), float(row["frequency_mhz"])))
    figure, axes = pyplot.subplots(figsize=(6, 4.2), dpi=100)
    for band, points in sorted(bands.items()):
        volts, megahertz = zip(*sorted(points))
        axes.plot(volts, megahertz, marker=".", linewidth=1, label=str(band), color=pyplot.cm.viridis(band / 15))
    axes.axhspan(600, 800, color="0.92", zorder=0)
    axes.set_xlabel("vf (V), across the filter window")
    axes.set_ylabel("phase 0 frequency (MHz)")
    axes.set_title(f"Tuning curves, 16 bands ({label})", fontsize=10)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def trajectory(path):
    """Times in us from the first compared divided edge, and phase errors in ps."""
    points = [(float(row["time_ns"]), float(row["phase_error_ps"])) for row in rows(path)]
    start = points[0][0]
    return [(time - start) / 1e3 for time, _ in points], [error for _, error in points]


def corners(arguments):
    pairs = [argument.split("=", 1) for argument in arguments]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise SystemExit(__doc__)
    return pairs


def lock(target, label, *arguments):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for corner, path in corners(arguments):
        times, errors = trajectory(path)
        axes.plot(times, errors, marker=".", markersize=2, linewidth=0.8, label=corner)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("time from the first compared edge (us)")
    axes.set_ylabel("divider edge less reference edge (ps)")
    axes.set_title(f"Lock from a 1 ns phase error at 800 MHz, N = 16 ({label})", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def step(target, label, *arguments):
    pairs = corners(arguments)
    figure, panels = pyplot.subplots(1, len(pairs), figsize=(3 * len(pairs), 3.2), dpi=100, sharey=True,
                                     squeeze=False)
    for axes, (corner, folder) in zip(panels[0], pairs):
        times, errors = trajectory(f"{folder}/lock_transient.csv")
        model_times, model_errors = trajectory(f"{folder}/model_transient.csv")
        axes.plot(times, errors, linewidth=1.2, label="settling run")
        axes.plot(model_times, model_errors, linewidth=0.9, linestyle="--", label="model")
        axes.set_xlim(0, 1.5)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("time (us)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("phase error (ps)")
    panels[0][0].legend(fontsize=7)
    figure.suptitle(f"Response to a 1 ns phase step, model against the loop ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    plots = {"tuning": tuning, "lock": lock, "step": step}
    if len(sys.argv) < 5 or sys.argv[1] not in plots or sys.argv[1] == "tuning" and len(sys.argv) != 5:
        raise SystemExit(__doc__)
    plots[sys.argv[1]](*sys.argv[2:])
