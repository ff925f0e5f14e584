Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix. Figures
come from single-bench runs of ``signoff sim`` at the corner named, on the schematic.

Transconductor
--------------

PMOS mirror out of headroom
   With pfet_01v8 mirror devices (w=4, l=4) the diode needed 1.2 V of source-gate voltage at 1 uA,
   because the standard-threshold PMOS has a high threshold at long channel length. The pair's drain fell
   to 0.37 V and gm' collapsed from 8 uS to 2 uS as the current rose. Fix: lvt PMOS (pfet_01v8_lvt),
   whose source-gate voltage is 0.64 V at 3 uA at tt.

Body effect lowers gm'
   The pair's sources move with the signal and their body is the substrate, so
   gm' = gm/(1 + (gm + gmb)*RA) rather than gm/(1 + gm*RA), and gm'*RA stays below 1/n (about 0.87).
   At the planned currents gm' came out about 12 % under the plan's 11.3 uS. Fix: the capacitor unit
   (cap_mim_m3_1, 21 x 21 um, about 0.92 pF) and the reference fine code (20) are chosen for the measured
   gm', so the fixed mid code (ctrim 4, ftrim 20) sits near 100 kHz at tt. The vdta bench prints k as the
   device gm times RA, which is the quantity of the gm_ra row.

Output resistance sets Q
   With a w=8, l=4 PMOS mirror each ota output was about 3 MOhm, and the loss on Z and P took Q to 1.84
   against 2.02 from the formula, and the peak gain to -1.05 dB. Fix: w=16, l=8 mirror devices; Q is
   then within 1.2 % of the formula at tt. Each ota output is still 5.6 MOhm (vdta.rout_gm_mohm), under
   the 20 MOhm of the plan's budget; a cascoded mirror is the next step.

Tail noise over budget (noise row, attempts 1 to 3)
   Split tails inject their noise at the sources, and k/(1 + k) of it reaches the output, so each tail
   adds about 2*gamma*(gm_tail/gm)*k^2/(1 + k) to the noise factor. At the pair's source only 0.2 to
   0.3 V is left for the tail at 1.62 V, 0 C, ss, which bounds how low gm_tail can go. Noise factor at
   100 kHz per ota output at tt, and the tail's margin beyond saturation at ss, 1.62 V, 0 C, fine code 14:

   ============  ==============  ===============
   tail w/l      noise factor    margin at ss
   ============  ==============  ===============
   8/8           19.9            +0.03 V
   4/16          11.4            -0.07 V
   2/16          8.5             -0.19 V
   1.5/20        6.5             -0.30 V
   10/20 (kept)  13.9            +0.01 V
   ============  ==============  ===============

   The plan's budget is 5. The tails that reach it leave the slow corner in triode, so the first cut keeps
   w=10, l=20, and the noise row stays open. The ways left are a pair whose body is tied to its source
   in a deep n-well (about 0.1 V more for the tail, and no gmb), or a lower calibrated k. With the tails
   widened for distortion (next entry) the noise factor is 15.4 and the search bench gives 162 uVrms at
   tt against the specification's 100 uVrms.

Tail in triode under the signal at ss (thd row)
   At the slow corner the search ends at ctrim 1, ftrim 16, where each tail carries 3 uA. The tails
   (w=10, l=20) had 0.27 V across them against a saturation voltage of 0.19 V, and the 93 mV swing at
   the pair's sources took them into triode on the negative peaks. The search bench gave -39.5 dB
   against -40 dB, nearly all second harmonic on P and Z. Fix: pair w=40 (about 20 mV less gate-source
   drop) and tails w=14 with the core diode at w=7 (saturation voltage 0.16 V). At the code found at ss,
   a fixed-code transient on a copy of the slow search deck gave -54.4 dB at out, against -47.2 dB with
   the wider tails alone and -45.5 dB with the wider pair alone. The cost is noise: the noise factor at
   tt rose from 14.0 to 15.4 and the search bench's noise from 157 to 162 uVrms.

Calibrated k under the plan's budget (open)
   The plan asks for a calibrated k = gm*RA of 5 to 8 at typical. The search bench of the sign-off runs
   of 2026-12-24 (commit c183279) and of the README (commit a88f962), both on the schematic, ends at ctrim 3, ftrim 11 at tt, where k is 4.59; at slow
   it is 5.09 (ctrim 0, ftrim 10) and at fast 4.07 (ctrim 7, ftrim 13). Cause: the capacitance search
   keeps the largest capacitance whose f0 is above the clock at the reference fine code 20. At tt the
   mid code (ctrim 4, ftrim 20) lies at 100.40 kHz in .ac (bandpass bench), which the transient votes judge below the
   clock (see calibrated f0 above the clock, under Benches), so the search takes ctrim 3 and the fine
   search goes down 9 codes. Raising the reference code lifts k at every corner, which raises the
   noise (open row) and the supply current. The budget's lower bound keeps the fine step small, since a
   step of relative size r in the current moves f0 by about r/(1 + k): at k = 4.59 that is 1/5.59 of r
   against 1/6 at k = 5, and the f0 rows are met, so the first cut keeps the reference at 20 and the
   budget is missed by 0.4 at tt.

