"""Datasheet plots from the bench outputs of the search, search_50k and model benches.

Usage: python doc/plots.py RUN_FOLDER [OUT_FOLDER]
RUN_FOLDER holds the search, search_50k and model benches at tt, slow and fast: the folder that
`signoff run signoff/sokel_tune.toml` leaves (build/signoff/sokel_tune), or build/plots-run from `make plots`.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sokel import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CODE_LINES = ["ftrim0", "ftrim1", "ftrim2", "ftrim3", "ftrim4", "ftrim5", "ctrim0", "ctrim1", "ctrim2"]


def bench(run, name, corner, file):
    path = os.path.join(run, "spec", name, corner, file)
    if not os.path.isfile(path):
        raise SystemExit(f"plots: {path} is missing")
    return path


def figure():
    plot, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, out, name):
    plot.tight_layout()
    plot.savefig(os.path.join(out, name))
    plt.close(plot)


def response(run, out):
    plot, axes = figure()
    for name, mode, style in (("search", "100 kHz", "-"), ("search_50k", "50 kHz", "--")):
        for corner in CORNERS:
            frequency, (magnitude,) = measure.read_columns(bench(run, name, corner, "search_ac.txt"), 1)
            axes.semilogx(frequency / 1e3, 20 * np.log10(magnitude), style, color=COLOURS[corner],
                          label=f"{mode}, {corner}")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain, in to out (dB)")
    axes.set_ylim(-30, 3)
    axes.set_title("response at each mode's calibrated code, extracted core")
    axes.legend(fontsize=6, ncol=2)
    save(plot, out, "datasheet_response.png")


def distortion(run, out):
    plot, axes = figure()
    pattern = re.compile(r"^thd_db_(\d+)mvpp$")
    for corner in CORNERS:
        figures = measure.read_figures(bench(run, "model", corner, "command.log"))
        points = sorted((int(pattern.match(name).group(1)), value)
                        for name, value in figures.items() if pattern.match(name))
        if not points:
            raise SystemExit(f"plots: the model run at {corner} printed no distortion")
        level, thd = np.array(points).T
        axes.semilogx(level, thd, "o-", color=COLOURS[corner], label=f"model at P, {corner}")
        search = measure.read_figures(bench(run, "search", corner, "command.log"))
        axes.semilogx([200], [measure.need(search, "thd_db")[0]], "s", color=COLOURS[corner],
                      markerfacecolor="none", markersize=8, label=f"transistors at out, {corner}")
    axes.axhline(-40, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("input (mV peak-to-peak)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("distortion at the calibrated code")
    axes.legend(fontsize=6, ncol=2)
    save(plot, out, "datasheet_thd.png")


def calibration(run, out):
    time, columns = measure.read_columns(bench(run, "model", "tt", "search_tran.txt"), 14)
    done, lines = columns[0], columns[1:10]
    vdd = max(np.max(done), 1e-3)
    bits = [line > vdd / 2 for line in lines]
    ftrim = sum(bits[k].astype(int) << k for k in range(6))
    ctrim = sum(bits[6 + k].astype(int) << k for k in range(3))
    plot, axes = figure()
    axes.step(time * 1e3, ftrim, where="post", label="ftrim")
    axes.step(time * 1e3, 8 * ctrim, where="post", label="8 x ctrim")
    axes.plot(time * 1e3, 60 * (done > vdd / 2), color="grey", linewidth=1, label="done (high)")
    axes.set_xlabel("time from the supply ramp (ms)")
    axes.set_ylabel("code")
    axes.set_title("calibration on the model, tt")
    axes.legend(fontsize=7)
    save(plot, out, "datasheet_calibration.png")


def noise(run, out):
    frequency, (density,) = measure.read_columns(bench(run, "search", "tt", "search_noise.txt"), 1)
    plot, axes = figure()
    axes.loglog(frequency / 1e3, density * 1e9)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("output noise at the calibrated code, tt, .noise")
    save(plot, out, "datasheet_noise.png")


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) == 3 else os.path.dirname(os.path.abspath(__file__))
    try:
        response(run, out)
        distortion(run, out)
        calibration(run, out)
        noise(run, out)
    except measure.MeasureError as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
