sokel-tune
==========

100 kHz and 50 kHz self-tuning bandpass filter for SKY130
---------------------------------------------------------

sokel-tune selects the injected carrier from the electrode signal in the bio-impedance channel of a
wearable chip, ahead of demodulation. Its centre frequency is 100 kHz, or 50 kHz with fsel high, the
usual carrier of single-frequency bio-impedance analysis. At power-up it tunes the selected centre
frequency to the excitation clock and then holds the code, and it keeps a code for each mode. The filter is a voltage-mode bandpass whose inductor is
a single-VDTA grounded active inductor, L = C0/(gm1*gm2), resonating with C1. Its series resistor is
a half-scaled transconductor gR, so Q = (gm'/gR)*sqrt(C1/C0) = 2 at every code and corner.

Each transconductor is an lvt NMOS pair with split resistor degeneration RA and a common tail, the
body of each pair device on its own source in an isolated p-well, so gm' = gm/(1 + k) with
k = gm*RA. A constant-gm reference built on the same resistor unit keeps k at a given code close to
the same at every corner. With x = gm'*RA, f0 = x/(2*pi*RA*C), but at a given code f0 also moves with
the transistor corner and with temperature, beside the RC product, and calibration takes up both. A
3-bit capacitance trim and a 6-bit current DAC set f0, decided by a successive-approximation search
that compares the output with mid-rail at each rising clock edge. The 50 kHz mode about doubles C0 and
C1 with a second half of each bank, one base unit larger than the first so that the fixed capacitance
on each node is counted, and leaves every current and k as they are.

::

              +------------------------------- vdta_core (drawn) ---------------------------+
    in ------>| gR, two halves: (in - P) -> P, (in or vcm - P) -> P  (vcm while en is high)   |
              | gm1: (P - Z) -> Z    gm2p: (Z - vcm) -> Z    gm2n: (vcm - Z) -> P            |--- P --+--> buffer --> out
              | loss restore on Z and on P, C0 bank on Z, clamps on Z and P, tail bias       |        |
              +-------------^-----------------------------------^--------------------------+        +--> comparator --> dec
                            | itune                             | ctrim, m, u  C1 bank on P              (P, vcm)  ^ clk, en
    iref --> gm_bias --> dac: 22-unit base + 6-bit fine         |                                                  |
                         ^ ftrim[5:0]                           |                                                  |
                         +----------- search logic <------------------- dec, clk, rst_n, fsel ---------------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - vcm
     - input
     - mid-rail, vdd/2, from the chip's reference
   * - iref
     - input
     - 1 uA reference current, sourced into the IP
   * - in
     - input
     - filter input; carries the excitation tone, 200 mV peak-to-peak about vcm, during calibration
   * - out
     - output
     - bandpass output, up to 5 pF load
   * - clk
     - input
     - excitation clock of the selected mode, 100 or 50 kHz, 50 +- 0.5 % duty, rising edge at the
       rising zero crossing of the tone
   * - fsel
     - input
     - mode select, high for 50 kHz; asynchronous, synchronised in two stages
   * - rst_n
     - input
     - low holds the search in reset; its release starts the calibration
   * - trim_load, trim_in[8:0]
     - input
     - with trim_load high the applied code is trim_in in place of the searched one
   * - code[8:0]
     - output
     - applied code of the selected mode: ctrim in code[8:6], ftrim in code[5:0]
   * - done
     - output
     - the selected mode is calibrated and no search runs; the comparator is off
   * - en
     - output
     - a search of the selected mode is in progress: the comparator is on and one gR half sees vcm
   * - m, u[2:0]
     - output
     - to the banks' second halves: m high in the 50 kHz mode, u = code[8:6] in the 50 kHz mode and 0
       otherwise

Operation
---------

Power-up
   The supply ramps, gm_bias leaves its zero-current state through its start-up from the iref diode,
   and the resonator nodes settle at mid-rail, helped by the clamps on Z and P. The search is held
   while rst_n is low. The release of rst_n clears the calibrated flags of both modes and calibrates
   the mode that fsel selects.

Calibration
   After rst_n is released and synchronised, the logic raises en, which turns the comparator on and
   puts one half of gR on vcm, so that the tone at P and Z is halved during the search. It decides the
   three capacitance bits at fine code 48 and then the six fine bits, each by a majority of 9 out of
   16 comparator decisions, two settling cycles ahead of the votes. A search takes 172 clock cycles and
   ends about 1.76 ms after the supply ramp starts in the 100 kHz mode and 3.52 ms in the 50 kHz mode.

Trim override
   While trim_load is high the applied code is trim_in, combinationally. Raised before done, it also
   holds the search at its start, and the search runs from the beginning once trim_load falls. Raised
   after done, it only replaces the code, and the searched code returns when it falls. The override
   is ignored while rst_n is low, so the reset code is defined.

Done
   done rises with the last decision, en falls, the comparator stops and both gR halves take the
   input. The code is stored as the selected mode's and held until the next reset. The held code does
   not follow temperature or supply. f0 falls as the temperature rises, and a change of temperature
   across the specified range moves it out of 97 to 103 kHz. Release rst_n again to recalibrate after a
   change of temperature.

Mode change
   fsel is synchronised in two stages and takes effect on the third rising clock edge after it
   changes. On that edge m follows it and any search in progress ends, with en low. A mode that is
   already calibrated gets its stored code back with done high on that edge. A mode not yet calibrated
   starts its own search, with done low and en high from the next edge, and is calibrated 172 cycles
   later. The clock and the tone at in must follow the mode. The first switch to the 50 kHz mode takes
   the second halves' bottom plates from near mid-rail to vss, and the resonator settles within
   200 us, before the new mode's first vote.

Conditions of use
-----------------

Calibration finds the code that centres the filter on the excitation only under the conditions below.
Each is the condition that the search bench runs under, with the figure or run that bounds it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Condition
     - Value
     - Set by
   * - Signal at in during calibration
     - the selected mode's excitation tone alone, 200 mV peak-to-peak about vcm, from 1 kohm
     - Each vote compares P at the rising clock edge with P at the falling edge. A component at twice
       the clock is equal at both instants and cancels, but one at half the clock changes sign from
       vote to vote, splits the 16 votes near 8 to 8, and a tie reads as "not above". The 100 kHz search
       beside a 50 kHz tone of the same level ended at (3, 39) and 104.70 kHz, while the 50 kHz search
       beside a 100 kHz tone ended at its own code, (4, 46) and 50.03 kHz (``make conditions`` at tt on
       a fresh clone of commit 7591d9d). Calibrate with the other carrier off.
   * - Phase of the tone against clk
     - rising zero crossing at the rising clk edge within 1 degree (28 ns at 100 kHz)
     - With the tone's crossing 1 degree ahead of the clock edge the search found (4, 44) at 99.44 kHz,
       and 1 degree behind it (3, 27) at 100.52 kHz, against (4, 46) at 99.91 kHz in phase. The
       resonator's phase moves by 2Q radians for each unit of relative frequency, so each degree of
       phase error moves the calibrated f0 by about 0.44 %, within a few fine steps
       (``make conditions`` at tt on a fresh clone of commit 7591d9d).
   * - Clock duty cycle
     - 50 +- 0.5 %
     - Each vote is a difference of P at the two edges. A duty error of 0.5 % moves the falling edge
       by 1.8 degrees, and by the phase slope above f0 by about 0.4 % (calculated, not run).
   * - Supply and bias before rst_n is released
     - vdd within 1.62 to 1.98 V for at least 27.5 us
     - The benches ramp the supply in 20 us and release rst_n 27.5 us after the ramp ends. gm_bias's
       output is within 5 % of its final value 15.9, 17.9 and 13.8 us after the ramp starts at tt, slow
       and fast (startup bench). A release 50 us after the start of a 1 ms ramp decided the capacitance
       before the circuit was up, and the fine code made up for it: code (0, 5), 100.4 kHz, THD
       -40.6 dB at the edge of its limit, 20 uA (a review's run of the search bench at tt on commit
       7f1faa9, not repeated on the strapped core).
   * - iref
     - 1 uA +- 20 %, sourced into iref
     - f0 follows gm_bias, whose current is set by its resistor and not by iref; iref sets the
       start-up, the buffer's and the comparator's bias. At 0.8 and 1.2 uA the search found the same
       code, (4, 46), at 99.90 and 99.91 kHz, with output noise of 94.1 and 89.0 uVrms, THD of
       -53.6 and -56.0 dB and supply currents of 30.0 and 32.4 uA after done (``make conditions`` at
       tt on a fresh clone of commit 7591d9d).
   * - Source impedance of vcm
     - 2 kohm or less
     - every whole-filter bench feeds vcm through 2 kohm

Electrical characteristics
--------------------------

The figures come from the sign-off run that ``.ci/run`` made on a clean clone of commit 7591d9d on
2026-12-26 (``signoff run`` on signoff/sokel_tune.toml, signoff/vdta_core.toml and
signoff/extremes.toml). The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors
and capacitors high) and fast (ff, 1.98 V, 70 C, resistors and capacitors low). The centre frequency
at the top and bottom codes is taken at the two crossings named in its condition, where f0 at a held
code is lowest and highest. Minimum and maximum are taken over the
three corners, or over the 10 (transistors) and 20 (model) fixed-seed mismatch samples at tt where the
condition says so. Source gives what was simulated: the extracted core (drawn core, capacitance-only
extraction, with the other blocks as schematics), schematic, the Verilog-A model, register-level logic,
or the routed logic. A row judged at tt alone gives its typical figure only.

