"""Tables of the model's long records from the command logs that signoff sim leaves."""

import glob
import math
import os
import sys

import numpy as np

from sokel import measure

# each mode: name, tag of its figures, limits of its calibrated f0 row in kHz
MODES = (("100 kHz", "", 97.0, 103.0), ("50 kHz", "_50k", 48.5, 51.5))


def logs(folder):
    return sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "command.log")))


def run_name(path):
    return os.path.basename(os.path.dirname(path))


def searches(figures, tag=""):
    """Found codes and f0 of every search of one mode in one run, the bench's own first."""
    codes = [figures.get(f"search{tag}_code")]
    frequencies = [figures.get(f"search{tag}_f0_khz")]
    index = 1
    while f"record{tag}_code_{index}" in figures:
        codes.append(figures[f"record{tag}_code_{index}"])
        frequencies.append(figures.get(f"record{tag}_f0_khz_{index}"))
        index += 1
    if any(value is None or not math.isfinite(value) for value in codes + frequencies):
        raise measure.MeasureError("a search has no code or no f0")
    return [int(code) for code in codes], frequencies


def spread(codes, frequencies, low, high):
    codes = np.asarray(codes, int)
    frequencies = np.asarray(frequencies, float)
    coarse, fine = codes // 64, codes % 64
    outside = int(np.count_nonzero((frequencies < low) | (frequencies > high)))
    return {
        "searches": codes.size,
        "ctrim": ", ".join(f"{trim}: {count}" for trim, count in zip(*np.unique(coarse, return_counts=True))),
        "ftrim": ", ".join(f"{trim}: {fine[coarse == trim].min()} to {fine[coarse == trim].max()}"
                           for trim in np.unique(coarse)),
        "f0_khz": f"{frequencies.min():.2f} to {frequencies.max():.2f}",
        "f0_sigma_pct": float(100 * np.std(frequencies) / np.mean(frequencies)),
        "outside": outside,
    }


def search_record(folders):
    failed = 0
    print("| run | mode (limits in kHz) | searches | ctrim: count | ctrim: ftrim | f0 (kHz) | f0 sigma (%) | outside |")
    print("|---|---|---|---|---|---|---|---|")
    for folder in folders:
        corner = os.path.basename(folder.rstrip("/"))
        paths = logs(folder)
        for mode, tag, low, high in MODES:
            codes, frequencies, missing = [], [], []
            for path in paths:
                try:
                    found = searches(measure.read_figures(path), tag)
                except measure.MeasureError as error:
                    missing.append(f"{run_name(path)}: {error}")
                    continue
                codes += found[0]
                frequencies += found[1]
            label = f"{mode} ({low:g} to {high:g})"
            if not codes:
                print(f"| {corner} | {label} | no run gave a code | | | | | |")
                failed += 1
                continue
            row = spread(codes, frequencies, low, high)
            print(f"| {corner} | {label} | {row['searches']} | {row['ctrim']} | {row['ftrim']} "
                  f"| {row['f0_khz']} | {row['f0_sigma_pct']:.3f} | {row['outside']} |")
            for line in missing:
                print(f"missing at {corner}, {mode}, {line}")
            failed += len(missing) + (row["outside"] > 0)
    return failed


def thd_record(folders):
    failed = 0
    for folder in folders:
        corner = os.path.basename(folder.rstrip("/"))
        paths = logs(folder)
        if not paths:
            print(f"{corner}: no command log")
            failed += 1
            continue
        figures = measure.read_figures(paths[0])
        levels = sorted((int(name[7:-4]), value) for name, value in figures.items()
                        if name.startswith("thd_db_") and name.endswith("mvpp"))
        if not levels:
            print(f"{corner}: no distortion figures")
            failed += 1
            continue
        code = figures.get("search_code")
        print(f"{corner}, code {code:g}: " + ", ".join(f"{level} mVpp {value:.1f} dB" for level, value in levels))
        failed += any(value > -40 for level, value in levels if level <= 400)
    return failed


def main(argv):
    if len(argv) < 3 or argv[1] not in ("search", "thd"):
        raise SystemExit("usage: python3 -m model.record search|thd FOLDER...")
    failed = (search_record if argv[1] == "search" else thd_record)(argv[2:])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
