import math
import os

from sokel import measure


def figures(frequency, magnitude, time, out, gm_us, gr_us, c_pf):
    """The bench's figures, in the order printed."""

    # with no peak inside the sweep f0 is the edge where the largest point lies, so main_f0_typical sees a
    # frequency outside its window; no gain is printed, so main_gain has no value and fails
    f_largest, _, inside = measure.peak(frequency, magnitude)
    if not inside:
        return [("f0_khz", f"{f_largest / 1e3:.4f}"), ("resonant", "0")]
    f0, gain, q = measure.resonance(frequency, magnitude)
    thd = measure.thd_db(time, out, 100e3, 10)
    f0_formula = gm_us * 1e-6 / (2 * math.pi * c_pf * 1e-12)
    q_formula = gm_us / gr_us
    return [
        ("f0_khz", f"{f0 / 1e3:.4f}"),
        ("gain_db", f"{gain:.4f}"),
        ("thd_db", f"{thd:.3f}"),
        ("f0_formula_khz", f"{f0_formula / 1e3:.4f}"),
        ("q_formula", f"{q_formula:.4f}"),
        ("f0_error_pct", f"{100 * (f0 / f0_formula - 1):.3f}"),
        ("q", f"{q:.4f}"),
        ("q_error_pct", f"{100 * (q / q_formula - 1):.3f}"),
    ]


def main(run):
    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "bandpass_ac.txt"), 1)
    gm_us, gr_us, c_pf = measure.need(measure.read_figures(os.path.join(run, "run.log")), "gm_us", "gr_us", "c_pf")
    time, (out,) = measure.read_columns(os.path.join(run, "bandpass_tran.txt"), 1)
    for name, value in figures(frequency, magnitude, time, out, gm_us, gr_us, c_pf):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        raise SystemExit(f"bandpass: {error}")
