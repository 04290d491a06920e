"""Datasheet plots from the loop, osc and model bench folders.

    python3 -m radphase.plots LOOP_FOLDER OUT_FOLDER
    python3 -m radphase.plots tuning CORNER OSC_FOLDER OUT_FOLDER
    python3 -m radphase.plots curves CORNER OSC_FOLDER OUT_FOLDER
    python3 -m radphase.plots noise CORNER MODEL_FOLDER OUT_FOLDER
    python3 -m radphase.plots full CORNER LOOP_FULL_FOLDER OUT_FOLDER
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np

from radphase import measure


def lock_plot(time, vctrl, errors_path, label, title, out_path):
    errors = np.loadtxt(errors_path)
    ref_time = errors[:, 0] / 50.0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(time * 1e6, vctrl, color="tab:blue")
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(ref_time, errors[:, 1] * 1e12, "o-", markersize=2, label=label)
    bottom.plot(ref_time, errors[:, 2] * 1e12, "--", label="model")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("phase error (ps)")
    bottom.grid(True, alpha=0.3)
    bottom.legend()
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def lock_transient(loop_folder, out_folder):
    time, (_, _, vctrl, _) = measure.read_wrdata(os.path.join(loop_folder, "settle_waves.txt"))
    lock_plot(time, vctrl, os.path.join(loop_folder, "phase_error.txt"), "settling run",
              "Lock at N = 16, tt (loop bench settling run, extracted vco)",
              os.path.join(out_folder, "lock_transient.png"))


def lock_full(folder, out_folder, corner="tt"):
    time, (_, _, _, _, vctrl) = measure.read_wrdata(os.path.join(folder, "full_waves.txt"))
    lock_plot(time, vctrl, os.path.join(folder, "full_phase_error.txt"), "whole loop on transistors",
              f"Lock at N = 16, {corner} (make loop-full, extracted vco)",
              os.path.join(out_folder, f"lock_full_{corner}.png"))


def tuning_points(text):
    """{band: [(vdd - vctrl, MHz), ...]} from the point lines of an osc run, each band at two
    or more control voltages, ascending."""
    points = {}
    for band, drop, freq in re.findall(r"^band (\d+) vdd-vctrl (\S+) f_mhz (\S+)", text, re.MULTILINE):
        try:
            point = (float(drop), float(freq))
        except ValueError:
            raise ValueError(f"tuning point of band {band} is not a number: {drop} V, {freq} MHz") from None
        if not all(np.isfinite(point)) or point[1] <= 0:
            raise ValueError(f"tuning point of band {band} is not usable: {drop} V, {freq} MHz")
        points.setdefault(int(band), []).append(point)
    if sorted(points) != list(range(8)):
        raise ValueError(f"tuning points for bands {sorted(points)}, not 0 to 7")
    for band, curve in points.items():
        drops = [drop for drop, _ in curve]
        if len(curve) < 2 or len(set(drops)) != len(drops):
            raise ValueError(f"band {band} has {len(curve)} tuning points at {drops} V")
        points[band] = sorted(curve)
    return points


def osc_log(osc_folder):
    """The output of an osc run: run.log of the deck or command.log of the command bench."""
    for name in ("command.log", "run.log"):
        path = os.path.join(osc_folder, name)
        if os.path.isfile(path):
            return path
    raise ValueError(f"{osc_folder} holds neither command.log nor run.log")


def tuning_curves(osc_folder, out_folder, corner="tt", run="osc bench"):
    with open(osc_log(osc_folder)) as handle:
        points = tuning_points(handle.read())

    figure, axis = plt.subplots(figsize=(6, 4))
    for band in sorted(points):
        curve = points[band]
        axis.plot([p[0] for p in curve], [p[1] for p in curve], "o-", markersize=3, linewidth=1,
                  label=f"band {band}")
    axis.axhspan(400, 800, color="grey", alpha=0.1)
    axis.set_xlabel("vdd - vctrl (V)")
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(ticker.FixedLocator([100, 150, 200, 300, 400, 600, 800, 1000, 1500, 2000, 3000]))
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Ring tuning at {corner} ({run}, extracted vco)", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(out_folder, f"tuning_{corner}.png"), dpi=80)
    plt.close(figure)


def phase_noise(folder, out_folder, corner="tt"):
    from radphase import noise

    frequency, curves = noise.read_curves(os.path.join(folder, "phase_noise.txt"))
    figure, axis = plt.subplots(figsize=(6, 4))
    styles = {"total": dict(color="black", linewidth=2), "reference": dict(linestyle="--"), "divider": dict(linestyle=":")}
    for name, level in curves.items():
        axis.semilogx(frequency, level, label=name.replace("_", " "), **styles.get(name, dict(linewidth=1)))
    axis.axvspan(*noise.JITTER_BAND, color="grey", alpha=0.08)
    axis.set_ylim(max(min(np.min(level) for level in curves.values()), -180), np.max(curves["total"]) + 10)
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {corner} (model estimate, extracted vco)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out_folder, "phase_noise.png"), dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) == 5 and argv[1] in ("tuning", "curves", "noise", "full"):
        corner, folder, out_folder = argv[2:]
        os.makedirs(out_folder, exist_ok=True)
        if argv[1] == "curves":
            tuning_curves(folder, out_folder, corner, "osc bench curves, make band-tables")
            return 0
        draw = {"tuning": tuning_curves, "noise": phase_noise, "full": lock_full}[argv[1]]
        draw(folder, out_folder, corner)
        return 0
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    # the tuning plots come from the five-point curves of make band-tables, not from the
    # loop's two-point osc run
    loop_folder, out_folder = argv[1:]
    os.makedirs(out_folder, exist_ok=True)
    lock_transient(loop_folder, out_folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
