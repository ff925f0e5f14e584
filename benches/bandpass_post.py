import math
import os

from sokel import measure

run = os.environ.get("SIGNOFF_DIR", ".")
frequency, (magnitude,) = measure.read_columns(os.path.join(run, "bandpass_ac.txt"), 1)
gm, gr, capacitance = measure.need(measure.read_figures(os.path.join(run, "run.log")), "gm_us", "gr_us", "c_pf")
time, (out,) = measure.read_columns(os.path.join(run, "bandpass_tran.txt"), 1)
thd = measure.thd_db(time, out, 100e3, 10)
f0_formula = gm * 1e-6 / (2 * math.pi * capacitance * 1e-12)
q_formula = gm / gr

# a response with no peak inside the sweep reports its largest point, so the rows see it
f0, gain, inside = measure.peak(frequency, magnitude)
if inside:
    f0, gain, q = measure.resonance(frequency, magnitude)
print(f"f0_khz = {f0 / 1e3:.4f}")
print(f"gain_db = {gain:.4f}")
print(f"resonant = {int(inside)}")
print(f"thd_db = {thd:.3f}")
print(f"f0_formula_khz = {f0_formula / 1e3:.4f}")
print(f"q_formula = {q_formula:.4f}")
print(f"f0_error_pct = {100 * (f0 / f0_formula - 1):.3f}")
if inside:
    print(f"q = {q:.4f}")
    print(f"q_error_pct = {100 * (q / q_formula - 1):.3f}")
