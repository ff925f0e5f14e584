"""Search bench: power-up, calibration through the logic, then .ac and .noise at the found code."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sokel import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_HZ = 100e3
RELEASE = 50e-6
PERIODS = 10
CODE_LINES = ["ftrim0", "ftrim1", "ftrim2", "ftrim3", "ftrim4", "ftrim5", "ctrim0", "ctrim1", "ctrim2"]
TONE_DEFAULT_MVPP = 200


def tone_vpp():
    """Tone level in volts peak-to-peak, from SEARCH_TONE_MVPP."""
    text = os.environ.get("SEARCH_TONE_MVPP", str(TONE_DEFAULT_MVPP))
    try:
        level = float(text)
    except ValueError:
        raise SystemExit(f"search: SEARCH_TONE_MVPP is {text!r}, not a number of millivolts")
    if not 0 < level <= 1000:
        raise SystemExit(f"search: SEARCH_TONE_MVPP is {text}, outside 0 to 1000 mV")
    return level / 1e3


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


def deck(header, netlist, library, tone):
    probes = core_probes(open(netlist).read())
    lines = [
        "search from power-up",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/analog/sokel_tune.spice",
        f".param tone_vpp = {tone!r}",
        f'.model search d_cosim simulation = "{library}" delay = 2n',
        ".control",
        *(f'set {name} = "{value}"' for name, value in probes.items()),
        ".endc",
        f".include {ROOT}/benches/search.spice",
        ".end",
    ]
    return "\n".join(lines) + "\n"




def found_code(time, columns, vdd):
    """Code lines after done, read at the end of the transient."""
    levels = {line: columns[6 + k][-1] for k, line in enumerate(CODE_LINES)}
    for line, level in levels.items():
        if 0.1 * vdd < level < 0.9 * vdd:
            raise measure.MeasureError(f"code line {line} sits at {level:.3f} V, neither low nor high")
    bit = {line: int(level > vdd / 2) for line, level in levels.items()}
    ftrim = sum(bit[f"ftrim{i}"] << i for i in range(6))
    ctrim = sum(bit[f"ctrim{i}"] << i for i in range(3))
    return ctrim, ftrim


def main():
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = os.path.join(ROOT, "build", "cosim", "sokel_search_cosim.so")
    if not os.path.isfile(library):
        raise SystemExit(f"search: {library} is missing; run 'make cosim' first")

    tone = tone_vpp()

    with open(os.path.join(run, "search.sp"), "w") as handle:
        handle.write(deck(header, netlist, library, tone))
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    open(os.path.join(run, "search.log"), "w").write(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise SystemExit(f"search: ngspice exited with {result.returncode}, see {run}/search.log")
    evaluate(run, vdd, tone)


def evaluate(run, vdd, tone):
    figures = measure.read_figures(os.path.join(run, "search.log"))

    # transient: calibration time, code, distortion, supply current
    time, columns = measure.read_columns(os.path.join(run, "search_tran.txt"), 6 + len(CODE_LINES))
    out, done, p, vcm, supply, diode = columns[:6]
    cal = measure.crossing(time, done, vdd / 2, rising=True, after=RELEASE)
    if time[-1] - cal < PERIODS / CLOCK_HZ:
        raise measure.MeasureError("fewer than ten periods after done")
    ctrim, ftrim = found_code(time, columns, vdd)
    thd = measure.thd_db(time, out, CLOCK_HZ, PERIODS)
    idd = -measure.mean_over_periods(time, supply, CLOCK_HZ, PERIODS)
    itune_after = measure.mean_over_periods(time, diode, CLOCK_HZ, PERIODS)
    offset = measure.mean_over_periods(time, p - vcm, CLOCK_HZ, PERIODS)

    tail_time, tails = measure.read_columns(os.path.join(run, "search_tail.txt"), 2)
    tail_min = measure.lowest_over_periods(tail_time, tails, CLOCK_HZ, PERIODS)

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
    frequency, (density,) = measure.read_columns(os.path.join(run, "search_noise.txt"), 1)
    noise = measure.integrated_noise(frequency, density, 10e3, 1e6)

    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"f0_uncal_khz = {f0_first / 1e3:.4f}")
    print(f"q = {q:.4f}")
    print(f"thd_db = {thd:.3f}")
    print(f"noise_uvrms = {noise * 1e6:.3f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"cal_ms = {cal * 1e3:.5f}")
    print(f"ctrim = {ctrim}")
    print(f"ftrim = {ftrim}")
    print(f"k_found = {gm_op * rdeg:.4f}")
    print(f"vp_offset_mv = {offset * 1e3:.4f}")
    print(f"itune_ua = {itune_after * 1e6:.5f}")
    print(f"itune_match_pct = {100 * deviation:.4f}")
    print(f"fine_step_pct = {step:.4f}")
    print(f"tail_min_v = {tail_min:.4f}")
    print(f"tone_mvpp = {tone * 1e3:g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"search: {error}")
