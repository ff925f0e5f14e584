import os

from sokel import measure

RAMP_END = 20e-6
BURST_END = 300e-6 + 5.25 / 100e3
TOLERANCE = 0.02

run = os.environ.get("SIGNOFF_DIR", ".")
time, (z, p, vcm, _, bias_current) = measure.read_columns(os.path.join(run, "startup_tran.txt"), 5)
before = time < BURST_END - 5.25 / 100e3

# gm_bias's output current from its zero-current state to within 5 % of its value before the burst
settled = before & (time > BURST_END - 10.25 / 100e3)
final = bias_current[settled].mean()
if not final > 0:
    raise SystemExit(f"startup: gm_bias output current {final:.3g} A before the burst")
bias = measure.settle_time(time[before], bias_current[before], final, 0.05 * final, time[0])
print(f"bias_settle_us = {bias * 1e6:.3f}")
power_up = max(measure.settle_time(time[before], node[before], vcm[before], TOLERANCE, RAMP_END) for node in (z, p))
overload = max(measure.settle_time(time, node, vcm, TOLERANCE, BURST_END) for node in (z, p))
print(f"settle_power_up_us = {power_up * 1e6:.3f}")
print(f"settle_overload_us = {overload * 1e6:.3f}")
print(f"settle_us = {max(power_up, overload) * 1e6:.3f}")
