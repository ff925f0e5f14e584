# sokel-tune

sokel-tune is a 100 kHz bandpass filter IP for the bio-impedance channel of a SKY130 wearable chip. It
selects the injected carrier from the electrode signal and, at power-up, tunes its own centre frequency to
the excitation clock. Its inductor is a single-VDTA grounded active inductor, L = C0/(gm1*gm2), which
resonates with C1. The series resistor of the classic voltage-mode bandpass is a half-scaled transconductor
gR, so Q = (gm'/gR)*sqrt(C1/C0) = 2 holds at every code and corner. A 3-bit capacitance trim and a 6-bit
current DAC set f0, and a two-stage successive-approximation search decides them by comparing the filter
output with mid-rail at each rising clock edge.

Each transconductor is an lvt NMOS pair with split resistor degeneration RA and one common tail, each
pair device's body on its own source, so gm' = gm/(1 + k) with k = gm*RA. The tail currents come from a
constant-gm reference whose resistor is the RA unit, so k at a given code is the same at every corner and
f0 follows the RC product alone, which the capacitance trim covers. Two small transconductors in positive
feedback, one on Z and one on P, restore the loss of the outputs that load each node. During the search
one half of gR sees mid-rail, so the tone at P and Z is halved and the third-order pull on f0 quartered.

```
            +------------------------------- vdta_core ----------------------------------+
  in ------>| gR, two halves: (in - P) -> P, (in or vcm - P) -> P  (vcm while en is high)   |
            | gm1: (P - Z) -> Z    gm2p: (Z - vcm) -> Z    gm2n: (vcm - Z) -> P            |--- P --+--> buffer --> out (5 pF)
            | loss restore on Z and on P, C0 bank on Z, clamps on Z and P, tail bias       |        |
            +-------------^-----------------------------------^--------------------------+        +--> comparator --> dec
                          | itune                             | ctrim[2:0]   C1 bank on P           (P, vcm)   ^ clk, en
  iref --> gm_bias --> dac: 22-unit base + 6-bit fine         |                                                 |
                       ^ ftrim[5:0]                           |                                                 |
                       +----------- search logic (SystemVerilog) <----------- dec, clk, rst_n ------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vcm | input | mid-rail, vdd/2 |
| iref | input | 1 uA reference current, sourced into the IP |
| in | input | filter input, carries the excitation tone (200 mV peak-to-peak about vcm) during calibration |
| out | output | bandpass output, 5 pF load |
| clk | input | excitation clock, 100 kHz, rising edge at the rising zero crossing of the tone |
| rst_n | input | low holds the search in reset, release starts it |
| trim_load, trim_in[8:0] | input | apply an external code in place of the searched one |
| code[8:0] | output | applied code: ctrim (code[8:6]) and ftrim (code[5:0]) |
| done | output | search complete, the comparator is off from then on |

The analog top level `analog/sokel_tune.spice` takes the code lines and the enable `en` from the search
logic `rtl/sokel_search.sv`. `en` is high while the search runs; it turns the comparator on and selects
the half-swing input of gR. In the benches the logic is co-simulated in ngspice through d_cosim with a
Verilator model built by `make cosim`.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | analog/ota.spice | lvt NMOS pair (80/0.5), bodies on their own sources, two 70 kohm RA units and one common tail, lvt PMOS mirror with 140 kohm source resistors and a lead capacitor |
| vdta_core | analog/vdta_core.spice | gm1, gm2p, gm2n, gR in two quarter-scale halves with the half-swing select, loss-restoring otas on Z (1/18) and P (1/26), tail bias, C0 bank, clamps on Z and P |
| tail_bias | analog/tail_bias.spice | diode for the tails' gate voltage, in the core and in the benches' gm' replicas |
| cbank | analog/cbank.spice | 12 unit base plus 1, 2 and 4 unit trim of 1.14 pF, NMOS bottom-plate switches |
| gm_bias | analog/gm_bias.spice | weak-inversion beta multiplier (M = 8) with one RA unit, cascoded, start-up from the iref diode |
| dac | analog/dac.spice | 22 unit base plus 6-bit cascoded binary cells, unit a thirtieth of the gm_bias current; bias for buffer and comparator from iref |
| buffer | analog/buffer.spice | lvt PMOS source follower, body tied to its source |
| comparator | analog/comparator.spice | two-stage preamplifier, coupling capacitors reset at the falling edge, StrongARM latch, SR latch |
| search | rtl/sokel_search.sv | 3 capacitance decisions at fine code 48, then 6 fine decisions, 16-vote majority, 172 clock cycles |

## Results

From the `signoff run signoff/sokel_tune.toml` made by `.ci/run` on a clean clone of commit a88f962
on 2026-12-25, every block simulated from its schematic (no layout drawn yet). The search figures are
those of the search bench (power-up, search, then .ac and .noise at the found code in the same ngspice
run); mismatch rows are over 10 fixed-seed samples at tt.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0_calibrated (kHz) | 97 to 103 | 100.92 | 100.82 | 101.70 | met |
| f0_calibrated_mismatch (kHz) | 97 to 103 | 100.92 to 101.58 | | | met |
| f0_calibrated_tight (kHz, stretch) | 98.5 to 101.5 | 100.92 | 100.82 | 101.70 | missed at fast (pending) |
| f0_uncalibrated (kHz, no limit) | | 100.42 | 83.80 | 123.46 | measured |
| found code: ctrim, ftrim (k = gm*RA there) | | 3, 11 (4.59) | 0, 10 (5.09) | 7, 13 (4.07) | |
| q | 1.6 to 2.4 | 1.936 | 1.911 | 1.904 | met |
| thd (dB) | at most -40 | -57.7 | -62.7 | -54.7 | met |
| noise (uVrms, 10 kHz to 1 MHz) | at most 100 | 162.2 | | | missed (pending) |
| supply_current (uA) | at most 40 | 28.1 | | | met |
| calibration_time (ms) | at most 2 | 1.760 | 1.760 | 1.760 | met |
| main_f0_typical (kHz, fixed mid code) | 90 to 110 | 100.40 | | | met |
| main_gain (dB, fixed mid code) | -1 to 1 | -0.62 | -0.83 | -0.60 | met |
| gm_ra (smallest over every code) | at least 1.6 | 2.10 | 2.37 | 1.75 | met |
| dac_monotonic (smallest step, LSB) | at least 0.1 | 0.999 | 0.999 | 1.000 | met |
| tuning_span | at least 1.353 | 1.433 | | | met |
| stability (largest Q over the extreme codes) | at most 3 | 2.04 | 2.02 | 2.08 | met |
| startup (us) | at most 100 | 20.0 | 32.1 | 19.1 | met |
| startup_mismatch (us) | at most 100 | 19.96 to 22.91 | | | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | met |
| model_f0, dynamic_range | | | | | not built yet (pending) |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | not built yet (pending) |

The same run ends SIGNOFF OPEN: every failing row is on the pending list, and the three planted faults
(gm2p's output on P, aimed at main_f0_typical; swapped vote sense and a decision on the last vote alone,
both aimed at logic_bench) were caught. Noise factor per transconductor output at tt is 15.4 (vdta
bench), against the plan's budget of 5; the design notes give the cause and the three attempts.

## Commands

    make calibrate       # runs the search from power-up at the typical corner and prints its figures
    make test            # the project's tests: pytest, the d_cosim smoke run, then signoff run
    make amplitude-gap   # the search at 100 and 200 mV peak-to-peak at tt and fast (outside CI)
    make crossings       # each block's bench once at the crossings of crossings/sokel_tune.toml (outside CI)

`make test` is what CI runs (`.ci/run`, which installs the system packages first). The sign-off command
`signoff` is a tool that this project needs; it is installed on the design machines and is not part of
the project. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met the run ends
SIGNOFF OPEN, and the open items are listed in `signoff/pending`, which `make test` prints.

The Makefile builds its own Python environment in build/venv with numpy, scipy and pytest, and puts it
first on the PATH of every command it runs. The logic needs Verilator and Icarus Verilog, and the analog
benches ngspice 45 with the SKY130 kit under `$PDK_ROOT`.

## Documents

- doc/design_review.rst: faults found in the plan before design, and what covers each
- doc/design_notes.rst: design failures met on the way, with cause and fix
