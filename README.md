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
| `make calibrate` | the search from power-up at tt on the whole filter, then .ac, .noise and distortion at the found code; `CALIBRATE_MODE=50k` for the 50 kHz mode | 7.6 minutes on a fresh clone, building included, beside seven other runs | the same, one run |
| `make test` | pytest, the d_cosim smoke run, the layout and the model, then `signoff run` of both configurations at once | about 3 hours, the sum of its runs (estimated, not run on one core) | 28.0 minutes |

`make calibrate` ends with a line of figures and the rows that they meet, for example:

    search tt: f0_khz=99.87, f0_uncal_khz=94.415, q=2.0207, ..., code=238, ctrim=3, ftrim=46, k_found=4.7443, fine_window=1, ...
    row f0_calibrated, met on the schematic: 99.8699 kHz (at least 97, at most 103) at tt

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

From the runs of `signoff run signoff/sokel_tune.toml` and `signoff run signoff/vdta_core.toml` made
by `.ci/run` on a clean clone of commit 4bdbaee on 2026-12-25, which took 28.0 minutes (1,677 s) on 8
idle cores. The core (vdta_core) is simulated from its drawn layout, extracted with capacitance only,
in every bench that holds the whole filter (search, search_50k, bandpass, tuning, startup, and the
transistor filter of the model bench). gm_bias, the dac, the C1 bank, the buffer and the comparator
are simulated from their schematics, and so are the ota replicas of the vdta and bandpass benches that
measure gm' alone. The search figures are those of the search bench, and in the 50 kHz mode of the
search_50k bench: power-up and search, then distortion, .ac and .noise at the found code in the same
ngspice run. Mismatch rows are over 10 fixed-seed samples at tt (20 on the model).

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0_calibrated (kHz) | 97 to 103 | 99.87 | 100.06 | 100.20 | extracted core | met |
| f0_calibrated_mismatch (kHz) | 97 to 103 | 99.82 to 100.16 | | | extracted core | met |
| f0_calibrated_tight (kHz, stretch) | 98.5 to 101.5 | 99.87 | 100.06 | 100.20 | extracted core | met |
| f0_uncalibrated (kHz, no limit) | | 94.42 | 77.53 | 117.80 | extracted core | measured |
| found code[8:0]: ctrim, ftrim (k = gm*RA there) | | 238: 3, 46 (4.74) | 41: 0, 41 (4.47) | 414: 6, 30 (3.54) | extracted core | |
| q | 1.6 to 2.4 | 2.021 | 2.023 | 1.985 | extracted core | met |
| thd (dB) | at most -40 | -55.1 | -55.8 | -50.4 | extracted core | met |
| noise (uVrms, 10 kHz to 1 MHz) | at most 100 | 91.24 | | | extracted core | met |
| supply_current (uA, after done) | at most 40 | 31.2 | | | extracted core | met |
| supply current while searching (uA, no limit) | | 44.4 | 38.1 | 46.5 | extracted core | measured |
| calibration_time (ms) | at most 2 | 1.760 | 1.760 | 1.760 | extracted core | met |
| main_f0_typical (kHz, fixed mid code) | 90 to 110 | 95.99 | | | extracted core | met |
| main_gain (dB, fixed mid code) | -1 to 1 | 0.09 | 0.07 | -0.15 | extracted core | met |
| gm_ra (smallest over every code) | at least 1.6 | 1.73 | 1.70 | 1.75 | schematic replicas | met |
| gm_ra of the drawn core on its own (signoff/vdta_core.toml, all 64 fine codes) | at least 1.6 | 1.72 | 1.68 | 1.75 | extracted core | met |
| dac_monotonic (smallest step, LSB) | at least 0.1 | 0.999 | 0.999 | 1.000 | schematic | met |
| tuning_span | at least 1.353 | 1.363 | | | extracted core | met |
| stability (largest Q over the extreme codes, left-half-plane poles) | at most 3 | 2.14 | 2.13 | 2.07 | extracted core | met |
| startup (us) | at most 100 | 36.9 | 73.1 | 28.3 | extracted core | met |
| startup_mismatch (us) | at most 100 | 37.6 to 46.8 | | | extracted core | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | RTL | met |
| model_f0 (model against transistors at the fixed mid code, %) | at most 1.5 | 0.20 | | | model | met |
| f0_calibrated_model (kHz, 20 samples with comparator noise) | 97 to 103 | 99.54 to 100.32 | | | model | met |
| model_search (kHz, the project's row: the search on the model, one run a corner) | 97 to 103 | 99.89 | 99.99 | 99.95 | model | met |
| comparator_sense (the project's row, from run 2deafc8) | at least 1 | 1 | | | model | met |
| dynamic_range (dB, stretch) | at least 60 | 73.1 | 71.2 | 74.7 | model | met, an upper bound (see below) |
| flow_setup_slack, flow_hold_slack (ns, slow and fast libraries, 5 % derate) | at least 0 | 96.8, 0.119 | | | routed logic | met |
| flow_violations (routing, antenna, KLayout markers) | 0 | 0 | | | routed logic | met |

The rows of the 50 kHz mode, from the same run:

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0_calibrated_50k (kHz) | 48.5 to 51.5 | 49.95 | 50.02 | 50.01 | extracted core | met |
| f0_calibrated_50k_tight (kHz, stretch) | 49.25 to 50.75 | 49.95 | 50.02 | 50.01 | extracted core | met |
| f0 at the first trial code (kHz, no limit) | | 48.72 | 39.84 | 61.03 | extracted core | measured |
| found code[8:0]: ctrim, ftrim (k = gm*RA there) | | 226: 3, 34 (3.92) | 30: 0, 30 (3.72) | 483: 7, 35 (3.89) | extracted core | |
| q_50k | 1.6 to 2.4 | 2.026 | 2.029 | 1.973 | extracted core | met |
| thd_50k (dB) | at most -40 | -55.8 | -56.4 | -52.1 | extracted core | met |
| noise_50k (uVrms, 5 kHz to 500 kHz) | at most 100 | 68.00 | | | extracted core | met |
| supply_current_50k (uA, after done) | at most 40 | 28.0 | | | extracted core | met |
| supply current while searching (uA, no limit) | | 41.2 | 35.9 | 47.8 | extracted core | measured |
| calibration_time_50k (ms) | at most 4 | 3.520 | 3.520 | 3.520 | extracted core | met |
| mode_switch (us, first switch to 50 kHz and back, fixed code) | at most 200 | 52.6 | 101.9 | 48.1 | extracted core | met |
| f0_calibrated_model_50k (kHz, 20 samples with comparator noise) | 48.5 to 51.5 | 49.71 to 50.15 | | | model | met |
| search on the model in the 50 kHz mode (kHz, one run a corner, no row) | | 49.88 | 49.89 | 50.04 | model | measured |

Both runs end SIGNOFF PASS. Every row of both modes is met. signoff/pending holds only the blocks
that are not drawn yet (the C1 bank, gm_bias, the dac, the buffer and the comparator), which are the
project's own keys and fail nothing in these runs. The five planted faults were caught: gm2p's output
on P in the schematic and the drawn core alike (aimed at main_f0_typical), the comparator's inputs
swapped in its schematic (aimed at model_search in the run of 4bdbaee, whose search on the model then
runs to a code end, and now at comparator_sense), and in the logic swapped vote sense, a majority that
needs 10 votes where 9 are meant, and a mode change that leaves en high (all three aimed at
logic_bench). model_search and comparator_sense are rows of the project's own, beside the locked ones:
the search on the model in each corner's nominal run, and the sign of the comparator's decision from
the model bench's staircase at tt, which the fault turns to -1 in one model run where model_search
reruns three. The vdta_core run passed
DRC, LVS, extraction, its gm_ra row at every corner over all 64 fine codes, and the layout fault (the
pair devices' p-well taps on vss, caught by LVS).

The switch back to the 100 kHz mode gives 0 us at every corner: the second half's plates stay at vss
when it opens, and neither node leaves the 20 mV band. In the 100 kHz mode the second half's floating
bottom plates load each node: C0's add 341 fF on Z (extracted), and C1's stand as an estimated 0.4 pF
on P until C1 is drawn. This moves main_f0_typical from 98.17 to 95.99 kHz, the found code at tt and
slow up by eight fine steps, and the one at fast from (7, 39) to (6, 30) (design notes, Second centre
frequency).

CI timing of the same run, by stage: set-up 2 s, pytest and the d_cosim smoke run 20 s, layout and
model 1 s, and both sign-off runs at once 1,654 s. In the sokel_tune run the rows took 1,464 s and the
faults 188 s; the vdta_core run took about 2 minutes beside it. The search benches are the longest: the 13
runs of the 100 kHz search in two waves of about 7.5 minutes, then the 3 runs of the 50 kHz search,
which signoff starts after the other benches, in the order of the rows of the limits file, and which
end the rows phase. A search run has about 63,000 accepted time points in either mode, because the
step is a two-hundredth of the period in both. The two modes' runs at tt took 6.9 minutes side by side
on an otherwise idle machine (signoff sim on the working tree before commit 7edb861).

Block figures of the same run:

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| k at fine code 0 and 63 (device gm times RA) | 1.73, 5.94 | 1.70, 5.82 | 1.75, 5.97 | vdta bench, schematic replica |
| k at fine code 0 and 63, gm1 (node voltages) | 1.72, 5.91 | 1.68, 5.78 | 1.75, 5.96 | core bench, extracted core |
| noise factor per output, gm and gR half | 3.27, 3.23 | 3.25, 3.20 | 3.30, 3.26 | vdta bench, schematic replica |
| output resistance of one ota (Mohm) | 5.84 | 6.65 | 4.85 | vdta bench, schematic replica |
| lag of the ota's output current at 100 kHz (degree) | 0.43 | 0.44 | 0.42 | vdta bench, schematic replica |
| one fine step at the found code (%), 100 kHz and 50 kHz mode | 0.22, 0.32 | 0.26, 0.36 | 0.37, 0.31 | search and search_50k benches, extracted core |
| common node, lowest on the tone at the found code (V), 100 kHz and 50 kHz mode | 0.300, 0.340 | 0.197, 0.231 | 0.484, 0.465 | search and search_50k benches, extracted core |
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
extracts with 4.2 fF beside the device (`make mim-unit`), the strap's own
overlap through the plate, which is still an artefact and is left as a known error of the extraction,
about 155 fF on Z for the 37 units. The extraction puts 565 fF on Z, 359 fF on P and 176 fF on itune
(`signoff run signoff/vdta_core.toml` on commit 97d5046). The design notes give the earlier runs.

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

`make crossings` ran each block's bench once on a fresh clone of commit 0632b03, with the drawn core
extracted, at the crossings of crossings/sokel_tune.toml: 30 runs with none failed, in 26.8 minutes at 2
runs at a time beside other runs. The crossings are ff at 70 C and 1.62 V with low passives, ss at
70 C and 1.62 V with low passives, ff at 0 C and 1.98 V with high passives, and sf and fs at 1.8 V and
27 C for the comparator. The figures that come nearest a limit:

| Bench | ff, 70 C, 1.62 V | ss, 70 C, low passives | ff, 0 C, high passives |
|---|---|---|---|
| search: f0 (kHz), code (ctrim, ftrim), k | | 99.97, (7, 28), 3.48 | 98.55, (0, 63), 5.96 |
| search: q, thd (dB) | | 2.023, -53.8 | 2.013, -55.5 |
| search_50k: f0 (kHz), code (ctrim, ftrim), k | | 49.99, (7, 21), 3.00 | 49.98, (0, 51), 5.14 |
| search_50k: q, thd (dB) | | 2.022, -54.5 | 2.021, -56.6 |
| bandpass: thd (dB), gain (dB) at the fixed code | -51.3, -0.28 | -53.1, 0.02 | -60.2, 0.10 |
| vdta: smallest k | 1.68 | 1.66 | 1.81 |
| tuning: span, largest Q | 1.371, 2.07 | 1.367, 2.13 | 1.354, 2.15 |
| startup (us), mode switch (us) | 23.7, 34.4 | 27.2, 36.7 | 55.8, 88.3 |
| dac: smallest step (LSB) | 0.999 | 0.999 | 0.999 |
| buffer: headroom (mV), thd (dB) | 417, -54.1 | 200, -56.7 | 503, -57.4 |
| comparator: preamplifier bandwidth (MHz) | 34.0 | 33.9 | 22.4 |

The comparator's preamplifier keeps 28.5 and 27.2 MHz at sf and fs with no wrong decision. Every search
ends within its row's limits, but the two modes together leave the capacitance trim no spare step. At
ff, 0 C with high passives the 100 kHz search ends at the top fine code, 63, with k = 5.96 and f0 1.45 %
low (it ended at (0, 57) and 99.93 kHz before the banks' second halves, whose floating plates now load
this mode), and at ss, 70 C with low passives the 50 kHz search ends at ctrim 7 with k = 3.00, under
the fine window of 3.1 to 5, where one fine step is 0.52 %. search.fine_window is 0 at both. The modes
sit about 12 fine codes apart because the fixed capacitance on Z and P does not double with the banks;
the design notes give the figures and the change planned with the drawing of C1. An earlier run of the
same target, with 140 kohm mirror resistors, found the resonator latched at fine code 63 at ss, 70 C;
the design notes give the cause and the fix.

### Amplitude gap

`make amplitude-gap` ran the search on a fresh clone of commit 0632b03 at tones of 100 and 200 mV
peak-to-peak (design review, case 17), one run each, with the half-swing select in place:

| Corner | 100 mVpp: code, f0 | 200 mVpp: code, f0 | Gap |
|---|---|---|---|
| tt | (3, 46), 99.87 kHz | (3, 46), 99.87 kHz | none |
| fast | (7, 47), 99.99 kHz | (6, 30), 100.20 kHz | 0.21 %, at another capacitance code |

The gap is under the design target of 0.5 % at both corners.

### Conditions of use

`make conditions` ran the search at tt on a fresh clone of commit 0632b03 with the tone 1 degree ahead
of and behind the clock, with iref at 0.8 and 1.2 uA, and beside a second tone of the same level at the
other mode's carrier:

| Run | Code (ctrim, ftrim) | f0 (kHz) |
|---|---|---|
| 100 kHz mode, in phase (the CI run) | (3, 46) | 99.87 |
| tone 1 degree ahead of the clock | (3, 44) | 99.41 |
| tone 1 degree behind the clock | (2, 27) | 100.50 |
| iref 0.8 uA, iref 1.2 uA | (3, 46), (3, 46) | 99.87, 99.88 |
| 100 kHz search beside a 50 kHz tone | (2, 39) | 104.68 |
| 50 kHz mode, in phase (the CI run) | (3, 34) | 49.95 |
| 50 kHz search beside a 100 kHz tone | (3, 34) | 49.95 |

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
8 cores with the job counts given, so the times include waiting for cores:

| Command | Commit | Result | Time |
|---|---|---|---|
| make calibrate | 0632b03 | code 238 (3, 46), 99.87 kHz, every row of the run met | 7.6 minutes |
| make calibrate CALIBRATE_MODE=50k | 0632b03 | code 226 (3, 34), 49.95 kHz, every row of the run met | 7.7 minutes |
| make test (through .ci/run) | 4bdbaee, 2deafc8 | sokel_tune and vdta_core SIGNOFF PASS, the same figures in both | 28.0 and 27.1 minutes on an idle machine |
| make layout, make model, make mim-unit | 0632b03 | the core, the model and one extracted unit (4.17 fF beside the device) | about 1 s each |
| make flow | 0632b03 | build/flow with its reports | 1.7 minutes |
| make plots | 0632b03 | no sign-off run there, so the search, search_50k and model benches ran at each corner, 2 at a time, then the four plots | 25.6 minutes |
| make amplitude-gap | 0632b03 | the four lines of the table under Amplitude gap, 1 run at a time | 29.4 minutes |
| make conditions | 0632b03 | the six runs under Conditions of use, 2 at a time | 22.1 minutes |
| make crossings | 0632b03 | 30 runs, none failed, 2 at a time | 26.8 minutes |
| make model-thd | 0632b03 | distortion against level at each corner's found code: -66.6, -62.4 and -70.6 dB at 200 mVpp | 3.2 minutes |
| make model-search MODEL_JOBS=8 | 0632b03 | 220 searches a corner in each mode, none outside its row's limits | 10.0 minutes |

`make test` runs its stages in order (test-unit, test-build, test-signoff, the last running both
sign-off configurations at once and printing the core's log after the filter's) and prints the time of
each; `.ci/run` installs the system packages first and prints its own total. A row or part not yet met
is listed in `signoff/pending`, which `make test` prints. It holds the drawings of the C1 bank,
gm_bias, the dac, the buffer and the comparator.

The Makefile builds its own Python environment in build/venv with numpy, scipy and pytest, and puts it
first on the PATH of every command it runs. Commands run by hand, such as `signoff sim`, need
build/venv/bin first on PATH too. The runs outside CI take their cores from AMPLITUDE_JOBS,
CONDITIONS_JOBS, CROSSINGS_JOBS, MODEL_JOBS and PLOTS_JOBS (4 each).

## Documents

- doc/design_review.rst: faults found in the plan before design, and what covers each
- doc/design_notes.rst: design failures met on the way, with cause and fix
- doc/datasheet.rst: the reference manual, with its plots written by doc/plots.py
- doc/vdta_core_layout.png: the drawn core, written by layout/vdta_core.py
