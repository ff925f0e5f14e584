# sokel-tune

sokel-tune is a 100 kHz bandpass filter IP for the bio-impedance channel of a SKY130 wearable chip. It
selects the injected carrier from the electrode signal and, at power-up, tunes its own centre frequency to
the excitation clock. With fsel high it works at 50 kHz, the usual carrier of single-frequency
bio-impedance analysis, and it keeps a calibrated code for each centre frequency. Its inductor is a single-VDTA grounded active inductor, L = C0/(gm1*gm2), which
resonates with C1. The series resistor of the classic voltage-mode bandpass is a half-scaled transconductor
gR, so Q = (gm'/gR)*sqrt(C1/C0) = 2 holds at every code and corner. A 3-bit capacitance trim and a 6-bit
current DAC set f0, and a two-stage successive-approximation search decides them by comparing the filter
output with mid-rail at each rising clock edge.

Each transconductor is an lvt NMOS pair with split resistor degeneration RA and one common tail, each
pair device's body on its own source, so gm' = gm/(1 + k) with k = gm*RA. The tail currents come from a
constant-gm reference whose resistor is the RA unit, so k at a given code stays close to the same at every
corner. At a given code f0 moves with the RC product and also with the transistor corner and with
temperature, and calibration takes up all three with the capacitance trim and the fine code. Two small
transconductors in positive feedback, one on Z and one on P, restore the loss of the outputs that load
each node. During the search one half of gR sees mid-rail, so the tone at P and Z is halved and the
third-order pull on f0 quartered.

```
            +------------------------------- vdta_core ----------------------------------+
  in ------>| gR, two halves: (in - P) -> P, (in or vcm - P) -> P  (vcm while en is high)   |
            | gm1: (P - Z) -> Z    gm2p: (Z - vcm) -> Z    gm2n: (vcm - Z) -> P            |--- P --+--> buffer --> out (5 pF)
            | loss restore on Z and on P, C0 bank on Z, clamps on Z and P, tail bias       |        |
            +-------------^-----------------------------------^--------------------------+        +--> comparator --> dec
                          | itune                             | ctrim, m, u  C1 bank on P           (P, vcm)   ^ clk, en
  iref --> gm_bias --> dac: 22-unit base + 6-bit fine         |                                                 |
                       ^ ftrim[5:0]                           |                                                 |
                       +----------- search logic (SystemVerilog) <----- dec, clk, rst_n, fsel ------------------+
```

## Getting started

The project is built and checked with these tools, at the versions found on the design machines:

| Tool | Version | Used for |
|---|---|---|
| ngspice, with XSPICE and d_cosim | 45 | every analog bench |
| Verilator | 5.046 | the search logic in ngspice (d_cosim) and its self-checking bench |
| Icarus Verilog | 13.0 | the logic's reset test |
| OpenVAF (OpenVAF-reloaded) | as installed | the Verilog-A model |
| KLayout, with its Python module | 0.30.8 | drawing the core (`PYTHON_EXE`, default /opt/eda/bin/python3) |
| Magic and Netgen | 8.3.629 and 1.5.321 | DRC, extraction and LVS inside signoff |
| OpenROAD, Yosys and OpenROAD-flow-scripts | 26Q2 and 0.69 | `make flow` (`$FLOW_HOME`) |
| Python 3 with venv, GNU make, patch | 3.13 and 4.4 | the Makefile builds build/venv with numpy, scipy and pytest |
| signoff | 1.6c | the project's sign-off command |

The SKY130 kit must be under `$PDK_ROOT` (sky130A, open_pdks 1.0.493 on the design machines). `signoff`
is a tool that this project needs and is not part of it; it is installed on the design machines. Only
a run whose last line is SIGNOFF PASS is signed off.

Two commands cover normal use. Both start from a fresh clone with nothing built.

| Command | What it runs | One idle core | 8 cores |
|---|---|---|---|
| `make calibrate` | the search from power-up at tt on the whole filter, then .ac, .noise and distortion at the found code; `CALIBRATE_MODE=50k` for the 50 kHz mode | 22.9 minutes on a fresh clone, building included, beside seven other runs | the same, one run |
| `make test` | pytest, the d_cosim smoke run, the layout and the model, then `signoff run` of the three configurations at once | about 6 hours, the sum of its runs (estimated, not run on one core) | 75.9 minutes |

`make calibrate` ends with a line of figures and the rows that they meet, for example:

    search tt: f0_khz=99.907, f0_uncal_khz=100.35, q=2.0211, ..., code=302, ctrim=4, ftrim=46, k_found=4.7443, fine_window=1, ...
    row f0_calibrated, met on the schematic: 99.9073 kHz (at least 97, at most 103) at tt

code is the applied code[8:0] = 64*ctrim + ftrim, with ctrim in code[8:6] and ftrim in code[5:0].
signoff says "on the schematic" for a row whose run holds any block simulated from its schematic. In
this run the core (vdta_core) is simulated from its drawn and extracted layout, and the blocks that the
last line lists (ota, cbank, gm_bias, dac, buffer, comparator) from their schematics. The
records are in build/calibrate/spec/search/tt: the deck (search.sp), ngspice's log (search.log), the
search (search_tran.txt: done, supply current, tuning current and the code lines from 16 periods
before done), the distortion run at the found code (search_tone.txt: out, P, vcm, supply current), the
responses (search_ac*.txt) and the noise density (search_noise.txt), each a wrdata table of time or
frequency and value pairs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vcm | input | mid-rail, vdd/2 |
| iref | input | 1 uA reference current, sourced into the IP |
| in | input | filter input, carries the excitation tone (200 mV peak-to-peak about vcm) during calibration |
| out | output | bandpass output, 5 pF load |
| clk | input | excitation clock of the selected mode, 100 or 50 kHz, rising edge at the rising zero crossing of the tone |
| fsel | input | mode select, high for 50 kHz; asynchronous, synchronised in two stages |
| rst_n | input | low holds the search in reset; release clears both modes' calibration and calibrates the selected one |
| trim_load, trim_in[8:0] | input | apply an external code in place of the searched one |
| code[8:0] | output | applied code of the selected mode: ctrim (code[8:6]) and ftrim (code[5:0]) |
| done | output | the selected mode is calibrated and no search runs; the comparator is off |
| en | output | a search of the selected mode is in progress: comparator on, one gR half on vcm |
| m, u[2:0] | output | to the banks' second halves: m high in the 50 kHz mode, u = code[8:6] then and 0 otherwise |

The analog top level `analog/sokel_tune.spice` takes the code lines, the enable `en` and the mode lines
`m` and `u[2:0]` from the search logic `rtl/sokel_search.sv`. `en` is high while the search runs; it
turns the comparator on and selects the half-swing input of gR. In the benches the logic is
co-simulated in ngspice through d_cosim with a Verilator model built by `make cosim`.

A change of fsel takes effect on the third rising clock edge after it: m follows, any search in
progress ends with en low, and a mode already calibrated gets its stored code back with done high on
that edge. A mode not yet calibrated starts its own search, with done low and en high, and is
calibrated about 172 cycles later. The clock and the tone must follow the mode.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | analog/ota.spice | lvt NMOS pair (120/0.75), bodies on their own sources, two 70 kohm RA units and one common tail, self-cascoded lvt PMOS mirror with 110 kohm source resistors and a lead capacitor |
| vdta_core | analog/vdta_core.spice | gm1, gm2p, gm2n, gR in two quarter-scale halves with the half-swing select, loss-restoring otas on Z and P (scales 0.037 and 0.0263, with longer tails), tail bias, C0 bank, clamps on Z and P; drawn by layout/vdta_core.py |
| tail_bias | analog/tail_bias.spice | diode for the tails' gate voltage, in the core and in the benches' gm' replicas |
| cbank | analog/cbank.spice | 11 unit base plus 1, 2 and 4 unit trim of 1.14 pF, NMOS bottom-plate switches, and a second half with a 12 unit base and the same trim, whose switches close on m (base) and u[2:0] (trim) in the 50 kHz mode |
| gm_bias | analog/gm_bias.spice | weak-inversion beta multiplier (M = 8) with one RA unit, cascoded, start-up from the iref diode |
| dac | analog/dac.spice | 22 unit base plus 6-bit cascoded binary cells, unit a thirtieth of the gm_bias current; bias for buffer and comparator from iref |
| buffer | analog/buffer.spice | lvt PMOS source follower, body tied to its source |
| comparator | analog/comparator.spice | two-stage preamplifier, coupling capacitors reset at the falling edge, StrongARM latch, SR latch |
| search | rtl/sokel_search.sv | 3 capacitance decisions at fine code 48, then 6 fine decisions, 16-vote majority, 172 clock cycles; fsel synchroniser, a code and a calibrated flag for each mode |

## Results

From the runs of `signoff run` on signoff/sokel_tune.toml, signoff/vdta_core.toml and
signoff/extremes.toml made by `.ci/run` on a clean clone of commit 7591d9d on 2026-12-26, which took
75.9 minutes (4,551 s) on 8 idle cores. The core (vdta_core) is simulated from its drawn layout,
extracted with capacitance only, in every bench that holds the whole filter (search, search_50k,
bandpass, tuning, startup, and the transistor filter of the model bench). gm_bias, the dac, the C1
bank, the buffer and the comparator are simulated from their schematics, and so are the ota replicas
of the vdta and bandpass benches that measure gm' alone. The search figures are those of the search
bench, and in the 50 kHz mode of the search_50k bench: power-up and search, then distortion, .ac and
.noise at the found code in the same ngspice run. Mismatch rows are over 10 fixed-seed samples at tt
(20 on the model).

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0_calibrated (kHz) | 97 to 103 | 99.91 | 100.07 | 100.21 | extracted core | met |
| f0_calibrated_mismatch (kHz) | 97 to 103 | 99.65 to 100.18 | | | extracted core | met |
| f0_calibrated_tight (kHz, stretch) | 98.5 to 101.5 | 99.91 | 100.07 | 100.21 | extracted core | met |
| f0_uncalibrated (kHz, no limit) | | 100.35 | 82.45 | 125.15 | extracted core | measured |
| found code[8:0]: ctrim, ftrim (k = gm*RA there) | | 302: 4, 46 (4.74) | 105: 1, 41 (4.47) | 478: 7, 30 (3.54) | extracted core | |
| q | 1.6 to 2.4 | 2.021 | 2.023 | 1.986 | extracted core | met |
| thd (dB) | at most -40 | -55.1 | -55.8 | -50.4 | extracted core | met |
| noise (uVrms, 10 kHz to 1 MHz) | at most 100 | 91.25 | | | extracted core | met |
| supply_current (uA, after done) | at most 40 | 31.2 | | | extracted core | met |
| supply current while searching (uA, no limit) | | 44.4 | 38.1 | 46.5 | extracted core | measured |
| calibration_time (ms) | at most 2 | 1.760 | 1.760 | 1.760 | extracted core | met |
| main_f0_typical (kHz, fixed mid code) | 90 to 110 | 102.42 | | | extracted core | met |
| main_gain (dB, fixed mid code) | -1 to 1 | 0.10 | 0.08 | -0.14 | extracted core | met |
| gm_ra (smallest over every code) | at least 1.6 | 1.73 | 1.70 | 1.75 | schematic replicas | met |
| gm_ra of the drawn core on its own (signoff/vdta_core.toml, all 64 fine codes) | at least 1.6 | 1.72 | 1.68 | 1.75 | extracted core | met |
| dac_monotonic (smallest step, LSB) | at least 0.1 | 0.999 | 0.999 | 1.000 | schematic | met |
| tuning_span | at least 1.353 | 1.364 | | | extracted core | met |
| stability (largest Q over the extreme codes, left-half-plane poles) | at most 3 | 2.16 | 2.14 | 2.09 | extracted core | met |
| startup (us) | at most 100 | 35.2 | 69.7 | 26.8 | extracted core | met |
| startup_mismatch (us) | at most 100 | 35.9 to 44.6 | | | extracted core | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | RTL | met |
| model_f0 (model against transistors at the fixed mid code, %) | at most 1.5 | 0.20 | | | model | met |
| f0_calibrated_model (kHz, 20 samples with comparator noise) | 97 to 103 | 99.58 to 100.33 | | | model | met |
| model_search (kHz, the project's row: the search on the model, one run a corner) | 97 to 103 | 99.92 | 100.01 | 100.06 | model | met |
| comparator_sense (the project's row) | at least 1 | 1 | | | model | met |
| dynamic_range (dB, stretch) | at least 60 | 73.0 | 71.2 | 71.2 | model | met, an upper bound (see below) |
| flow_setup_slack, flow_hold_slack (ns, slow and fast libraries, 5 % derate) | at least 0 | 96.8, 0.119 | | | routed logic | met |
| flow_violations (routing, antenna, KLayout markers) | 0 | 0 | | | routed logic | met |

The rows of the 50 kHz mode, from the same run:

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0_calibrated_50k (kHz) | 48.5 to 51.5 | 50.03 | 50.03 | 50.07 | extracted core | met |
| f0_calibrated_50k_tight (kHz, stretch) | 49.25 to 50.75 | 50.03 | 50.03 | 50.07 | extracted core | met |
| f0 at the first trial code (kHz, no limit) | | 50.25 | 41.10 | 62.95 | extracted core | measured |
| found code[8:0]: ctrim, ftrim (k = gm*RA there) | | 302: 4, 46 (4.74) | 107: 1, 43 (4.60) | 476: 7, 28 (3.40) | extracted core | |
| q_50k | 1.6 to 2.4 | 2.016 | 2.013 | 1.978 | extracted core | met |
| thd_50k (dB) | at most -40 | -56.8 | -57.0 | -51.1 | extracted core | met |
| noise_50k (uVrms, 5 kHz to 500 kHz) | at most 100 | 67.55 | | | extracted core | met |
| supply_current_50k (uA, after done) | at most 40 | 31.2 | | | extracted core | met |
| supply current while searching (uA, no limit) | | 44.4 | 38.5 | 45.8 | extracted core | measured |
| calibration_time_50k (ms) | at most 4 | 3.520 | 3.520 | 3.520 | extracted core | met |
| mode_switch (us, first switch to 50 kHz and back, fixed code) | at most 200 | 51.2 | 100.2 | 46.6 | extracted core | met |
| f0_calibrated_model_50k (kHz, 20 samples with comparator noise) | 48.5 to 51.5 | 49.77 to 50.02 | | | model | met |
| search on the model in the 50 kHz mode (kHz, one run a corner, no row) | | 49.94 | 50.00 | 49.97 | model | measured |

The rows of signoff/extremes.toml, the project's own, from the same run, each at its own crossing:

| Row | Limit | Crossing | Figure | Source | Status |
|---|---|---|---|---|---|
| reach_top: f0 at the top code (0, 63) (kHz) | at least 97 | ff, 70 C, 1.62 V, res and cap high | 101.97 | extracted core | met |
| reach_bottom: f0 at the bottom code (7, 0) (kHz) | at most 103 | ss, 0 C, 1.98 V, res and cap low | 89.27 | extracted core | met |

The three runs end SIGNOFF PASS. Every row of both modes is met at the CI corners. signoff/pending
holds the blocks that are not drawn yet (the C1 bank, gm_bias, the dac, the buffer and the comparator)
and the distortion miss at ss, 0 C, 1.98 V with low passives that `make crossings` found (Crossings),
which are the project's own keys and fail nothing in these runs. The five planted faults of the
filter were caught: gm2p's output on P in the schematic and the drawn core alike (aimed at
main_f0_typical), the comparator's inputs swapped in its schematic (aimed at comparator_sense), and in
the logic swapped vote sense, a majority that needs 10 votes where 9 are meant, and a mode change that
leaves en high (all three aimed at logic_bench). model_search and comparator_sense are rows of the
project's own, beside the locked ones: the search on the model in each corner's nominal run, and the
sign of the comparator's decision from the model bench's staircase at tt, which the fault turns to -1
in one model run where model_search reruns three. The vdta_core run passed DRC, LVS, extraction, its
gm_ra row at every corner over all 64 fine codes, and the layout fault (the pair devices' p-well taps
on vss, caught by LVS).

Each bank's first half holds 11 base units and its second half 12. The top code then reaches 97 kHz
where f0 at a held code is lowest (reach_top), and the two modes end within two fine codes of each other
at every corner. The switch back to the 100 kHz mode gives 0 us at every corner: the second half's
plates stay at vss when it opens, and neither node leaves the 20 mV band. In the 100 kHz mode the
second half's floating bottom plates load each node: C0's add about 341 fF on Z (extracted), and C1's
stand as an estimated 0.4 pF on P until C1 is drawn (design notes, Second centre frequency and Reach
at the extremes of the ranges).

CI timing of the same run, by stage: set-up 6 s, pytest and the d_cosim smoke run 42 s, layout and
model 4 s, and the three sign-off runs at once 4,499 s. In the sokel_tune run the rows took 4,316 s and
the faults 179 s; the vdta_core and extremes runs took about 5 and 4 minutes beside it. The search
benches are the longest: the 13 runs of the 100 kHz search in two waves of 22 to 24 and 20 to 21
minutes, then the 3 runs of the 50 kHz search, 20 to 22 minutes, which signoff starts after the other
benches, in the order of the rows of the limits file, and which end the rows phase. A search run has
about 63,000 accepted time points in either mode, because the step is a two-hundredth of the period in
both. The run misses the 30 minutes that CI aims at: on the design machines' current cores a search
run at tt takes 17.4 minutes alone, against about 7 minutes on the machines where CI took 27 to 28
minutes before (design notes, Simulation cost).

Block figures of the same run:

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| k at fine code 0 and 63 (device gm times RA) | 1.73, 5.94 | 1.70, 5.82 | 1.75, 5.97 | vdta bench, schematic replica |
| k at fine code 0 and 63, gm1 (node voltages) | 1.72, 5.91 | 1.68, 5.78 | 1.75, 5.96 | core bench, extracted core |
| noise factor per output, gm and gR half | 3.27, 3.23 | 3.25, 3.20 | 3.30, 3.26 | vdta bench, schematic replica |
| output resistance of one ota (Mohm) | 5.84 | 6.65 | 4.85 | vdta bench, schematic replica |
| lag of the ota's output current at 100 kHz (degree) | 0.43 | 0.44 | 0.42 | vdta bench, schematic replica |
| one fine step at the found code (%), 100 kHz and 50 kHz mode | 0.22, 0.22 | 0.26, 0.24 | 0.37, 0.39 | search and search_50k benches, extracted core |
| common node, lowest on the tone at the found code (V), 100 kHz and 50 kHz mode | 0.300, 0.300 | 0.197, 0.191 | 0.484, 0.492 | search and search_50k benches, extracted core |
| common node, lowest on a 100 mV tone at code 63 (V) | 0.246 | 0.138 | 0.356 | vdta bench, schematic replica |
| gm_bias output current within 5 % of its final value after the supply ramp starts (us) | 15.9 | 17.9 | 13.8 | startup bench, extracted core |

The design target of 0.15 V for the common node at code 63 at slow is missed (0.138 V); the tail keeps
81 mV beyond its saturation voltage there (design notes). The noise shares at tt are degeneration 45 %, mirror resistors 28 %,
pair 20 %, mirror devices 8 %, tail 0.02 % and bias with dac 0.2 % (vdta bench, schematic replica).

### Drawn core

![vdta_core layout](doc/vdta_core_layout.png)

layout/vdta_core.py draws the core with klayout.db (`make layout`, which also writes the picture above).
It is 830.69 by 184.21 um (0.153 mm2). From left to right: the C0 bank (both halves, 37 MIM units of
23.75 um and 3 spares in a ring of shorted dummies, the halves on alternate places and each trim group
centred, one switch a unit along the lower edge), the clamps, the ota groups
(gm1 with gm2p, gm2n, gqz, gqp, and the two gR halves), the half-swing select and the bias diode, all
joined by met2 buses along the top edge. In each group the pair devices sit in p-wells of their own in
one deep n-well, ordered dummy, A1, B1, B2, A2, dummy, and the RA units in the same mirrored order with
dummies at the ends. The tails are fingers of the bias diode's 5/2 unit, so each copies it finger for
finger. KLayout's deck and Magic's full rules find no violation, and netgen matches the 158 devices of
the schematic and its 15 ports.

Each MIM unit's top plate is tied by one met4 strap, 0.5 um wide, over a row of via3 across its middle.
Magic counts met4-to-met3 overlap capacitance straight through a MIM top plate, because capm lies
outside its plane order, so a unit drawn with met4 over its whole plate extracted with 50.9 fF from top
to bottom plate beside the device, which silicon does not have: the field of that met4 ends on the top
plate, which is on its own net. The kit's MIM model is not an area term alone. The combined models that
signoff simulates widen each side of the plate by 0.15 um at typical (14.3 fF on a 23.75 um unit), and
the older models carry a perimeter term (cpmimc, 0.19 fF/um at typical). With the strap a lone unit
extracts with 4.2 fF beside the device (`make mim-unit`), the strap's own overlap through the plate,
which is still an artefact and is left as a known error of the extraction, about 155 fF on Z for the
37 units. The extraction of the vdta_core run under Results puts 565 fF on Z, 359 fF on P and 176 fF
on itune. The design notes give the earlier runs.

### Model

model/sokel_filter.va is the filter in Verilog-A, compiled by OpenVAF and loaded through osdi: the
core's node equations with gm' = gm/(1 + gm*RA) for each of the seven transconductors against the code,
the output conductances that set Q, a third-order term that saturates, white current noise at each
output, and the comparator as a limiter that an adc_bridge and a flip-flop sample into the same
search logic as on the transistors. The model bench (benches/model.py) takes every parameter from
block runs at the corner and sample: the ota replicas' DC sweeps and .noise, the extracted core's node
capacitances with C1, buffer and comparator on P in each mode, and the comparator's trip point, gain
and noise. The mode lines m and u add the capacitance of each bank's second half, measured rather
than taken as equal to the first, and the bench searches in both modes with the clock and the tone at
the mode's frequency. At the fixed code the model's f0 lies within 0.21 % of the transistor filter's
in both modes at every corner.
The model leaves out the buffer's distortion, and its third-order term is fitted over +-0.1 V, so its
distortion above about 400 mV peak-to-peak and dynamic_range are upper bounds; the comparator noise is
the preamplifier's alone. The records of `make model-thd` and `make model-search` are in the design
notes.

### Crossings

`make crossings` ran the benches once on a fresh clone of commit 9e9c332, with the drawn core
extracted, at the crossings of crossings/sokel_tune.toml: 35 runs with none failed by exit status, in
44.8 minutes at 6 runs at a time beside two other search runs. The searches run at ff with high
passives at both ends of supply and temperature, at ss, 70 C, 1.62 V and at ss, 0 C, 1.98 V with low
passives, the 50 kHz search at three of them. At a held code f0 is lowest at ff, 70 C, 1.62 V with
high passives and highest at ss, 0 C, 1.98 V with low passives, and signoff/extremes.toml holds the
reach of the code range at both in CI (reach_top and reach_bottom in Results).

| Crossing | search: code (ctrim, ftrim), k, f0 (kHz) | q, thd (dB) | search_50k: code, k, f0 (kHz) | q, thd (dB) |
|---|---|---|---|---|
| ff, 70 C, 1.62 V, high passives | (0, 53), 5.02, 100.25 | 1.932, -51.1 | (0, 56), 5.22, 50.15 | 1.922, -52.6 |
| ff, 70 C, 1.98 V, high passives | (0, 49), 4.79, 100.07 | 1.950, -51.2 | | |
| ff, 0 C, 1.62 V, high passives | (0, 35), 3.99, 99.93 | 2.040, -53.9 | | |
| ff, 0 C, 1.98 V, high passives | (0, 32), 3.81, 99.75 | 2.056, -52.8 | (0, 34), 3.95, 49.94 | 2.038, -54.1 |
| ss, 70 C, 1.62 V, low passives | (7, 18), 2.79, 100.14 | 2.043, -52.7 | (7, 16), 2.65, 49.82 | 2.030, -53.0 |
| ss, 0 C, 1.98 V, low passives | (7, 10), 2.34, 100.12 | 2.099, -14.2, missed | | |

Every search ends within 1.5 % of its clock. At ss, 0 C, 1.98 V with low passives the distortion run at
the found code, which starts from an operating point, finds P held 301 mV below vcm, a second
equilibrium inside the clamps' dead band, and thd misses its row there. It is listed in
signoff/pending and not mended yet. At ff, 70 C with high passives the output noise is 102.8 uVrms at
1.98 V and 102.6 uVrms at 1.62 V, over the 100 uVrms that the noise row holds at the typical corner.
The block benches ran at three of the crossings, and sf and fs at 1.8 V and 27 C for the comparator.
The figures that come nearest a limit:

| Bench | ff, 70 C, 1.62 V, low passives | ss, 70 C, 1.62 V, low passives | ff, 0 C, 1.98 V, high passives |
|---|---|---|---|
| bandpass: thd (dB), gain (dB) at the fixed code | -52.2, -0.27 | -52.7, 0.04 | -58.1, 0.11 |
| vdta: smallest k | 1.68 | 1.66 | 1.81 |
| tuning: span, largest Q | 1.371, 2.08 | 1.367, 2.14 | 1.355, 2.16 |
| startup (us), mode switch (us) | 22.6, 33.3 | 26.0, 35.8 | 53.0, 85.7 |
| dac: smallest step (LSB) | 0.999 | 0.999 | 0.999 |
| buffer: headroom (mV), thd (dB) | 417, -54.1 | 200, -56.7 | 503, -57.4 |
| comparator: preamplifier bandwidth (MHz) | 34.0 | 33.9 | 22.4 |

The comparator's preamplifier keeps 28.5 and 27.2 MHz at sf and fs with no wrong decision. An earlier
run of the same target, with 140 kohm mirror resistors, found the resonator latched at fine code 63 at
ss, 70 C; the design notes give the cause and the fix.

### Amplitude gap

`make amplitude-gap` ran the search on a fresh clone of commit 7591d9d at tones of 100 and 200 mV
peak-to-peak (design review, case 17), one run each, with the half-swing select in place:

| Corner | 100 mVpp: code, f0 | 200 mVpp: code, f0 | Gap |
|---|---|---|---|
| tt | (4, 46), 99.91 kHz | (4, 46), 99.91 kHz | none |
| fast | (7, 29), 99.84 kHz | (7, 30), 100.21 kHz | 0.38 %, one fine code |

The gap is under the design target of 0.5 % at both corners.

### Conditions of use

`make conditions` ran the search at tt on a fresh clone of commit 7591d9d with the tone 1 degree ahead
of and behind the clock, with iref at 0.8 and 1.2 uA, and beside a second tone of the same level at the
other mode's carrier:

| Run | Code (ctrim, ftrim) | f0 (kHz) |
|---|---|---|
| 100 kHz mode, in phase (the CI run) | (4, 46) | 99.91 |
| tone 1 degree ahead of the clock | (4, 44) | 99.44 |
| tone 1 degree behind the clock | (3, 27) | 100.52 |
| iref 0.8 uA, iref 1.2 uA | (4, 46), (4, 46) | 99.90, 99.91 |
| 100 kHz search beside a 50 kHz tone | (3, 39) | 104.70 |
| 50 kHz mode, in phase (the CI run) | (4, 46) | 50.03 |
| 50 kHz search beside a 100 kHz tone | (4, 46) | 50.03 |

A component at twice the clock has the same value at both edges of a vote and cancels, so the 100 kHz
carrier leaves the 50 kHz search where it was. A component at half the clock changes sign from one vote
to the next and moves the 100 kHz search by 4.8 %. The datasheet's Conditions of use give each
condition under which calibration holds, with the run that sets it.

## Commands

Each command works on a fresh clone; the Makefile builds what it needs first.

    make calibrate       # the search from power-up at tt, figures at the end (see Getting started);
                         # CALIBRATE_MODE=50k for the 50 kHz mode
    make test            # what CI runs: pytest, the d_cosim smoke run, layout, model, the three signoff runs
    make layout          # draws the core into build/gds/vdta_core.gds and doc/vdta_core_layout.png
    make model           # compiles the Verilog-A model with OpenVAF into build/model
    make flow            # the search logic through the stock OpenROAD flow (sky130hd) into build/flow
    make mim-unit        # one C0 unit drawn as the bank draws it, extracted on its own
    make plots           # the datasheet's plots, from the last sign-off run or from runs of their own
    make amplitude-gap   # the search at 100 and 200 mV peak-to-peak at tt and fast (outside CI)
    make conditions      # the search at tt with the tone 1 degree off the clock, iref at 0.8 and 1.2 uA,
                         # and each mode's search beside the other mode's carrier
    make crossings       # each block's bench once at the crossings of crossings/sokel_tune.toml (outside CI)
    make model-thd       # model distortion against input level at each corner (outside CI)
    make model-search    # the search on the model over 220 noise and mismatch seeds a corner (outside CI)

Each command was run once on a fresh clone with nothing built and an empty HOME, several at a time on
8 cores with the job counts given, so the times include waiting for cores. Commits 9e9c332 and 7591d9d
hold the same circuits and benches; 7591d9d adds the pending row and documents:

| Command | Commit | Result | Time |
|---|---|---|---|
| make calibrate | 9e9c332 | code 302 (4, 46), 99.91 kHz, every row of the run met | 22.9 minutes, beside seven other runs |
| make calibrate CALIBRATE_MODE=50k | 9e9c332 | code 302 (4, 46), 50.03 kHz, every row of the run met | 23.0 minutes, beside seven other runs |
| make test (through .ci/run) | 7591d9d | sokel_tune, vdta_core and extremes SIGNOFF PASS | 75.9 minutes on an idle machine |
| make layout, make model, make mim-unit | 9e9c332 | the core, the model and one extracted unit (4.17 fF beside the device) | 3 s, 1 s and 3 s |
| make flow | 9e9c332 | build/flow with its reports | 4.1 minutes |
| make plots PLOTS_JOBS=6 | 7591d9d | no sign-off run there, so the search, search_50k and model benches ran at each corner, then the four plots, the same to the byte as those from the CI run | 24.0 minutes, beside two other search runs |
| make amplitude-gap AMPLITUDE_JOBS=4 | 7591d9d | the four lines of the table under Amplitude gap, beside the conditions runs | 24.3 minutes |
| make conditions CONDITIONS_JOBS=4 | 7591d9d | the six runs under Conditions of use | 46.7 minutes |
| make crossings CROSSINGS_JOBS=6 | 9e9c332 | 35 runs, none failed by exit status, the distortion miss under Crossings | 44.8 minutes |
| make model-thd | 9e9c332 | distortion against level at each corner's found code: -66.6, -62.4 and -64.0 dB at 200 mVpp | 8.5 minutes |
| make model-search MODEL_JOBS=8 | 7591d9d | 220 searches a corner in each mode, none outside its row's limits | 21.1 minutes, alone |

`make test` runs its stages in order (test-unit, test-build, test-signoff, the last running the three
sign-off configurations at once and printing the core's and the extremes' logs after the filter's) and
prints the time of each; `.ci/run` installs the system packages first and prints its own total. A row
or part not yet met is listed in `signoff/pending`, which `make test` prints. It holds the drawings of
the C1 bank, gm_bias, the dac, the buffer and the comparator, and the distortion miss at ss, 0 C,
1.98 V with low passives.

The Makefile builds its own Python environment in build/venv with numpy, scipy and pytest, and puts it
first on the PATH of every command it runs. Commands run by hand, such as `signoff sim`, need
build/venv/bin first on PATH too. The runs outside CI take their cores from AMPLITUDE_JOBS,
CONDITIONS_JOBS, CROSSINGS_JOBS, MODEL_JOBS and PLOTS_JOBS (4 each).

## Documents

- doc/design_review.rst: faults found in the plan before design, and what covers each
- doc/design_notes.rst: design failures met on the way, with cause and fix
- doc/datasheet.rst: the reference manual, with its plots written by doc/plots.py
- doc/vdta_core_layout.png: the drawn core, written by layout/vdta_core.py