Clamps
------

Diode clamps spread over corners
   A diode-connected pfet_01v8_lvt (w=4, l=1) to mid-rail carries 0.7 nA at 0.3 V at the slow corner and
   13 nA already at 0.1 V at the fast corner, so a plain diode clamp is either too weak at ss or too leaky
   at ff within the signal swing. The first cut uses w=2, l=1 in its own well, which leaks about 6 nA at
   the signal peak at ff, well under gm' times the swing. Whether it holds off the latch at ss with
   mismatch is shown by the startup rows; a clamp with a bias that tracks the threshold is the fallback.

Dac and bias
------------

Dac unit mismatch
   With a unit mirror of w=1, l=8, ten mismatch samples gave a smallest step down to 0.58 LSB. Fix:
   w=2, l=16 units at the same current density; the worst of 90 samples is 0.756 LSB.

Dac cascode bias
   The pfet_01v8 needs about 1.06 V of source-gate voltage at 62.5 nA, so a plain diode bias for the
   cascode left no compliance. Fix: the cascode gate comes from diodes of the mirror's geometry, and a
   wide, short cascode sits 0.22 V lower; itune then holds up to vdd - 0.22 V at ss.

Buffer
------

Buffer headroom
   An lvt follower of w=10, l=1 at 4.5 uA needs 0.69 V of source-gate voltage at ss and 0 C, which left
   the current source about 20 mV at 1.62 V. Fix: w=60, l=0.35, under 0.4 V at ss, with 100 mV of margin
   beyond the swing.

Buffer noise
   The first bias used a 1:4 mirror at high gm/Id, which multiplied the diode's noise by four, and the
   buffer gave 31 uVrms against 20 planned. Fix: current-source units of w=1, l=6 in strong inversion
   and a wider follower; 18 to 22 uVrms over the corners.

Comparator
----------

Preamplifier bandwidth under the wire loads
   With the estimated wire loads added (5 fF on each preamplifier output), the comparator bench's
   preamplifier bandwidth fell from 21.0 to 19.0 MHz at slow, under the plan's 20 MHz; the first stage's
   150 kohm load set the pole. Fix: a fourth tail unit (2 uA a side) and 112 kohm loads, the same
   gain (25.3 dB at slow) with the pole 1.33 times higher: 21.2 MHz at slow, 27.9 at tt and 35.0 at
   fast (signoff sim of the comparator bench at each corner). The comparator draws 1 uA more while
   it is on; it is off after done, so the supply_current row does not see it.

Search logic and co-simulation
------------------------------

Library name
   vlnggen names its output after the first argument that ends in .v and exits 0 even when it built
   nothing. Fix: the Makefile links the wrapper as a .v file and fails unless the library exists.

Unknown override during reset
   In Icarus the combinational override copied X from trim_load and trim_in onto the code during reset.
   Fix: the override is gated by rst_n.

Fine code below the reference
   The capacitance search keeps the largest capacitance whose f0 is above the clock at the reference
   fine code, so the fine search always ends at or below it. With a reference of 14 the calibrated k at
   typical was 3.5 to 6 in the logic's stand-in. Fix: reference fine code 20 (k about 6.6 at tt).

Benches
-------

Shared reference current
   The bandpass bench first fed the main dac and the replica dac that measures gm' from one iref node,
   so each took half of it, and gm' read 8.7 uS instead of 9.9 uS. Fix: the replica has its own 1 uA
   source.

Error scan matched a net name
   The search bench failed every run although ngspice finished, because it scanned the log for "rror",
   which also matches the comparator's mirror nets in the operating-point listing. Fix: the scan looks
   for the whole word error.

Shared time stamps
   wrdata prints time to eight digits, so two transient points a few picoseconds apart can share one
   stamp. The harmonic measurement refused such a record in 2 of 10 mismatch samples. Fix: equal stamps
   are merged, and a backward step still fails (test in tests/test_measure.py).

Calibrated f0 above the clock (stretch row f0_calibrated_tight, open at fast)
   In the sign-off run named in the README, the search bench's .ac at the found code gives 100.92 kHz
   at tt, 100.82 at slow and 101.70 at fast, each above the clock, although one fine step near the found codes moves f0 by about 0.5 %. In the
   transient at tt the phase of P against the tone at the clock's rising edge lags the .ac phase at the
   same frequency by about 3.7 degrees, so the votes say "f0 above" for codes whose .ac centre is
   still above the clock. The comparator's own delay (3 ns, 0.1 degree) and its preamplifier's
   bandwidth (28 MHz, 0.2 degree) account for little of it; the cause is not found yet. The 3 % row is
   met at every corner and over the mismatch samples; the 1.5 % stretch row is missed at fast by 0.2 %.

Control-language traps
   In an ngspice control block, ``>`` inside ``let`` redirects output to a file (use ``gt``), and a
   netlist ``.save`` list stops ``.noise`` from saving any data (``save all`` is given first).
