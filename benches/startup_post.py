import os

from sokel import measure

RAMP_END = 20e-6
BURST_END = 300e-6 + 5.25 / 100e3
TO_50K = 500e-6
TO_100K = 750e-6
RECORD_END = 1e-3
TOLERANCE = 0.02


def settling(time, node, vcm, start, end):
    """Settling after start, from the part of the record before end."""
    if time[-1] < end - 1e-9:
        raise measure.MeasureError(f"the record ends at {time[-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")
    keep = time < end
    return measure.settle_time(time[keep], node[keep], vcm[keep], TOLERANCE, start)


def figures(time, z, p, vcm, bias_current):
    """The bench's figures, in the order printed."""
    before = time < BURST_END - 5.25 / 100e3

    # gm_bias's output current from its zero-current state to within 5 % of its value before the burst
    settled = before & (time > BURST_END - 10.25 / 100e3)
    if not settled.any():
        raise measure.MeasureError("the record ends before the burst")
    final = bias_current[settled].mean()
    if not final > 0:
        raise measure.MeasureError(f"gm_bias output current {final:.3g} A before the burst")
    bias = measure.settle_time(time[before], bias_current[before], final, 0.05 * final, time[0])
    power_up = max(measure.settle_time(time[before], node[before], vcm[before], TOLERANCE, RAMP_END)
                   for node in (z, p))
    overload = max(settling(time, node, vcm, BURST_END, TO_50K) for node in (z, p))

    # each switch of mode on its own, the second half's plates closed at the first
    to_50k = max(settling(time, node, vcm, TO_50K, TO_100K) for node in (z, p))
    to_100k = max(settling(time, node, vcm, TO_100K, RECORD_END) for node in (z, p))
    return [
        ("bias_settle_us", f"{bias * 1e6:.3f}"),
        ("settle_power_up_us", f"{power_up * 1e6:.3f}"),
        ("settle_overload_us", f"{overload * 1e6:.3f}"),
        ("settle_us", f"{max(power_up, overload) * 1e6:.3f}"),
        ("mode_to_50k_us", f"{to_50k * 1e6:.3f}"),
        ("mode_to_100k_us", f"{to_100k * 1e6:.3f}"),
        ("mode_settle_us", f"{max(to_50k, to_100k) * 1e6:.3f}"),
    ]


def main(run):
    time, (z, p, vcm, _, bias_current) = measure.read_columns(os.path.join(run, "startup_tran.txt"), 5)
    for name, value in figures(time, z, p, vcm, bias_current):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        raise SystemExit(f"startup: {error}")
