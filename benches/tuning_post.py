import os

from sokel import measure

TRIMS = (0, 4, 7)
FINES = (0, 63)
EXTREMES = [(ctrim, ftrim) for ctrim in (0, 7) for ftrim in FINES]


def read_code(run, ctrim, ftrim):
    """Resonance at one code and its phase turn, refused when the pole pair lies in the right half plane."""
    path = os.path.join(run, f"tuning_c{ctrim}_f{ftrim}.txt")
    frequency, (magnitude, real, imaginary) = measure.read_columns(path, 3)
    f0, gain, q = measure.resonance(frequency, magnitude)
    turn = measure.phase_turn(frequency, magnitude, real, imaginary)
    if turn >= 0:
        raise measure.MeasureError(f"ctrim {ctrim}, ftrim {ftrim}: the phase turns forward by {turn:.1f} degrees "
                                   f"across the resonance at {f0 / 1e3:.2f} kHz, a pole pair in the right half plane")
    return f0, gain, q, turn


def figures(result):
    """The bench's figures from the resonance at each code, in the order printed."""
    return [
        ("span_ratio", f"{result[4, 63][0] / result[4, 0][0]:.4f}"),
        ("q_max", f"{max(result[code][2] for code in EXTREMES):.4f}"),
        ("q_min", f"{min(result[code][2] for code in EXTREMES):.4f}"),
        ("phase_turn_max_deg", f"{max(value[3] for value in result.values()):.2f}"),
        ("f0_lowest_khz", f"{result[7, 0][0] / 1e3:.3f}"),
        ("f0_highest_khz", f"{result[0, 63][0] / 1e3:.3f}"),
    ]


def main(run):
    result = {(ctrim, ftrim): read_code(run, ctrim, ftrim) for ctrim in TRIMS for ftrim in FINES}
    for name, value in figures(result):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        raise SystemExit(f"tuning: {error}")
