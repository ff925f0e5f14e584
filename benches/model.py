import collections
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402
from sokel import measure  # noqa: E402

CLOCK_HZ = 100e3
FIXED_CTRIM = 3
FIXED_FTRIM = 32
SEARCH_TONE_VPP = 0.2
TRANSCONDUCTORS = ("gm1", "gm2p", "gm2n", "gra", "grb", "gqz", "gqp")
TAIL_CODES = (0, 1, 2, 4, 8, 16, 32)
SWEEP_CODES = (0, 32, 63)
TRIM_CODES = (0, 1, 2, 4)
STAIRCASE_MV = np.round(np.r_[-6.0, -4.0, -3.0, -2.0, np.arange(-1.5, 1.5001, 0.1), 2.0, 3.0, 4.0, 6.0], 3)
STAIRCASE_START = 50e-6
DR_LEVELS_VPP = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6)
RECORD_LEVELS_VPP = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4)
FINE_LINES = ["ftrim0", "ftrim1", "ftrim2", "ftrim3", "ftrim4", "ftrim5"]
TRIM_LINES = ["ctrim0", "ctrim1", "ctrim2"]
GROUP_LINES = ["u0", "u1", "u2"]
MODE_LINES = ["m"] + GROUP_LINES
SEARCH_VECTORS = " ".join(f"v({line})" for line in ["done"] + FINE_LINES + TRIM_LINES + MODE_LINES)

# each mode: fsel, clock and the tag of its decks and figures
Mode = collections.namedtuple("Mode", "select clock tag")
MODES = (Mode(0, CLOCK_HZ, ""), Mode(1, 50e3, "_50k"))

# search timing in clock periods: reset release, record length, maximum step
RELEASE_PERIODS = 5
RECORD_PERIODS = 190
STEPS_PER_PERIOD = 100
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (variable|command)|"
                     r"can't evaluate|unable to find|failed!", re.IGNORECASE | re.MULTILINE)


