Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification. Each finding below names a concrete failing case, its fix in the design, and the bench,
row or test that now covers it. A second reading of the plan added three cases (13 to 15), the review
of its second revision, the common-tail transconductor, added four (16 to 19), and the review of its
third revision, the second centre frequency and the cost of simulation, added four more (20 to 23).
The results are those of the CI sign-off run of commit 7591d9d, with the drawn core extracted, except
where a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 16 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 1
     - A resistor R1 sets Q = omega0*R1*C1, which moves to 2.54 with res and cap high and to 1.52 with
       both low, outside 1.6 to 2.4.
     - breaks q
     - R1 is the transconductor gR, half of the ota, so Q = (gm'/gR)*sqrt(C1/C0) at every code and corner.
     - q row at every corner, tuning.q_max
     - met: q 1.986 to 2.023 (1.978 to 2.016 in the 50 kHz mode), q_max 2.16
   * - 2
     - With k of at least 1.6 the current alone moves f0 by a ratio of 1.63, while the RC product
       moves by 1.67, so no code reaches 100 kHz at both passive corners.
     - breaks f0_calibrated
     - 3-bit capacitance trim on C0 and C1 alike, decided first.
     - search at slow and fast
     - met: f0 100.07 kHz at slow (ctrim 1), 100.21 at fast (ctrim 7); 50.03 and 50.07 kHz in the
       50 kHz mode (ctrim 1 and 7)
   * - 3
     - With Z at a rail both gm1 and gm2p saturate and Z stays there when mismatch makes gm2p the
       stronger; power-up starts there.
     - breaks the function
     - Clamps on Z and P to mid-rail, off within the signal swing. The second circuit's degenerated
       mirror could not source a whole tail at the top codes at slow, which made the same state; its
       110 kohm source resistors keep the sourced and sunk saturation currents equal (design notes).
     - startup and startup_mismatch rows; the top codes at slow by scratch runs of the startup deck
     - met: 69.7 us worst corner, 44.6 us worst sample
   * - 4
     - A linear DAC into gm' = gm/(1 + k) moves f0 by about 4 % a step at low codes.
     - breaks f0_calibrated
     - Capacitance decided at a reference fine code (48, k near 5), then the fine code.
     - search prints the code and k
     - met: codes (4, 46), (1, 41), (7, 30); (4, 46), (1, 43), (7, 28) in the 50 kHz mode
   * - 5
     - Noise factor 8 to 11 per output at k near 10 gives 130 to 175 uVrms at 10 pF.
     - breaks noise
     - One common tail whose noise cancels at the output, calibrated k of 3.1 to 5, 17 pF, degenerated
       mirrors.
     - noise row, vdta.nf_gm and vdta.nf_gr
     - met: 91.25 uVrms at tt (67.55 uVrms from 5 to 500 kHz in the 50 kHz mode); noise factor 3.27
       per output
   * - 6
     - The DC level of P is -(Vos1 + Vos2p), several millivolts, while 1 % of f0 is 4 mV at P.
     - breaks f0_calibrated_mismatch
     - Continuously biased preamplifier, coupling capacitors reset at the falling clock edge,
       decision at the rising edge; clock duty 50 +- 0.5 %.
     - f0_calibrated_mismatch, search.vp_offset_mv
     - met: 99.65 to 100.18 kHz over 10 samples, with the extracted core; V(P) - vcm is -3.5, 2.4 and
       -13.8 mV at tt, slow and fast
   * - 7
     - A StrongARM with a small lvt pair has 5.5 mV sigma offset, 4.1 % of f0 at 3 sigma.
     - breaks f0_calibrated_mismatch
     - The preamplifier's gain divides the latch offset.
     - comparator bench, trip point over mismatch samples
     - trip point -0.15 to +0.15 mV over 10 samples at tt (comparator bench by signoff sim on commit
       a88f962, not gated by a row; the comparator is unchanged since); f0_calibrated_mismatch met
   * - 8
     - Latch kickback of 25 to 65 fC at each edge puts 3 to 5 mV on P and lifts THD.
     - breaks thd, biases f0
     - The preamplifier keeps the latch off P, and the comparator is off once done.
     - thd row; comparator bench kick_mv
     - thd met (-50.4 dB at worst, fast); kick_mv 0.0004 mV at tt (comparator bench on commit a88f962,
       block unchanged)
   * - 9
     - A current ratio of 7 with k0 = 1.75 gives a span under 1.353.
     - breaks tuning_span
     - Current ratio of 85/22 with k0 near 1.7 (case 16 replaced the ratio of 9).
     - tuning_span row, vdta.gmid_code63
     - met: span 1.364, I(63)/I(0) 3.86
   * - 10
     - d_cosim restarts its outputs at zero at an operating point, so .ac and .noise see code 0.
     - breaks q, noise, f0
     - After the transient the code lines switch to sources at the found code (alterparam, reset).
     - the search bench fails when the tuning current at the .ac operating point differs from its
       value after done by more than 1 %; pytest cases of that check (2 % off fails, 0.5 % passes, in
       both orders, and missing or garbled currents fail)
     - held in every search run; the pytest cases pass
   * - 11
     - At k = 16 the core alone draws 32 uA, 45 uA in all.
     - breaks supply_current
     - Calibrated k of at most 8 at typical, every branch counted.
     - supply_current row with the found code printed
     - met: 31.2 uA at tt (31.2 uA in the 50 kHz mode, at the same code)
   * - 12
     - Ramp, release, synchroniser and 174 cycles can reach 1.98 ms.
     - risk to calibration_time
     - 172 cycles, done near 1.77 ms.
     - calibration_time at every corner
     - met: 1.760 ms at every corner (3.520 ms in the 50 kHz mode, limit 4 ms)
   * - 13
     - With gR in place of R1 and the saturation-current alternative to clamps, a rail-to-rail burst at
       the input can start a lasting oscillation at the fast corner, because gR saturates and Z
       recovers slowly.
     - breaks the function
     - Clamps on Z and P are required (the alternative is dropped), and the startup bench's overload
       is a rail-to-rail 100 kHz burst that ends with the input at its peak.
     - startup and startup_mismatch rows
     - met: overload settles in 27.1 us at worst (corners and samples)
   * - 14
     - A search that runs while trim_load is high judges the external code, stores the largest
       capacitance and fine code 0, and reports done; at typical f0 then falls to about 67 kHz.
     - breaks f0_calibrated
     - While trim_load is high before done the search is held in its initial state with done low, and
       starts when trim_load falls.
     - logic bench (held-at-release case) and logic_bench row
     - met: logic_bench 0 failures
   * - 15
     - No run puts noise on the comparator votes, so logic that acted on the last vote instead of the
       majority would pass every row.
     - hides a logic fault
     - A search bench on the model with injected noise and mismatch over many seeds, f0 within 3 %.
     - f0_calibrated_model (the search on the Verilog-A model with seeded comparator noise over 20
       mismatch samples); ``make model-search`` (220 searches a corner, outside CI). The logic bench
       flips one vote in eight, and logic that decides on the last vote alone gave 26 failures in it
       (the logic bench of commit 4afe0e9 on a patched copy). The planted fault search_majority_high,
       which asks 10 votes of 16, fails its directed votes.
     - met: 99.58 to 100.33 kHz over 20 samples (49.77 to 50.02 kHz in the 50 kHz mode); 99.50 to
       100.26 kHz over 220 searches at each corner and 49.84 to 50.25 kHz in the 50 kHz mode, none
       outside its limits (design notes, Model records with the 11-unit base, commit 7591d9d)
   * - 16
     - With a current ratio of 9 and k scaled by x0.76 at fast, the fine window of k = 3.5 to 5 becomes
       2.85 to 3.8, where one fine step is 1.15 to 1.9 % of f0, and a search a step off sums to 3.7 %
       with the other terms.
     - breaks f0_calibrated
     - gm_bias, a weak-inversion beta multiplier whose resistor is the RA unit, feeds the dac, so k at
       each code is close to the same at every corner. k at code 0 near 1.7, a current ratio of 85/22,
       the capacitance step 8.3 % on Z (11 base units, 1 to 4 trim units), the reference fine code at
       k near 5.
     - search prints the code, k and the fine step at every corner; vdta prints k at codes 0 and 63
     - met: k at code 0 is 1.73, 1.70 and 1.75 at tt, slow and fast (1.72, 1.68 and 1.75 on the
       drawn core); the search ends at k 4.74, 4.47 and 3.54 with fine steps of 0.22, 0.26 and 0.37 %
   * - 17
     - The third-order term lowers gm' at the tone's level, and at lower k it pulls the search's
       result past its share of the budget.
     - breaks f0_calibrated
     - Measure the search at 100 and 200 mV peak-to-peak; where the gap is above 0.5 %, gR in two
       halves with one half's input at vcm during the search.
     - ``make amplitude-gap`` at tt and fast (outside CI); f0_calibrated_tight
     - the gap was 0.61 % at tt (200 against 20 mV peak-to-peak, design notes), so the half-swing select
       is built; f0_calibrated_tight met at every corner
   * - 18
     - With the pair's body on the substrate or the common node, gm' = gm/(1 + n*k) and x = gm'*RA stays
       below 1/n, so the span at a current ratio near 3.6 is 1.30 to 1.32, under 1.353.
     - breaks tuning_span or gm_ra
     - Each pair device's body on its own source (its own p-well in a deep n-well). The pair's gm/Id
       falls at the top codes, so the current ratio is 85/22 rather than 3.6 (design notes).
     - tuning_span and gm_ra rows; vdta prints k from the device's own gm
     - met: span 1.364 at tt; gm_ra 1.70 at worst (slow), 1.68 on the drawn core, where LVS finds
       each pair body on its own source and the layout fault (bodies on vss) is caught
   * - 19
     - k*nUT across each RA whatever the sizing leaves the common node at 0.035 to 0.075 V on the
       negative peak at slow, and a tail leaving saturation costs the whole THD budget.
     - breaks thd at slow
     - k held over corners (case 16), a 120/0.75 lvt pair for VGS of about 0.44 V at slow, and the stack
       checked at code 63.
     - thd row at slow; search.tail_min_v at the found code; vdta.tail_min_code63_v at code 63
     - thd -55.8 dB at slow with the extracted core; the node is at 0.197 V at the found code there,
       and at code 63 (schematic replica, vdta bench) at 0.138 V with the tail 81 mV beyond
       saturation, under the design target of 0.15 V (design notes)
   * - 20
     - At slow the first switch to the 50 kHz mode takes the second half's bottom plates from about
       0.80 V to vss, a step of about -0.39 V on Z and P; with twice the capacitance at the same
       currents the recovery takes about 105 to 143 us, over the startup row's 100 us.
     - breaks startup
     - The mode switch is settled on its own figure, startup.mode_settle_us, held to 200 us, the time
       before the new mode's first vote.
     - mode_switch row at every corner (startup bench switching modes after its overload)
     - met: mode_switch 51.2, 100.2 and 46.6 us at tt, slow and fast, the switch back 0 us; the
       simulation puts the slow corner under the review's 105 to 143 us (design notes)
   * - 21
     - fsel to 50 kHz after the 100 kHz search starts the 50 kHz search; fsel back a millisecond later
       applies the stored code with done high, but nothing ends the search, so en stays high, the gain
       at f0 is -6 dB and the comparator keeps clocking.
     - breaks the function
     - en means a search of the selected mode is in progress; every change of the synchronised fsel
       ends it; done is the selected mode's flag while no search runs.
     - logic bench: done, en, code, m and u after every transition, including a return during a search
     - met: logic_bench 0 failures over 20,627 checks, 15 searches in each mode; the planted fault
       mode_change_keeps_en (a mode change that leaves en high) is caught by it
   * - 22
     - 360 accepted time points a clock cycle during the search, 165 of them within 100 ns after the
       clock edges: a maximum step of a fiftieth of the period brings a search run to about 0.57 of
       its cost, and with 16 transistor search runs in three waves CI stays near 41 minutes.
     - breaks the CI aim
     - Transistor search runs in two waves, the 50 kHz mode's mismatch on the model, the step no
       coarser than a fiftieth of the period, distortion in its own short run at the found code,
       faults aimed at short benches, every bench's limit at least 2.5 times its idle run.
     - .ci/run prints the time of each stage; search.search_points and search.tone_points
     - missed on the design machines' current cores: .ci/run on a clean clone of commit 7591d9d took
       75.9 minutes on 8 idle cores, where a search run costs 2.2 times as much a point, against 28.0
       minutes for commit 4bdbaee on the earlier machines; the search runs go in two waves of 8 and 5,
       then the 3 of the 50 kHz mode; a search run costs 0.79 of its earlier time and 0.97 of its points
       at the same codes, because a fiftieth-period step moved the fast corner's code (design notes)
   * - 23
     - In the 100 kHz mode each floating unit of the second half adds its bottom plate's own
       capacitance in series, 12 to 21 fF, 0.22 to 0.40 pF a node, so f0 falls 1.2 to 2.2 %.
     - erodes margin
     - Counted in the range, Q and main_f0 budgets, and C1 drawn like C0 before the rows are run again.
     - main_f0_typical, tuning_span, the f0 rows at every corner and the crossings; cbank trim_step
     - met on the rows: main_f0_typical 102.42 kHz with C0's floating plates extracted (341 fF on Z)
       and C1's estimated (0.4 pF on P), tuning_span 1.364, the f0 rows of both modes at every corner,
       largest trim step 8.29 % on Z and 8.43 % on P; the cbank row waits for the drawn C1 (design
       notes)
   * - 24
     - At ff, 70 C, 1.62 V with high passives the top code, (0, 63), gave 94.02 kHz, under 97.
     - breaks f0_calibrated
     - 11 base units in each bank's first half
     - reach_top, reach_bottom
     - met: 101.97 and 89.27 kHz