100 kHz mode (fsel low):

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 11 10

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Centre frequency, calibrated
     - found code, 200 mVpp tone
     - 99.91
     - 99.91
     - 100.21
     - kHz
     - 97 to 103
     - extracted core
   * - Centre frequency, calibrated, mismatch
     - 10 samples at tt
     - 99.65
     - 
     - 100.18
     - kHz
     - 97 to 103
     - extracted core
   * - Centre frequency, calibrated, model
     - 20 samples at tt, comparator noise
     - 99.58
     - 
     - 100.33
     - kHz
     - 97 to 103
     - model
   * - Centre frequency, search on the model
     - one run a corner
     - 99.92
     - 99.92
     - 100.06
     - kHz
     - 97 to 103
     - model
   * - Centre frequency, uncalibrated
     - first trial code (ctrim 4, ftrim 48)
     - 82.45
     - 100.35
     - 125.15
     - kHz
     - none
     - extracted core
   * - Centre frequency, fixed mid code
     - ctrim 3, ftrim 32, tt
     - 
     - 102.42
     - 
     - kHz
     - 90 to 110
     - extracted core
   * - Centre frequency at the top code
     - ctrim 0, ftrim 63, ff, 70 C, 1.62 V, res and cap high
     - 101.97
     - 
     - 
     - kHz
     - at least 97 (project's row)
     - extracted core
   * - Centre frequency at the bottom code
     - ctrim 7, ftrim 0, ss, 0 C, 1.98 V, res and cap low
     - 
     - 
     - 89.27
     - kHz
     - at most 103 (project's row)
     - extracted core
   * - Model against transistors
     - f0 at the fixed mid code, tt
     - 
     - 0.20
     - 
     - %
     - at most 1.5
     - model
   * - Quality factor
     - found code
     - 1.986
     - 2.021
     - 2.023
     - 
     - 1.6 to 2.4
     - extracted core
   * - Largest Q over the code ends
     - fine codes 0 and 63, left-half-plane poles
     - 2.087
     - 2.155
     - 2.155
     - 
     - at most 3
     - extracted core
   * - Peak gain, in to out
     - fixed mid code
     - -0.14
     - 0.10
     - 0.10
     - dB
     - -1 to 1
     - extracted core
   * - Total harmonic distortion
     - 200 mVpp at the found code
     - -55.8
     - -55.1
     - -50.4
     - dB
     - at most -40
     - extracted core
   * - Output noise
     - 10 kHz to 1 MHz, found code, tt
     - 
     - 91.2
     - 
     - uVrms
     - at most 100
     - extracted core
   * - Dynamic range
     - input at 1 % THD over the output noise
     - 71.2
     - 73.0
     - 73.0
     - dB
     - at least 60 (stretch)
     - model
   * - Supply current
     - after done, found code, tt
     - 
     - 31.2
     - 
     - uA
     - at most 40
     - extracted core
   * - Supply current while calibrating
     - 16 periods before done, time-weighted
     - 38.1
     - 44.4
     - 46.5
     - uA
     - none
     - extracted core
   * - Calibration time
     - supply ramp start to done
     - 1.760
     - 1.760
     - 1.760
     - ms
     - at most 2
     - extracted core
   * - Start-up
     - nodes within 20 mV of vcm after the ramp and after an overload
     - 26.8
     - 35.2
     - 69.7
     - us
     - at most 100
     - extracted core
   * - Start-up, mismatch
     - 10 samples at tt
     - 35.9
     - 
     - 44.6
     - us
     - at most 100
     - extracted core
   * - Mode switch
     - nodes within 20 mV of vcm after the first switch to 50 kHz and back, fixed code
     - 46.6
     - 51.2
     - 100.2
     - us
     - at most 200
     - extracted core
   * - gm*RA, smallest over every code
     - ota replicas
     - 1.70
     - 1.73
     - 1.75
     - 
     - at least 1.6
     - schematic
   * - gm*RA of the drawn core
     - all seven otas, all 64 fine codes
     - 1.68
     - 1.72
     - 1.75
     - 
     - at least 1.6
     - extracted core
   * - Tuning span
     - f0 at fine code 63 over code 0, tt
     - 
     - 1.364
     - 
     - 
     - at least 1.353
     - extracted core
   * - DAC smallest step
     - every code to the next
     - 0.999
     - 0.999
     - 1.000
     - LSB
     - at least 0.1
     - schematic
   * - Logic bench failures, unknown outputs after reset
     - register level, Verilator (reset test on Icarus)
     - 
     - 0, 0
     - 
     - 
     - 0
     - logic
   * - Setup slack, routed logic
     - slow and fast libraries, 5 % derate
     - 96.8
     - 
     - 
     - ns
     - at least 0
     - routed logic
   * - Hold slack, routed logic
     - slow and fast libraries, 5 % derate
     - 0.119
     - 
     - 
     - ns
     - at least 0
     - routed logic
   * - Routing, DRC and antenna violations
     - routed logic
     - 
     - 0
     - 
     - 
     - 0
     - routed logic

50 kHz mode (fsel high), with the clock and the tone at 50 kHz. The model's search runs in this mode
with the capacitance of each bank's second half measured on the drawn core and on the C1 bank, and its
f0 at the fixed code lies within 0.21 % of the transistor filter's in both modes (model bench, every
corner).

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 8 8 7 11 10

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Centre frequency, calibrated
     - found code, 200 mVpp tone at 50 kHz
     - 50.03
     - 50.03
     - 50.07
     - kHz
     - 48.5 to 51.5
     - extracted core
   * - Centre frequency, calibrated, model
     - 20 samples at tt, comparator noise
     - 49.77
     - 
     - 50.02
     - kHz
     - 48.5 to 51.5
     - model
   * - Centre frequency, search on the model
     - one run a corner
     - 49.94
     - 49.94
     - 50.00
     - kHz
     - none
     - model
   * - Centre frequency, uncalibrated
     - first trial code (ctrim 4, ftrim 48)
     - 41.10
     - 50.25
     - 62.95
     - kHz
     - none
     - extracted core
   * - Quality factor
     - found code
     - 1.978
     - 2.016
     - 2.016
     - 
     - 1.6 to 2.4
     - extracted core
   * - Total harmonic distortion
     - 200 mVpp at the found code
     - -57.0
     - -56.8
     - -51.1
     - dB
     - at most -40
     - extracted core
   * - Output noise
     - 5 kHz to 500 kHz, found code, tt
     - 
     - 67.5
     - 
     - uVrms
     - at most 100
     - extracted core
   * - Supply current
     - after done, found code, tt
     - 
     - 31.2
     - 
     - uA
     - at most 40
     - extracted core
   * - Supply current while calibrating
     - 16 periods before done, time-weighted
     - 38.5
     - 44.4
     - 45.8
     - uA
     - none
     - extracted core
   * - Calibration time
     - supply ramp start to done
     - 3.520
     - 3.520
     - 3.520
     - ms
     - at most 4
     - extracted core

Typical performance
-------------------

The plots are written by doc/plots.py (``make plots``) from the bench outputs of the same run.

.. figure:: datasheet_response.png

   Response from in to out at each mode's calibrated code, search and search_50k benches with the
   extracted core (solid 100 kHz, dashed 50 kHz).

.. figure:: datasheet_thd.png

   Distortion against input level at the calibrated code. The lines are the model at P, which leaves
   out the buffer; the squares are the transistors at out, at 200 mV peak-to-peak.

.. figure:: datasheet_calibration.png

   Code against time during calibration in the 100 kHz mode, the search on the model at tt.

.. figure:: datasheet_noise.png

   Output noise density at the calibrated code, tt, from .noise with the extracted core.

Layout
------

.. figure:: vdta_core_layout.png

   The drawn core, written by layout/vdta_core.py.

The core is drawn in SKY130 with klayout.db and measures 830.69 by 184.21 um (0.153 mm2). It holds the
C0 bank with both halves, the seven transconductors in five groups with their pair devices in isolated p-wells of one
deep n-well per group and common-centroid order, the clamps, the half-swing select and the bias
diode. Each MIM unit's top plate is tied by one met4 strap over a row of via3, so that Magic's
extraction does not count met4 through the plate. KLayout's deck and Magic's full rules find no
violation and netgen matches it to its schematic.
gm_bias, the dac, the C1 bank, the buffer and the comparator are not drawn. The search logic is placed
and routed by the stock OpenROAD flow on sky130hd (411 cells, 96 of them taps, with 3,657 um2 of cell area on a
7,647 um2 die, flow bench of the CI run).

Limits of what was verified
---------------------------

- Only the core is drawn. gm_bias, the dac, the C1 bank, the buffer, the comparator and the analog top
  level are simulated from schematics with estimated wire loads. C1's second half, which floats in the
  100 kHz mode, is an estimated 0.4 pF on P taken from C0's extraction; the top level keeps it in the
  50 kHz mode, where it is about 1 % too much and the search takes it up.
- In the 50 kHz mode the transistor search runs at the three corners only; its mismatch is simulated on
  the model (20 samples), whose comparator trip point and gain come from the 100 kHz staircase.
- Magic still counts about 4.2 fF from each MIM unit's top-plate strap to its bottom plate beside the
  device, about 155 fF on Z for the C0 bank, which silicon does not have (README, Drawn core).
- Mismatch is simulated at tt only, over 10 fixed seeds on transistors and 20 on the model; the
  model's own search records (``make model-search``) cover 220 searches at each corner in each mode.
- ngspice has no periodic noise analysis: output noise is from .noise at the calibrated code with the
  clock stopped, and the comparator's sampled noise in the model is the preamplifier's alone.
- The model leaves out the buffer's distortion, and its third-order term is fitted over +-0.1 V, so
  its distortion above about 400 mV peak-to-peak and the dynamic range are upper bounds.
- Antenna rules, density and LEF are not checked on the core. The routed logic's Magic DRC and LVS
  were not run; the flow's fast corner uses the kit's 1.95 V library for the 1.98 V corner.
- The crossings of process, supply, temperature and passives are run outside CI (README, Crossings),
  except the reach of the 100 kHz mode's code range at the two extremes of f0 at a held code, which the
  rows reach_top and reach_bottom hold in CI. At the crossings the 100 kHz search ends within 1.5 % of
  the clock with ff and high passives at every end of supply and temperature. At ss, 0 C, 1.98 V with low
  passives it ends at 100.12 kHz, but the filter at the found code has a second equilibrium, with P
  held 301 mV below vcm, from which the distortion run at that code reads -14.2 dB. That crossing misses
  the thd row and is listed as open.
- The conditions of use above rest on one run each at tt (``make conditions``), and on the review's
  run with a slow supply ramp named there, which is not repeated.