class Run:
    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.osdi = os.path.join(ROOT, "build", "model", "sokel_filter.osdi")
        self.library = os.path.join(ROOT, "build", "cosim", "sokel_search_cosim.so")
        for path, target in ((self.osdi, "model"), (self.library, "cosim")):
            if not os.path.isfile(path):
                raise SystemExit(f"model: {path} is missing; run 'make {target}' first")

        # one thread a run: the sign-off runs eight of these at once, and ngspice's default of two
        # threads then oversubscribes the cores
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")

    def simulate(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or FAILURE.search(log):
            raise SystemExit(f"model: ngspice failed on {name}, see {self.folder}/{name}.log")
        return measure.read_figures(os.path.join(self.folder, f"{name}.log"))

    def path(self, name):
        return os.path.join(self.folder, name)


def subcircuit_lines(path, name):
    lines, inside = [], False
    for raw in open(path):
        words = raw.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            lines.append(raw.strip())
    raise measure.MeasureError(f"no subcircuit {name} in {path}")


def transconductors():
    """Each ota instance of the core and its parameters, as the schematic gives them."""
    found = {}
    for line in subcircuit_lines(os.path.join(ROOT, "analog", "vdta_core.spice"), "vdta_core"):
        words = line.split()
        if len(words) >= 8 and words[7].lower() == "ota":
            found[words[0].lower()[1:]] = " ".join(words[8:])
    if sorted(found) != sorted(TRANSCONDUCTORS):
        raise measure.MeasureError(f"the core's otas are {sorted(found)}, the model's {sorted(TRANSCONDUCTORS)}")
    return found


def top_loads_on_p():
    """Estimated wire loads on p in the top level."""
    loads = []
    for line in subcircuit_lines(os.path.join(ROOT, "analog", "sokel_tune.spice"), "sokel_tune"):
        words = line.split()
        if words[0].lower().startswith("c") and "p" in (words[1].lower(), words[2].lower()):
            loads.append(words[3])
    return loads


def top_level_text():
    """The top level's subcircuit without its includes, which the netlist already holds."""
    text = open(os.path.join(ROOT, "analog", "sokel_tune.spice")).read()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def code_sources(names):
    return [f"v{name} {name}s 0 0\nr{name} {name}s {name} 1k" for name in names]


def alter_code(run, names, code):
    return [f"alter v{name} dc = {run.vdd * level}" for name, level in zip(names, bits(code, len(names)))]


def mode_levels(mode, ctrim):
    """m, then u0 to u2: the capacitance bits in the 50 kHz mode, zero in the 100 kHz mode."""
    return [mode.select] + (bits(ctrim, len(TRIM_LINES)) if mode.select else [0] * len(TRIM_LINES))


def mode_ties(mode, ctrim):
    """m and u0 to u2 of a transistor deck at one capacitance code, tied to the rails as the logic sets them."""
    return " ".join("vdd" if level else "0" for level in mode_levels(mode, ctrim))


def supplies(run, mid_rail_resistance=None):
    """Supply, reference and mid-rail, the last through the resistance when one is given."""
    if mid_rail_resistance is None:
        mid_rail = f"vmid vcm 0 {run.vdd / 2}"
    else:
        mid_rail = f"vmid vmid 0 {run.vdd / 2}\nrvcm vmid vcm {mid_rail_resistance}"
    return f"""vsupply vdd 0 {run.vdd}
{mid_rail}
iref vdd iref 1u
riref iref vdd 100meg
"""


# transconductor replicas

def ota_deck(run, otas):
    lines = [
        "transconductor replicas for the model",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {ROOT}/analog/tail_bias.spice",
        supplies(run),
        *code_sources(FINE_LINES),
        "xgmb vdd 0 iref igm gm_bias",
        "xdac vdd 0 iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune_dac ibuf icmp dac",
        f"vibuf ibuf 0 {run.vdd - 1.2}",
        f"vicmp icmp 0 {run.vdd - 1.2}",
        "vtail itune_dac itune 0",
        "xbias itune 0 tail_bias",
        "vin gin vcm dc 0 ac 0",
    ]
    for name, parameters in otas.items():
        lines += [
            f"x{name} vdd 0 gin vcm o_{name} itune ota {parameters}",
            f"vs_{name} o_{name} s_{name} dc 0 ac 0",
            f"rs_{name} s_{name} vcm 1 noisy=0",
        ]
    currents = " ".join(f"i(vs_{name})" for name in otas)
    lines += [".control"]

    # tail current at each fine bit, transfer curves at three codes
    for code in TAIL_CODES + SWEEP_CODES[1:]:
        lines += alter_code(run, FINE_LINES, code)
        lines += ["op", "let tail = i(vtail)", f'echo "tail_{code} = $&tail"']
        if code in SWEEP_CODES:
            lines += ["dc vin -0.1 0.1 0.01", f"wrdata ota_dc_{code}.txt {currents}"]

    # output conductance and noise at the fixed code
    lines += alter_code(run, FINE_LINES, FIXED_FTRIM)
    lines += ["op"]
    lines += [f"alter vs_{name} ac = 1" for name in otas]
    lines += ["ac lin 1 100k 100k"]
    lines += [f"let go = -real(i(vs_{name}))\necho \"go_{name} = $&go\"" for name in otas]
    lines += [f"alter vs_{name} ac = 0" for name in otas]
    lines += ["alter vin ac = 1", "option sparse"]
    for name in otas:
        lines += [f"noise v(s_{name}) vin lin 3 90k 110k", "setplot previous",
                  f"wrdata ota_noise_{name}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_otas(run, otas, figures):
    tails = measure.need(figures, *(f"tail_{code}" for code in TAIL_CODES))
    weights = fit.tail_weights([abs(tail) for tail in tails])
    linear = {name: [] for name in otas}
    cubic = {name: [] for name in otas}
    for code in SWEEP_CODES:
        voltage, currents = measure.read_columns(run.path(f"ota_dc_{code}.txt"), len(otas))
        for name, current in zip(otas, currents):
            one, three = fit.odd_terms(voltage, current)
            linear[name].append(one)
            cubic[name].append(three / one)

    ratios = [fit.tail_ratio(weights, code) for code in SWEEP_CODES]
    k_boltzmann = 1.380649e-23
    parameters = {f"w{bit}": weight for bit, weight in enumerate(weights)}
    report = {}
    for name in otas:
        ra, k0 = fit.degeneration(SWEEP_CODES, linear[name], weights)
        vn = fit.cubic_voltage(ratios, k0, cubic[name])
        gm_fixed = fit.effective_gm(ra, k0, fit.tail_ratio(weights, FIXED_FTRIM))
        go = measure.need(figures, f"go_{name}")[0]
        frequency, (density,) = measure.read_columns(run.path(f"ota_noise_{name}.txt"), 1)
        current_noise = float(np.interp(CLOCK_HZ, frequency, density))
        noise_factor = current_noise ** 2 / (4 * k_boltzmann * (run.temp + 273.15) * gm_fixed)
        parameters.update({f"ra_{name}": ra, f"k0_{name}": k0, f"vn_{name}": vn,
                           f"lo_{name}": go / gm_fixed, f"nf_{name}": noise_factor})
        worst = max(abs(fit.effective_gm(ra, k0, ratio) / measured - 1) for ratio, measured in zip(ratios, linear[name]))
        report[name] = (gm_fixed, worst)
    return parameters, report


# node capacitances of the core and the loads on p

def node_deck(run, mode):
    # the trim groups of the second half follow the capacitance code in the 50 kHz mode, so they get sources there
    loads = [f"cw_top{index} pn 0 {value}" for index, value in enumerate(top_loads_on_p())]
    mode_lines = "vdd " + " ".join(GROUP_LINES) if mode.select else mode_ties(mode, 0)
    lines = [
        f"node capacitances for the model, fsel {mode.select}",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {ROOT}/analog/tail_bias.spice",
        supplies(run),
        *code_sources(FINE_LINES),
        *code_sources(TRIM_LINES),
        *(code_sources(GROUP_LINES) if mode.select else []),
        "xgmb vdd 0 iref igm gm_bias",
        "xdac vdd 0 iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp dac",
        f"xcore vdd 0 vcm vcm pn zn itune ctrim0 ctrim1 ctrim2 en {mode_lines} vdta_core",
        "ven en 0 0",
        "vclk clk 0 0",
        "vzn zn vcm dc 0 ac 0",
        "vpn pn vcm dc 0 ac 0",
        f"xc1 0 pn ctrim0 ctrim1 ctrim2 {mode_lines} cbank",
        "xbuf vdd 0 pn out ibuf buffer",
        "cout out 0 5p",
        "xcmp vdd 0 pn vcm clk en icmp dec comparator",
        *loads,
        ".control",
    ]
    lines += alter_code(run, FINE_LINES, FIXED_FTRIM)
    for trim in TRIM_CODES:
        lines += alter_code(run, TRIM_LINES, trim)
        if mode.select:
            lines += alter_code(run, GROUP_LINES, trim)
        lines += [
            "alter vzn ac = 1",
            "alter vpn ac = 0",
            f"ac lin 1 {mode.clock:g} {mode.clock:g}",
            "let cz = imag(-i(vzn))/(2*pi*frequency)",
            f'echo "cz{mode.tag}_{trim} = $&cz"',
            "alter vzn ac = 0",
            "alter vpn ac = 1",
            f"ac lin 1 {mode.clock:g} {mode.clock:g}",
            "let cp = imag(-i(vpn))/(2*pi*frequency)",
            f'echo "cp{mode.tag}_{trim} = $&cp"',
        ]

    # buffer noise at the fixed code, p held
    if mode.select == 0:
        lines += alter_code(run, TRIM_LINES, FIXED_CTRIM)
        lines += ["option sparse", "noise v(out) vpn dec 20 10k 1meg", "setplot previous",
                  "wrdata buffer_noise.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_nodes(run, figures):
    """Node capacitances in both modes from the figures of both node decks, and the buffer's noise."""
    parameters = {}
    for node in ("z", "p"):
        first = measure.need(figures, *(f"c{node}_{trim}" for trim in TRIM_CODES))
        second = measure.need(figures, *(f"c{node}_50k_{trim}" for trim in TRIM_CODES))
        base, steps = fit.trim_steps(first)
        added, groups = fit.second_half(first, second)
        parameters[f"c{node}"] = base
        parameters.update({f"c{node}{bit}": step for bit, step in enumerate(steps)})
        parameters[f"c{node}m"] = added
        parameters.update({f"c{node}u{bit}": group for bit, group in enumerate(groups)})
    frequency, (density,) = measure.read_columns(run.path("buffer_noise.txt"), 1)
    return parameters, measure.integrated_noise(frequency, density, 10e3, 1e6)


# transistor filter at the fixed code

def filter_deck(run, mode):
    # the mode lines are tied: sources on them moved f0 of the 100 kHz mode by 0.01 %, and u tied to the
    # capacitance lines left the 50 kHz mode's operating point to gmin stepping, which took three times as long
    lines = [
        f"transistor filter at the fixed code, fsel {mode.select}",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {ROOT}/analog/tail_bias.spice",
        top_level_text(),
        supplies(run, "2k"),
        "vtone tone vmid dc 0 ac 1",
        "rtone tone in 1k",
        f"vclock clks 0 pulse(0 {run.vdd} 0 5n 5n {5e-6 - 5e-9} 10u)",
        "rclock clks clk 100",
        "ven ens 0 0",
        "ren ens en 1k",
        *code_sources(FINE_LINES + TRIM_LINES),
        f"xdut vdd 0 vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 {mode_ties(mode, FIXED_CTRIM)} sokel_tune",
        "cload out 0 5p",
        f".nodeset v(xdut.p)={run.vdd / 2} v(xdut.z)={run.vdd / 2}",
        ".control",
        *alter_code(run, FINE_LINES, FIXED_FTRIM),
        *alter_code(run, TRIM_LINES, FIXED_CTRIM),
        "ac dec 200 10k 1meg",
        f"wrdata filter{mode.tag}_ac.txt mag(v(out))",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# comparator: decisions over a staircase, preamplifier gain and noise

def staircase():
    """Input about vcm that steps at the far half of each period, so the rising edge sees each level."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(STAIRCASE_MV * 1e-3):
        edge = STAIRCASE_START + index * 10e-6
        points += [(edge - 2.5e-6, 0.0), (edge - 2.4e-6, level), (edge + 2.4e-6, level), (edge + 2.5e-6, 0.0)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def comparator_deck(run):
    end = STAIRCASE_START + len(STAIRCASE_MV) * 10e-6
    lines = [
        "comparator for the model's limiter",
        f".include {run.header}",
        f".include {run.netlist}",
        f"vdd vdd 0 {run.vdd}",
        f"vcm vcm 0 {run.vdd / 2}",
        f"vclk clks 0 pulse(0 {run.vdd} 0 5n 5n {5e-6 - 5e-9} 10u)",
        f"ven ens 0 pwl(0 0 22u 0 22.01u {run.vdd})",

        # decisions
        f"vstep step 0 pwl({staircase()})",
        "bin inps 0 v = v(vcm) + v(step)",
        "rinp inps inp 1k",
        "rinn vcm inn 1k",
        "rclk clks clk 100",
        "ren ens en 1k",
        "ibias ibias 0 1u",
        "xcmp vdd 0 inp inn clk en ibias dec comparator",
        "cdec dec 0 5f",

        # preamplifier with the clock held high
        f"vpre pres 0 dc {run.vdd / 2} ac 1",
        "rpre pres pre_p 1k",
        "rpren vcm pre_n 1k",
        "rpreclk vdd pre_clk 100",
        "rpreen vdd pre_en 1k",
        "ipre pre_bias 0 1u",
        "xpre vdd 0 pre_p pre_n pre_clk pre_en pre_bias pre_dec comparator",
        ".option method=gear reltol=1e-4",
        ".control",
        "save v(dec)",
        f"tran 50n {end:.6g}",
        "wrdata comparator_tran.txt v(dec)",
        "save all",
        "op",
        "ac lin 1 100k 100k",
        "let preamp = mag(v(xpre.stage2_p) - v(xpre.stage2_n))",
        'echo "preamp_gain = $&preamp"',
        "option sparse",
        "noise v(xpre.stage2_p, xpre.stage2_n) vpre dec 20 1k 200meg",
        "setplot previous",
        "wrdata comparator_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_comparator(run, figures):
    gain = measure.need(figures, "preamp_gain")[0]
    time, (dec,) = measure.read_columns(run.path("comparator_tran.txt"), 1)
    decisions = []
    for index in range(len(STAIRCASE_MV)):
        level = np.interp(STAIRCASE_START + index * 10e-6 + 4e-6, time, dec)
        if 0.1 * run.vdd < level < 0.9 * run.vdd:
            raise measure.MeasureError(f"decision {index} sits at {level:.3f} V")
        decisions.append(int(level > run.vdd / 2))
    sense, trip_mv = fit.trip_point(STAIRCASE_MV, decisions)
    frequency, (density,) = measure.read_columns(run.path("comparator_noise.txt"), 1)
    sigma = {mode.tag: fit.sampled_noise(frequency, density, gain, 0.5 / mode.clock) for mode in MODES}
    return sense, gain, trip_mv * 1e-3, sigma


# model decks

def model_card(run, parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model filter sokel_filter vdd={run.vdd} {values}"


def model_head(run, title, parameters, seed=None):
    return [
        title,
        f".option seed={seed or run.seed}",
        f".temp {run.temp}",
        ".control",
        f"pre_osdi {run.osdi}",
        ".endc",
        model_card(run, parameters),
        f"vmid vcm 0 {run.vdd / 2}",
        "nfilter in p z vcm en ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 m u0 u1 u2 filter",
    ]


def fixed_code_deck(run, parameters, ftrim, ctrim, name, mode, levels=()):
    """The model at one code: .ac and .noise, then a tone at each level."""
    lines = model_head(run, f"model at ftrim {ftrim}, ctrim {ctrim}, fsel {mode.select}", parameters)
    lines += [f"vtone tone vcm dc 0 ac 1 sin(0 0.05 {mode.clock:g} 0 0 0)", "rtone tone in 1k", "ven en 0 0"]
    levels_of_lines = bits(ftrim, 6) + bits(ctrim, 3) + mode_levels(mode, ctrim)
    for line, level in zip(FINE_LINES + TRIM_LINES + MODE_LINES, levels_of_lines):
        lines.append(f"v{line} {line} 0 {run.vdd * level}")
    lines += [
        ".control",
        "option sparse",
        "op",
        "ac dec 200 10k 1meg",
        f"wrdata {name}_ac.txt mag(v(p))",
        "noise v(p) vtone dec 50 10k 1meg",
        "setplot previous",
        f"wrdata {name}_noise.txt onoise_spectrum",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"alter @vtone[sin] = [ 0 {level / 2} {mode.clock:g} 0 0 0 ]",
            "tran 20n 200u 0 20n",
            f"wrdata {name}_tone{index}.txt v(p)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(run, parameters, comparator, seed, name, mode):
    sense, gain, trip, sigmas = comparator
    sigma = sigmas[mode.tag]
    period = 1 / mode.clock
    release = RELEASE_PERIODS * period
    # the latch sees the difference of the samples at the falling and the rising edge, twice the tone's value
    # at p, so the limiter on p gets twice the preamplifier's gain and half its trip and noise
    limiter = (f".model limiter sokel_limiter gain={2 * sense * gain:.6g} offset={trip / 2:.6g} "
               f"low=0 swing={run.vdd}")
    lines = model_head(run, f"search on the model, fsel {mode.select}", parameters, seed)
    lines += [
        limiter,
        f'.model search d_cosim simulation = "{run.library}" delay = 2n',
        f"vtone tone vcm dc 0 sin(0 {SEARCH_TONE_VPP / 2} {mode.clock:g} 0 0 0)",
        "rtone tone in 1k",
        f"vclock clks 0 pulse(0 {run.vdd} 0 5n 5n {period / 2 - 5e-9:.9g} {period:.9g})",
        "rclock clks clk 100",
        f"vreset resets 0 pwl(0 0 {release:.9g} 0 {release + 5e-9:.9g} {run.vdd})",
        "rreset resets rst_n 1k",
        "creset rst_n 0 0.1p",
        "vload trim_load 0 0",
        f"vfsel fsel 0 {run.vdd * mode.select}",

        # comparator noise, one draw a period
        # it changes a quarter period after the rising edge: a step on the clock's falling edge hung ngspice
        f"vnoise pn p dc 0 trrandom(2 {period:.9g} {period / 4:.9g} {sigma / 2:.6g} 0)",
        "nlimiter pn vcm limited limiter",
        "alimit [limited clk] [d_limited d_clk_latch] limit_bridge",
        f".model limit_bridge adc_bridge in_low = {run.vdd / 2} in_high = {run.vdd / 2} rise_delay = 1n fall_delay = 1n",
        "alatch d_limited d_clk_latch null null d_dec null latch",
        ".model latch d_dff clk_delay = 1n set_delay = 1n reset_delay = 1n rise_delay = 1n fall_delay = 1n",

        # search logic, bridged as on the transistors; its m and u drive the model's
        "ainputs [clk rst_n trim_load fsel trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load]",
        "+ [d_clk d_rst_n d_load d_fsel d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] adc",
        f".model adc adc_bridge in_low = {0.35 * run.vdd} in_high = {0.65 * run.vdd} rise_delay = 1n fall_delay = 1n",
        "alogic [d_fsel d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_dec d_rst_n d_clk]",
        "+ [d_u2 d_u1 d_u0 d_m d_en d_done d_ctrim2 d_ctrim1 d_ctrim0 d_ftrim5 d_ftrim4 d_ftrim3 d_ftrim2 d_ftrim1 d_ftrim0] search",
        "aoutputs [d_u2 d_u1 d_u0 d_m d_en d_done d_ctrim2 d_ctrim1 d_ctrim0 d_ftrim5 d_ftrim4 d_ftrim3 d_ftrim2 d_ftrim1 d_ftrim0]",
        "+ [u2 u1 u0 m en done ctrim2 ctrim1 ctrim0 ftrim5 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0] dac",
        f".model dac dac_bridge out_low = 0 out_high = {run.vdd} t_rise = 5n t_fall = 5n",
        ".control",
        f"save {SEARCH_VECTORS} v(en)",
        f"tran {period / STEPS_PER_PERIOD:.9g} {RECORD_PERIODS * period:.9g} 0 {period / STEPS_PER_PERIOD:.9g}",
        f"wrdata {name}_tran.txt {SEARCH_VECTORS}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_search(run, name, mode):
    time, columns = measure.read_columns(run.path(f"{name}_tran.txt"), len(SEARCH_VECTORS.split()))
    done = measure.crossing(time, columns[0], run.vdd / 2, rising=True)
    ctrim, ftrim = fit.found_code([column[-1] for column in columns[1:]], run.vdd, mode.select)
    return done, ctrim, ftrim


def resonance(run, name):
    frequency, (magnitude,) = measure.read_columns(run.path(f"{name}_ac.txt"), 1)
    return measure.resonance(frequency, magnitude)


def distortion(run, name, levels):
    figures = []
    for index, _ in enumerate(levels):
        time, (value,) = measure.read_columns(run.path(f"{name}_tone{index}.txt"), 1)
        figures.append(measure.thd_db(time, value, CLOCK_HZ, 10))
    return figures


def search_seed(run, mode, index):
    """The first search of the 100 kHz mode keeps the run's seed, and every other search draws its own."""
    if mode.select == 0 and index == 0:
        return run.seed
    return run.seed * 1000 + 500 * mode.select + index


def main():
    run = Run()
    otas = transconductors()

    # block runs at this corner and sample
    parameters, report = read_otas(run, otas, run.simulate("ota", ota_deck(run, otas)))
    figures = {}
    for mode in MODES:
        figures.update(run.simulate(f"nodes{mode.tag}", node_deck(run, mode)))
    nodes, buffer_noise = read_nodes(run, figures)
    parameters.update(nodes)
    comparator = read_comparator(run, run.simulate("comparator", comparator_deck(run)))

    # model against the transistors at the fixed code
    fixed = {}
    for mode in MODES:
        run.simulate(f"filter{mode.tag}", filter_deck(run, mode))
        name = f"fixed{mode.tag}"
        run.simulate(name, fixed_code_deck(run, parameters, FIXED_FTRIM, FIXED_CTRIM, name, mode))
        fixed[mode] = resonance(run, f"filter{mode.tag}")[0], resonance(run, name)

    # search on the model in each mode
    # more searches, each with its own comparator noise, only for the long record
    repeats = int(os.environ.get("MODEL_SEARCH_SEEDS") or 1)
    found = {}
    for mode in MODES:
        found[mode] = []
        for index in range(repeats):
            name = f"search{mode.tag}{index or ''}"
            run.simulate(name, search_deck(run, parameters, comparator, search_seed(run, mode, index), name, mode))
            found[mode].append(read_search(run, name, mode))

    # the found code: distortion and noise in the 100 kHz mode, resonance in both
    levels = DR_LEVELS_VPP
    if os.environ.get("MODEL_THD_RECORD"):
        levels = tuple(sorted(set(DR_LEVELS_VPP) | set(RECORD_LEVELS_VPP)))
    at_found = {}
    for mode in MODES:
        _, ctrim, ftrim = found[mode][0]
        name = f"found{mode.tag}"
        run.simulate(name, fixed_code_deck(run, parameters, ftrim, ctrim, name, mode, levels if mode.select == 0 else ()))
        at_found[mode] = resonance(run, name)
    frequency, (density,) = measure.read_columns(run.path("found_noise.txt"), 1)
    noise = math.hypot(measure.integrated_noise(frequency, density, 10e3, 1e6), buffer_noise)
    thd = distortion(run, "found", levels)
    largest = fit.level_at_thd(levels, thd)

    for mode in MODES:
        for index, (_, other_ctrim, other_ftrim) in enumerate(found[mode][1:], 1):
            name = f"other{mode.tag}{index}"
            run.simulate(name, fixed_code_deck(run, parameters, other_ftrim, other_ctrim, name, mode))
            print(f"record{mode.tag}_code_{index} = {other_ctrim * 64 + other_ftrim}")
            print(f"record{mode.tag}_f0_khz_{index} = {resonance(run, name)[0] / 1e3:.4f}")

    sense, gain, trip, sigmas = comparator
    for mode in MODES:
        f0_transistor, (f0_fixed, _, q_fixed) = fixed[mode]
        print(f"f0_error{mode.tag}_pct = {fit.error_pct(f0_fixed, f0_transistor):.4f}")
        print(f"f0_model{mode.tag}_khz = {f0_fixed / 1e3:.4f}")
        print(f"f0_transistor{mode.tag}_khz = {f0_transistor / 1e3:.4f}")
        print(f"q_model{mode.tag} = {q_fixed:.4f}")
    for mode in MODES:
        done, ctrim, ftrim = found[mode][0]
        f0_found, _, q_found = at_found[mode]
        print(f"search{mode.tag}_f0_khz = {f0_found / 1e3:.4f}")
        print(f"search{mode.tag}_q = {q_found:.4f}")
        print(f"search{mode.tag}_ctrim = {ctrim}")
        print(f"search{mode.tag}_ftrim = {ftrim}")
        print(f"search{mode.tag}_code = {ctrim * 64 + ftrim}")
        print(f"search{mode.tag}_done_ms = {done * 1e3:.4f}")
    print(f"dr_db = {fit.dynamic_range_db(largest / 2, noise):.3f}")
    print(f"thd_1pct_vpp = {largest:.4f}")
    print(f"noise_uvrms = {noise * 1e6:.3f}")
    print(f"buffer_noise_uvrms = {buffer_noise * 1e6:.3f}")
    for level, figure in zip(levels, thd):
        print(f"thd_db_{round(level * 1e3)}mvpp = {figure:.3f}")
    print(f"comparator_sense = {sense}")
    print(f"comparator_gain = {gain:.4f}")
    print(f"comparator_trip_mv = {trip * 1e3:.4f}")
    for mode in MODES:
        print(f"comparator_noise{mode.tag}_uv = {sigmas[mode.tag] * 1e6:.3f}")
    for name, (gm_fixed, worst) in report.items():
        print(f"gm_{name}_us = {gm_fixed * 1e6:.5f}")
        print(f"gm_fit_{name}_pct = {100 * worst:.4f}")
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"model: {error}")
