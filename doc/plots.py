"""Datasheet plots from the CSV files that the tuning and loop benches leave in their run folders.

python3 doc/plots.py tuning RUN/tuning_curves.csv doc/tuning_tt.png "LABEL"
python3 doc/plots.py lock RUN/lock_transient.csv doc/lock_tt.png "LABEL"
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


def lock(source, target, label):
    times, errors = zip(*((float(row["time_ns"]) / 1e3, float(row["phase_error_ps"])) for row in rows(source)))
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(times, errors, marker=".", markersize=3, linewidth=0.8)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("divider edge less reference edge (ps)")
    axes.set_title(f"Lock from a 1 ns phase error at 800 MHz, N = 16 ({label})", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("tuning", "lock"):
        raise SystemExit(__doc__)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](*sys.argv[2:])
