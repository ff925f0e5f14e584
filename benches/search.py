"""Search bench: power-up, calibration through the logic, then .ac and .noise at the found code."""

import math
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
STOP = 1.95e-3
SAVE_FROM = 1.6e-3
PERIODS = 10
FIRST_CODE = (4, 20)
CODE_LINES = ["f0", "f1", "f2", "f3", "f4", "f5", "t0", "t1", "t2"]
DIODE_CURRENT = "@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8[id]"
PAIR_GM = "@m.xdut.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"


def code_bits(ctrim, ftrim):
    bits = {f"f{i}": (ftrim >> i) & 1 for i in range(6)}
    bits.update({f"t{i}": (ctrim >> i) & 1 for i in range(3)})
    return bits


def alter_code(ctrim, ftrim):
    return "\n".join(f"alterparam bit_{line} = {value}" for line, value in code_bits(ctrim, ftrim).items())


def deck(header, netlist):
    code_params = " ".join(f"bit_{line}=0" for line in CODE_LINES)
    lines = [
        "search from power-up",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/analog/sokel_tune.spice",
        f".param from_sources=0 {code_params}",
        "",
        "* supply, mid-rail and reference",
        "vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})",
        "vmid vmid 0 dc {vdd/2} pwl(0 0 20u {vdd/2})",
        "rvcm vmid vcm 2k",
        "iref vdd iref 1u",
        "riref vdd iref 100meg",
        "",
        "* excitation tone and clock",
        "vtone tone vmid dc 0 ac 1 sin(0 0.1 100k 0 0 0)",
        "rtone tone in 1k",
        "vclock clks 0 pulse(0 {vdd} 0 5n 5n {5u-5n} 10u)",
        "rclock clks clk 100",
        "vreset resets 0 pwl(0 0 50u 0 50.005u {vdd})",
        "rreset resets rst_n 1k",
        "creset rst_n 0 0.1p",
        "vload loads 0 0",
        "rload loads trim_load 1k",
        "cload_in trim_load 0 0.1p",
        "",
        "* search logic",
        "ainputs [clk rst_n dec trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load]",
        "+ [d_clk d_rst_n d_dec d_load d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] adc",
        ".model adc adc_bridge in_low = {0.35*vdd} in_high = {0.65*vdd} rise_delay = 1n fall_delay = 1n",
        "alogic [d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_dec d_rst_n d_clk]",
        "+ [d_en d_done d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] search",
        f".model search d_cosim simulation = \"{ROOT}/build/cosim/sokel_search_cosim.so\" delay = 2n",
        "aoutputs [d_en d_done d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]",
        "+ [l_en done l_t2 l_t1 l_t0 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0] dac",
        ".model dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 5n t_fall = 5n",
        "",
        "* code lines: the logic's bridges, or sources at a fixed code",
    ]
    for line in ["en"] + CODE_LINES:
        lines.append(f"rl_{line} l_{line} {line} {{1k + 1e12*from_sources}}")
    for line in CODE_LINES:
        lines.append(f"vs_{line} s_{line} 0 {{vdd*bit_{line}}}")
        lines.append(f"rs_{line} s_{line} {line} {{1e12 - (1e12 - 1k)*from_sources}}")
    lines += [
        "rs_en en 0 {1e12 - (1e12 - 1k)*from_sources}",
        "",
        "xdut vdd 0 vcm iref in out clk en dec f0 f1 f2 f3 f4 f5 t0 t1 t2 sokel_tune",
        "cout out 0 5p",
        "",
        "* degeneration resistor alone, for k",
        "xra ra 0 0 sky130_fd_pr__res_high_po w=0.35 l=150",
        "vra ra 0 0.05",
        "",
        f".save i(vra) v(vdd) v(out) v(done) v(xdut.p) v(vcm) i(vsupply) {DIODE_CURRENT} "
        + " ".join(f"v({line})" for line in CODE_LINES),
        "",
        ".control",
        f"tran 50n {STOP} {SAVE_FROM} 50n",
        "let vdd_level = v(vdd)[length(time) - 1]",
    ]
    for line in CODE_LINES:
        lines += [
            f"let bit_{line} = v({line})[length(time) - 1] gt vdd_level/2",
            f'set level_{line} = "$&bit_{line}"',
        ]
    lines += [
        "wrdata search_tran.txt v(out) v(done) v(xdut.p) v(vcm) i(vsupply) "
        + DIODE_CURRENT + " " + " ".join(f"v({line})" for line in CODE_LINES),
        "",
        "* first trial code, from sources",
        "alterparam from_sources = 1",
        alter_code(*FIRST_CODE),
        "reset",
        "op",
        "ac dec 100 10k 1meg",
        "wrdata search_ac_first.txt mag(v(out))",
        "",
        "* found code, from sources",
    ]
    lines += [f"alterparam bit_{line} = $level_{line}" for line in CODE_LINES]
    lines += [
        "reset",
        "option sparse",
        "op",
        f"let itune_op = {DIODE_CURRENT}",
        f"let gm_op = {PAIR_GM}",
        "let rdeg = 0.05/abs(i(vra))",
        'echo "itune_op = $&itune_op"',
        'echo "gm_op = $&gm_op"',
        'echo "rdeg_ohm = $&rdeg"',
        "ac dec 100 10k 1meg",
        "wrdata search_ac.txt mag(v(out))",
        "save all",
        "noise v(out) vtone dec 50 10k 1meg",
        "setplot previous",
        "wrdata search_noise.txt onoise_spectrum",
        ".endc",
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
    ftrim = sum(bit[f"f{i}"] << i for i in range(6))
    ctrim = sum(bit[f"t{i}"] << i for i in range(3))
    return ctrim, ftrim


def main():
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = os.path.join(ROOT, "build", "cosim", "sokel_search_cosim.so")
    if not os.path.isfile(library):
        raise SystemExit(f"search: {library} is missing; run 'make cosim' first")

    with open(os.path.join(run, "search.sp"), "w") as handle:
        handle.write(deck(header, netlist))
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    open(os.path.join(run, "search.log"), "w").write(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise SystemExit(f"search: ngspice exited with {result.returncode}, see {run}/search.log")
    evaluate(run, vdd)


def evaluate(run, vdd):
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

    # the .ac must have seen the found code
    itune_op, gm_op, rdeg = measure.need(figures, "itune_op", "gm_op", "rdeg_ohm")
    deviation = abs(itune_op / itune_after - 1)
    if deviation > 0.01:
        raise SystemExit(f"search: tuning current at the .ac operating point is {itune_op:.4g} A, "
                         f"after done {itune_after:.4g} A ({100 * deviation:.2f} % apart)")

    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "search_ac_first.txt"), 1)
    f0_first, _, _ = measure.resonance(frequency, magnitude)
    frequency, (magnitude,) = measure.read_columns(os.path.join(run, "search_ac.txt"), 1)
    f0, _, q = measure.resonance(frequency, magnitude)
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
    print(f"k_found = {gm_op * rdeg / 2:.4f}")
    print(f"vp_offset_mv = {offset * 1e3:.4f}")
    print(f"itune_ua = {itune_after * 1e6:.5f}")
    print(f"itune_match_pct = {100 * deviation:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"search: {error}")
