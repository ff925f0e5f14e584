"""Search bench: power-up, calibration through the logic, then distortion, .ac and .noise at the found code."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sokel import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODE_LINES = ["ftrim0", "ftrim1", "ftrim2", "ftrim3", "ftrim4", "ftrim5", "ctrim0", "ctrim1", "ctrim2"]
MODE_LINES = ["m", "u0", "u1", "u2"]

# the clock and the tone follow the selected mode, and every time of the bench scales with the period
CLOCK_HZ = {"100k": 100e3, "50k": 50e3}
RELEASE_PERIODS = 4.75

# search record: step capped at a two-hundredth of the period, kept from 16 periods before done
# (172 clock cycles after the release) to a few periods after it
SEARCH_KEEP_PERIODS = 155
SEARCH_STOP_PERIODS = 180
AFTER_DONE_PERIODS = 3
CALIBRATION_PERIODS = 16

# tone record at the found code: settled for 6 periods, then 5 periods at a hundredth of the period
TONE_KEEP_PERIODS = 5.5
TONE_STOP_PERIODS = 11
PERIODS = 5

# .ac and .noise from a tenth of the centre frequency to ten times it
BAND = (0.1, 10)

# the calibrated k that the fine search is planned to end in
FINE_WINDOW = (3.1, 5.0)


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="search from power-up, then .ac, .noise and distortion at the found code")
    parser.add_argument("--tone-mvpp", type=float, default=200.0,
                        help="tone level at in during the search and the distortion run (default 200, the rows' level)")
    parser.add_argument("--tone-phase-deg", type=float, default=0.0,
                        help="phase of the tone's rising zero crossing ahead of the rising clock edge (default 0)")
    parser.add_argument("--iref-ua", type=float, default=1.0, help="reference current into iref (default 1)")
    parser.add_argument("--mode", choices=sorted(CLOCK_HZ), default="100k",
                        help="centre frequency selected by fsel, with the clock and the tone at it (default 100k)")
    parser.add_argument("--second-tone-khz", type=float, default=0.0,
                        help="a second tone of the same level at in during the search, as another carrier (default none)")
    options = parser.parse_args(argv)
    if not 0 < options.tone_mvpp <= 1000:
        parser.error(f"--tone-mvpp {options.tone_mvpp:g} lies outside 0 to 1000 mV")
    if not -90 <= options.tone_phase_deg <= 90:
        parser.error(f"--tone-phase-deg {options.tone_phase_deg:g} lies outside -90 to 90 degrees")
    if not 0 < options.iref_ua <= 2:
        parser.error(f"--iref-ua {options.iref_ua:g} lies outside 0 to 2 uA")
    if not 0 <= options.second_tone_khz <= 1000:
        parser.error(f"--second-tone-khz {options.second_tone_khz:g} lies outside 0 to 1000 kHz")
    return options


def subcircuit(netlist, name):
    """Device lines of the first definition of a subcircuit, continuation lines joined."""
    body = None
    for raw in netlist.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if body is None:
            if words[:2] == [".subckt", name]:
                body = []
            continue
        if words[:1] == [".ends"]:
            return body
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            body.append(line)
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def core_probes(netlist):
    """Probe names for the bias diode, gm1's diode-side pair device and the gm2 common nodes.

    The extracted core is flat with renumbered devices, so its fingers are found by their terminals.
    """
    lines = subcircuit(netlist, "vdta_core")
    if any(line.lower().split()[0] == "xbias" for line in lines):
        diode = ["@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8[id]"]
        pair = ["@m.xdut.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"]
        tails = ("xdut.xcore.xgm2p.tail", "xdut.xcore.xgm2n.tail")
    else:
        diode, pair = [], []
        for line in lines:
            words = line.lower().split()
            if not words[0].startswith("x") or len(words) < 6:
                continue
            name, drain, gate, source, body, model = words[:6]
            # either diffusion may come out as the drain; ngspice gives id and gm in the device's own sense
            ends = {drain, source}
            if model == "sky130_fd_pr__nfet_01v8" and gate == "itune" and body == "vss" and ends == {"itune", "vss"}:
                diode.append(f"@m.xdut.xcore.{name}.m{model}[id]")
            if model == "sky130_fd_pr__nfet_01v8_lvt" and gate == "p" and ends == {"xgm1_d1", "xgm1_s1"}:
                pair.append(f"@m.xdut.xcore.{name}.m{model}[gm]")
        if not diode or not pair:
            raise measure.MeasureError("the extracted core has no bias diode or no gm1 pair device")
        tails = ("xdut.xcore.xgm2p_tail", "xdut.xcore.xgm2n_tail")
    return {
        "diode_saves": " ".join(diode),
        "diode_current": " + ".join(diode),
        "gm1_gm": " + ".join(pair),
        "gm2p_tail": tails[0],
        "gm2n_tail": tails[1],
    }


def steps(clock_hz):
    period = 1 / clock_hz
    return {
        "search_step": period / 200, "search_keep": SEARCH_KEEP_PERIODS * period,
        "search_stop": SEARCH_STOP_PERIODS * period,
        "tone_step": period / 100, "tone_keep": TONE_KEEP_PERIODS * period, "tone_stop": TONE_STOP_PERIODS * period,
        "band_start": BAND[0] * clock_hz, "band_stop": BAND[1] * clock_hz,
    }


def second_tone(options):
    """Another carrier of the tone's level at in during the search, as a current into in beside the tone's 1k.

    A current source leaves the deck's matrix as it is, so the runs without it keep their time points.
    It is off in the runs at the found code, so their distortion is that of the tone alone.
    """
    if not options.second_tone_khz:
        return []
    amplitude = options.tone_mvpp / 2e3 / 1e3
    return [f"isecond 0 in dc 0 sin(0 {{{amplitude!r}*(1 - from_sources)}} {options.second_tone_khz * 1e3!r} 0 0 0)"]


def deck(header, netlist, library, options):
    probes = core_probes(open(netlist).read())
    clock_hz = CLOCK_HZ[options.mode]
    lines = [
        "search from power-up",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/analog/sokel_tune.spice",
        f".param tone_vpp = {options.tone_mvpp / 1e3!r} tone_phase = {options.tone_phase_deg!r} iref_a = {options.iref_ua * 1e-6!r}",
        f".param clock_hz = {clock_hz!r} release = {RELEASE_PERIODS / clock_hz!r} fsel = {int(options.mode == '50k')}",
        f'.model search d_cosim simulation = "{library}" delay = 2n',
        ".control",
        *(f'set {name} = "{value}"' for name, value in probes.items()),
        *(f"set {name} = {value!r}" for name, value in steps(clock_hz).items()),
        ".endc",
        f".include {ROOT}/benches/search.spice",
        *second_tone(options),
        ".end",
    ]
    return "\n".join(lines) + "\n"




def found_code(time, columns, vdd, fsel):
    """Code lines after done, read at the end of the transient, and the mode lines that go with them.

    m follows fsel, and u carries the capacitance bits in the 50 kHz mode only.
    """
    levels = {line: columns[3 + k][-1] for k, line in enumerate(CODE_LINES + MODE_LINES)}
    for line, level in levels.items():
        if 0.1 * vdd < level < 0.9 * vdd:
            raise measure.MeasureError(f"code line {line} sits at {level:.3f} V, neither low nor high")
    bit = {line: int(level > vdd / 2) for line, level in levels.items()}
    ftrim = sum(bit[f"ftrim{i}"] << i for i in range(6))
    ctrim = sum(bit[f"ctrim{i}"] << i for i in range(3))
    expected = {"m": fsel, **{f"u{i}": fsel * bit[f"ctrim{i}"] for i in range(3)}}
    wrong = [line for line in MODE_LINES if bit[line] != expected[line]]
    if wrong:
        raise measure.MeasureError(f"mode lines {', '.join(wrong)} do not match fsel {fsel} and ctrim {ctrim}")
    return ctrim, ftrim


def main():
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = os.path.join(ROOT, "build", "cosim", "sokel_search_cosim.so")
    if not os.path.isfile(library):
        raise SystemExit(f"search: {library} is missing; run 'make cosim' first")

    options = arguments()

    with open(os.path.join(run, "search.sp"), "w") as handle:
        handle.write(deck(header, netlist, library, options))
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    open(os.path.join(run, "search.log"), "w").write(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise SystemExit(f"search: ngspice exited with {result.returncode}, see {run}/search.log")
    evaluate(run, vdd, options)


def accepted_points(log):
    """Accepted time points of the search record and of the tone record, from ngspice's rusage."""
    counts = [int(count) for count in re.findall(r"^Accepted timepoints = (\d+)\s*$", log, re.MULTILINE)]
    if len(counts) != 2:
        raise measure.MeasureError(f"expected the accepted time points of two transients, found {len(counts)}")
    return counts


def evaluate(run, vdd, options):
    log_path = os.path.join(run, "search.log")
    figures = measure.read_figures(log_path)
    search_points, tone_points = accepted_points(open(log_path).read())
    clock_hz = CLOCK_HZ[options.mode]
    period = 1 / clock_hz
    fsel = int(options.mode == "50k")

    # search record: calibration time, code, tuning current after done, supply current while searching
    time, columns = measure.read_columns(os.path.join(run, "search_tran.txt"), 3 + len(CODE_LINES + MODE_LINES))
    done, supply, diode = columns[:3]
    cal = measure.crossing(time, done, vdd / 2, rising=True, after=RELEASE_PERIODS * period)
    if time[-1] - cal < AFTER_DONE_PERIODS * period:
        raise measure.MeasureError(f"fewer than {AFTER_DONE_PERIODS} periods after done")
    ctrim, ftrim = found_code(time, columns, vdd, fsel)
    itune_after = measure.mean_over_periods(time, diode, clock_hz, AFTER_DONE_PERIODS - 1)
    idd_searching = -measure.mean_over_periods(time, supply, clock_hz, CALIBRATION_PERIODS, end=cal)

    # tone record at the found code: distortion, supply current, offset of P, the tails' margin
    time, (out, p, vcm, supply) = measure.read_columns(os.path.join(run, "search_tone.txt"), 4)
    thd = measure.thd_db(time, out, clock_hz, PERIODS)
    idd = -measure.mean_over_periods(time, supply, clock_hz, PERIODS)
    offset = measure.mean_over_periods(time, p - vcm, clock_hz, PERIODS)
    tail_time, tails = measure.read_columns(os.path.join(run, "search_tail.txt"), 2)
    tail_min = measure.lowest_over_periods(tail_time, tails, clock_hz, PERIODS)

    # the .ac must have seen the found code
    itune_op, gm_op, rdeg = measure.need(figures, "itune_op", "gm_op", "rdeg_ohm")
    deviation = measure.tuning_current_gap(itune_op, itune_after)

    # and the fine step's .ac the next code
    ftrim_next, itune_next = measure.need(figures, "ftrim_next", "itune_next_op")
    if ftrim_next != (ftrim + 1 if ftrim < 63 else 62):
        raise measure.MeasureError(f"the fine step was taken at ftrim {ftrim_next:g}, next to {ftrim}")
    if (itune_next - itune_op) * (ftrim_next - ftrim) <= 0:
        raise measure.MeasureError(f"tuning current {itune_next:.4g} A at ftrim {ftrim_next:g} "
                                   f"does not step away from {itune_op:.4g} A at ftrim {ftrim}")

    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "search_ac_first.txt"), 1)
    f0_first, _, _ = measure.resonance(frequency, magnitude)
    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "search_ac.txt"), 1)
    f0, _, q = measure.resonance(frequency, magnitude)
    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "search_ac_next.txt"), 1)
    f0_next, _, _ = measure.resonance(frequency, magnitude)
    step = measure.fine_step_pct(f0, f0_next, ftrim, ftrim_next)
    k_found = gm_op * rdeg
    frequency, (density,) = measure.read_columns(os.path.join(run, "search_noise.txt"), 1)
    noise = measure.integrated_noise(frequency, density, BAND[0] * clock_hz, BAND[1] * clock_hz)

    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"f0_uncal_khz = {f0_first / 1e3:.4f}")
    print(f"q = {q:.4f}")
    print(f"thd_db = {thd:.3f}")
    print(f"noise_uvrms = {noise * 1e6:.3f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"cal_ms = {cal * 1e3:.5f}")
    print(f"code = {64 * ctrim + ftrim}")
    print(f"ctrim = {ctrim}")
    print(f"ftrim = {ftrim}")
    print(f"k_found = {k_found:.4f}")
    print(f"fine_window = {int(FINE_WINDOW[0] <= k_found <= FINE_WINDOW[1])}")
    print(f"idd_searching_ua = {idd_searching * 1e6:.4f}")
    print(f"vp_offset_mv = {offset * 1e3:.4f}")
    print(f"itune_ua = {itune_after * 1e6:.5f}")
    print(f"itune_match_pct = {100 * deviation:.4f}")
    print(f"fine_step_pct = {step:.4f}")
    print(f"tail_min_v = {tail_min:.4f}")
    print(f"tone_mvpp = {options.tone_mvpp:g}")
    print(f"tone_phase_deg = {options.tone_phase_deg:g}")
    print(f"iref_ua = {options.iref_ua:g}")
    print(f"fsel = {fsel}")
    print(f"second_tone_khz = {options.second_tone_khz:g}")
    print(f"search_points = {search_points}")
    print(f"tone_points = {tone_points}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"search: {error}")
