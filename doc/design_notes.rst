Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. Figures come from
single-bench runs of ``signoff sim`` at the corner named, on the schematic, unless an entry names a
scratch deck. Scratch decks are not kept in the repository. They are the bench's own deck, or the
transconductor alone with a current source for the tuning current, run with the corner header that
``signoff sim`` wrote.

Mode logic
----------

The search logic keeps a code and a calibrated flag for each centre frequency and takes fsel through
a two-stage synchroniser, as it takes trim_load. Entries are runs of ``make logic-bench`` on the
working tree before the commit that adds this section.

Release with fsel high read as a mode change
   The applied mode m is reset to the 100 kHz mode with the rest of the search state, and the
   synchronised fsel holds its first sample only from the edge on which the reset synchroniser
   releases. Compared with m from that edge on, a release with fsel high is a change from the reset
   mode, so en rises one edge late and done comes after 173 clock cycles instead of 172. The logic
   bench on a variant of the logic without the fix below counted 96 failures, 16 of them "done after
   173 cycles". Fix: the first edge after release takes the synchronised fsel as m without treating
   it as a change, and both modes calibrate in 172 cycles from release.

Simulation cost
---------------

The search bench is the longest run of the sign-off. Before this work a run at tt had 66,431 accepted
time points and took 9.0 minutes on one idle core (11 minutes in earlier notes, on a busier machine). During the search 360 points fall in each clock
cycle: about 195 set by the 50 ns maximum step and 155 to 165 in the 20 ns after the two clock edges,
where the comparator's latch, delay chain and SR latch switch. The entries below are runs of
``signoff sim signoff/sokel_tune.toml search --samples 10`` (13 runs: tt, slow, fast and 10 mismatch
samples at tt) on the working tree between commits 4afe0e9 and the commit that adds this section, with
the drawn core as commit 4afe0e9 extracts it. The reference is the same bench on commit 4afe0e9 with
``rusage`` added after its transient. A lever counts only if every one of the 13 runs finds the same
code, with f0, q and noise within 0.1 %, thd within 1 dB and idd within 1 %.

Per-point cost of the extracted core
   The extracted core holds 245 transistor fingers and 424 res_high_po units, each unit a subcircuit
   with two resistors, two parasitic capacitors and an inner node, and 1,746 coupling capacitors.
   SPARSE 1.3, ngspice's default solver here, spends most of each point on that matrix. KLU takes half
   the time for the same points: over the first 0.45 ms of the search deck at tt, 15,395 accepted
   points took 236 s with SPARSE and 121 s with KLU, with the same accepted and rejected points (scratch
   copies of the search deck run side by side under a load of about 8 on 8 cores). Fix: both transients
   of the bench solve with KLU; the .ac and .noise runs keep SPARSE, because KLU breaks .noise.

Step tied to the period moved the fast corner's code (attempt 1)
   A maximum step of a fiftieth of the period (200 ns) cut the search record at tt to 37,288 points
   with the same code, and a separate run at the found code gave thd within 0.03 dB. With it the fast
   corner found (6, 30) at 100.36 kHz against (7, 47) at 100.08 kHz, and the slow corner (0, 38) as
   before. The capacitance decision at fast lies within about 0.3 % of the clock, and the trapezoidal
   rule lowers the transient's resonance by up to (omega*h)^2/12, 0.13 % at this step, which is enough
   to turn it. Not taken.

Reset released on a clock edge
   In the same runs the search at tt finished one clock cycle later than before (done at 1.770 against
   1.760 ms). rst_n was released at 50 us, on a rising clock edge, so the step size decided whether the
   synchroniser saw it at that edge or the next. Fix: rst_n is released at 47.5 us, a quarter period
   before the edge. Every run then finds done at 1.760 ms, as the reference did.

Clock without corners and a hundredth of the period (attempt 2)
   Each corner of the pulse clock is a breakpoint, after which ngspice restarts at a tenth of its step
   and grows it again. A clock of the same slope through mid-rail without corners (a tanh of a sine)
   and a step of a hundredth of the period, under which the resonance moves by 0.03 %, cut the first
   0.45 ms of the search to 7,951 points against 15,395 (scratch copies as above), 0.52. Over the full
   runs tt kept (3, 45), but slow found (0, 37) at 99.66 kHz against (0, 38) at 99.95, fast (6, 29)
   against (7, 47), and sample 1 (2, 27) against (2, 28). The votes of a transistor search carry no
   noise, so a decision whose margin at P is a few tens of microvolts turns with any change in the
   trajectory before it. Not taken. The trtol option (14 against 7) and itl4 (25 against 10) left every
   point where it was.

Taken: the record ends after done, distortion in its own run, KLU (attempt 3)
   The search record keeps the 50 ns step and ends 4 periods after done (1.80 ms) instead of 1.95 ms.
   Distortion, supply current, the offset of P and the tails' margin come from a run of their own at
   the found code, code lines from sources as for the .ac: 110 us from the operating point with the
   clock running and en low, a step of a hundredth of the period, the last 5 periods measured. At tt it
   gave thd -55.20 dB with a 100 ns step against -55.19 dB with 50 ns, and the same over 10 periods
   after 10 periods of settling (scratch copies of the deck). The tuning current after done is still
   read from the search record, for the check against the .ac operating point. Over the 13 runs every
   code and f0, q and noise are the same to the printed digit, thd lies within 0.14 dB (slow) and idd
   within 0.003 %. The record holds 62,052 to 63,510 points and the distortion run 1,399 to 1,402, so the
   points are 0.97 of before, not 0.6: the points that the step sets cannot go without moving the
   codes (attempts 1 and 2). On one idle core at tt the run took 425.6 s against 536.9 s for the
   reference (both ``signoff sim ... search --corner tt`` at once on an otherwise idle machine, the
   reference on commit 4afe0e9), 0.79 of the time: KLU saves a fifth of each point there, less than
   under load. The search bench's time limit stays at 20 minutes, 2.8 times the idle run.

Plan's estimate against the runs
   The plan (section Simulation cost) put a run with a fiftieth-period step at 0.57 of the cost. The
   runs above give 0.56 of the points at that step, but with the fast corner's code moved, and 0.97 of
   the points and 0.79 of the time with the codes kept. The design keeps the codes, so the search bench
   costs 0.79 of before, and the 13 transistor search runs take two waves of about 8.6 minutes in CI.

Supply current while searching
   A plain mean of the record's points from 1.6 to 1.76 ms at tt gives 54.5 uA, because the points
   crowd into the clock edges, where the latch draws its current. Weighted by time over the same 16
   periods it is 43.8 uA (search record of the reference run at tt). The bench prints the weighted mean
   over the 16 periods before done as idd_searching_ua: 42.3 uA at tt with the strapped core (CI sign-off
   run of commit e99073d).

Three more search runs for the 50 kHz mode
   With the search_50k bench the sign-off holds 16 transistor search runs. The first CI run with them
   (``.ci/run`` on a clean clone of commit 7edb861) took 1,799 s, 0.2 s under 30 minutes: rows 1,494 s,
   faults 198 s, then the vdta_core run 80 s. signoff starts the runs of each bench in the order in which
   the rows of the limits file first use it, and the project's own rows after them (a scratch
   configuration of three trivial benches showed the order). The 50 kHz rows close the limits file, so
   the three search_50k runs start after the model and flow runs, about 1,050 s in, and end the rows
   phase on three cores. The longest fault, the comparator's, runs the model bench at three corners two
   at a time. The model bench ran ngspice at its default of two threads, so eight model runs at once
   asked for sixteen. Fixes: the model bench writes a .spiceinit with one thread, as the search bench
   does, and ``make test`` runs the vdta_core configuration beside sokel_tune instead of after it. The
   next run (commit 4bdbaee) took 1,677 s (28.0 minutes): rows 1,464 s, faults 188 s, the search_50k
   runs starting at 1,035 s. On one thread the model bench's figures moved in their last digits, and
   its search in the 50 kHz mode at tt ended one fine code lower (code 225, 49.88 kHz, against 226,
   50.03 kHz), inside its row. The vdta_core run beside the filter's first search wave made that wave
   about 30 s longer.

Search run on slower cores
   On the design machines' current cores (Intel Xeon at 2.0 GHz) a search run costs 2.2 times as
   much a point. ``signoff sim signoff/sokel_tune.toml search --corner tt`` on commit 97d5046, alone
   on the machine, took 17.4 minutes, 950.6 s of transient analysis for 63,227 accepted points, against
   425.6 s for 64,499 points in attempt 3. The same bench on commit c94fafd, the design before the
   11-unit base, ran past its 20-minute limit there, idle for its first 16 minutes, and the first
   ``make crossings`` on a fresh clone of commit 97d5046, 8 runs at a time, lost all 8 of its first
   search runs to that limit and finished only the ninth, which started later. Eight search runs
   at once took 25 to 28 minutes each (``make crossings`` at 6 runs at a time beside two ``make
   calibrate`` runs, fresh clones of commit 9e9c332). The search and search_50k benches therefore take
   a limit of 45 minutes, 2.6 times the idle run, and the flow bench, 4.5 minutes idle, takes 12. The
   model bench took 3.2 minutes idle at tt and keeps its 10. ``.ci/run`` on a clean clone of commit
   7591d9d then took 4,551 s (75.9 minutes): the first wave of 8 search runs took 22 to 24 minutes, the
   second of 5 took 20 to 21, and the 3 search_50k runs, which start last, 20 to 22. CI misses its
   30-minute aim on these cores, and only a cheaper search run would bring it back.

Comparator fault on one model run
   The final CI run of this work (commit 9451ecd) took 1,799 s again: the rows 1,582 s, with the three
   search_50k runs at about 500 s each against 430 s before, and the faults 194 s, of which the
   comparator's fault took the longest, three model runs two at a time. Fix: a row of the project's
   own, comparator_sense, holds the sign of the comparator's decision from the model bench's staircase
   at tt, which the nominal model run already prints, and the fault is aimed there. On the patched copy
   it reads -1 and the fault's run took 65 s (signoff run --only faults on the working tree before the
   commit that adds this entry). model_search stays as it was. ``.ci/run`` on a clean clone of commit
   2deafc8 then took 1,625 s (27.1 minutes): rows 1,531 s, faults 69 s, every figure as in the run of
   4bdbaee and comparator_sense 1.

Review repairs
--------------

Entries from a review of the built design. Runs are ``signoff sim`` at tt on the working tree between
commits 4afe0e9 and 2064808 unless named.

Bandpass bench passed main_gain with no resonance
   With no peak inside the sweep the post script printed the largest point as gain_db, so main_gain
   could pass at a corner where the filter did not resonate. The first repair made the script exit
   with an error, and the CI run of commit c121493 then counted the gm2p fault as not caught: signoff
   takes a bench that fails to run as no catch. Fix: with no peak inside the sweep the script prints
   the edge where the largest point lies as f0_khz (10 kHz under the gm2p fault, outside
   main_f0_typical's window) and no gain_db, so main_gain has no value and fails. The fault is caught
   by value in the CI run of commit e99073d.

Stability read from the magnitude alone
   tuning.q_max took Q from the .ac magnitude, which shows a right-half-plane pole pair as a positive
   Q. Fix: the tuning deck writes the real and imaginary parts, and the post script fails a code whose
   phase turns the wrong way between the -3 dB points (the largest turn over the codes is -90.8
   degrees at tt).

Last-vote fault that could not fire
   The planted logic fault compared a count that never reached its bound, as its own comment said, so
   it tested nothing that a designer could get wrong. Fix: search_majority_high, a majority that needs
   10 votes of 16 where 9 are meant, caught by the logic bench's directed 9 to 7 votes.

Drawn core
----------

The core was drawn by layout/vdta_core.py and checked with signoff/vdta_core.toml, whose bench
(benches/core.spice) takes gm*RA of every ota in the core at each of the 64 fine codes from node
voltages alone, so that it runs on the extracted netlist as well as on the schematic.

Restoring otas short of current
   The core bench on the schematic gave gm*RA at fine code 0 of 1.406 at tt, 1.236 at slow and 1.571
   at fast for xgqz, and 1.376, 1.161 and 1.599 for xgqp, against 1.73, 1.70 and 1.75 for gm1
   (commit 0b34467, where the bench was added). Their tails, scaled to 1.48 and 1.05 um wide at l = 2, carry
   about 19 % less than their share of the diode's current: the kit's narrow-width threshold shift
   is not in the scale. A tail of the same W/L at l = 8 carried 41 % more instead (k 2.45 at tt),
   because the threshold also falls with length. Fix: tails of 4.44/9.5 and 4.21/12.5, whose lengths
   were chosen by sweeping l at tt (k of 1.67 to 2.12 over l = 8 to 12). The core bench gives
   gm_ra_min of 1.693 at tt, 1.639 at slow and 1.656 at fast, the restoring otas at 1.74, 1.78 and
   1.66 (commit a389266, schematic core). Their gm' rises by about 9 % at tt. With the schematic core
   the bandpass bench's f0 at the fixed code moved from 100.41 to 100.39 kHz and its gain from 0.02
   to 0.07 dB (tt, working tree before commit a389266, with xgqp's tail 4.2 um wide).

Tails in fingers of the diode
   A first assembly drew each scale-1 tail as four 10 um fingers at l = 2 against the bias diode's
   four 5 um fingers. gm1's k came out 6 % above the schematic's at fast (core bench on that trial
   layout, not committed), because the tail and the diode no longer share a finger width. Fix: every
   scaled tail is drawn in fingers of the diode's 5/2 unit (eight for gm1, gm2p and gm2n, two for each
   gR half). The core bench then gives gm1's k at code 0 of 1.722 at tt, 1.681 at slow and 1.745 at
   fast on the extracted core, against 1.732, 1.697 and 1.747 on the schematic (sign-off run of commit
   b73b030).

Restoring otas' degeneration from 70 um units
   On the extracted core k at code 0 is 1.925, 2.038 and 1.761 (tt, slow, fast) for xgqz and 1.952,
   2.064 and 1.786 for xgqp, 6 to 15 % above the schematic's 1.742, 1.778 and 1.656 and 1.750, 1.785 and
   1.662. The gR halves read 1.726, 1.684 and 1.748 against 1.693, 1.639 and 1.726 (sign-off run of
   commit b73b030, and commit a389266 for the schematic). Each half of RA is drawn as 70 um units,
   27 and 38 of them in the restoring otas and 4 in a gR half, and each unit adds its own contact heads,
   which the one long resistor of the schematic has only once. LVS merges the series units, so the
   schematic keeps l = 70/scale. The restoring otas' gm' falls by a few percent. It is left so: q stays
   at 1.93 to 1.99 with the extracted core, and the design is judged on the extraction.

Capacitance on Z from the C0 bank and the buses
   The extraction of commit b73b030 put 1,323 fF on Z. The C0 bank held 1,012 fF of it, about 53 fF
   per unit between the top plate and its own bottom plate (4.8 % of a unit), and the met2 buses
   311 fF, of which 60 fF to vcm and 32 fF to P. With the extracted core the bandpass bench's f0 at the
   fixed code fell from 100.39 to 96.36 kHz at tt (schematic core on the working tree before commit
   a389266, against the sign-off run of commit b73b030), the search's first trial from 98.47 to
   94.70 kHz, the found fine code rose from 31 to 45 (k 3.73 to 4.68), and q at the found code from
   2.035 to 1.981 (search bench, tt, commit a389266 on the schematic core against the same sign-off
   run). The capacitance per unit was first read as a fringe at the plate edges that the kit's MIM
   model leaves out. It is an artefact of the extraction. Each unit had met4 over its whole top plate,
   and Magic counts met4-to-met3 overlap (84.03 aF/um2) straight through the plate, because capm lies
   outside its plane order. In silicon the field of that met4 ends on the top plate, which is on the
   same net. The kit's model already holds the edge of the plate. The combined models that the
   sign-off simulates add 0.15 um to the plate's width and length at typical, and the older models
   carry a perimeter term (cpmimc, 0.19 fF/um at typical). Fix: the top plate strapped in one row (next entry).

Top plate strapped in one row
   Each MIM unit's top plate is now tied by one met4 strap 0.5 um wide over a row of via3 across its
   middle. The straps run on along each row of the bank, and a met4 line in each outer column gap joins
   the rows. The capm, the bottom plates and the via3 pitch are unchanged. The transconductors'
   compensation capacitors are drawn by the same function and got the same strap. A lone unit drawn as
   the bank draws it (layout/mim_unit.py, extracted with ``signoff extract layout/mim_unit.toml
   mim_unit``) and the core (``signoff extract signoff/vdta_core.toml vdta_core``) give the following,
   on commit 4afe0e9 before and on the commit that adds this entry after. The kit's figures are for
   one 23.75 um unit at typical.

   ==========================================================  ===========  ==========
   Capacitance                                                 Before (fF)  After (fF)
   ==========================================================  ===========  ==========
   lone unit, top to bottom plate beside the device (Magic)    50.9         4.2
   kit model, area term (2.00 fF/um2)                          1,128.1      1,128.1
   kit model, edge in the combined models (w, l + 0.15 um)     14.3         14.3
   older kit model, perimeter term (0.19 fF/um)                18.1         18.1
   core, on Z                                                  1,323        457
   core, on P                                                  359          359
   core, on itune                                              176          176
   ==========================================================  ===========  ==========

   What Magic still counts beside a unit is the strap's own overlap and edge through the plate, which
   silicon does not have either. The C0 bank's share of Z fell from about 1,012 to 146 fF. The
   bandpass bench at the fixed code gave f0 98.17 kHz, gain 0.087 dB and q 2.039 at tt, against
   96.36 kHz, 0.086 dB and 1.998 before (commit 4afe0e9 against the working tree of the commit that
   adds this entry). Its gain was 0.068 dB at slow and -0.153 dB at fast, with q 2.030 and 1.990. The
   core bench gives gm_ra_min of 1.722 at tt, 1.681 at slow and 1.745 at fast, as before, each at fine
   code 0 (sign-off run of the commit that adds this entry). The search bench was not rerun, so the
   found code and q in the entry above are still those of the extracted core before the strap.

Second half of the C0 bank
--------------------------

The drawn C0 bank holds both halves of cbank: 38 MIM units of 23.75 um on an inner array of 10 by 4
places, two of them spares, in a ring of 32 dummies. The halves take alternate places, each is the
mirror image of the other, and every trim group is centred on the array. The base units of both halves
line the dummies, where each vss unit meets the plane, and the 14 trim units sit inside. Each of the
26 switched units has its own met2 line down a column gap to its own switch below its column, and the
switches run along the bank's lower edge, which is the core's. The split groups are joined under the
array. The bank measures 314.0 by 171.6 um and the core 830.69 by 184.21 um (0.153 mm2, against
680.85 by 195.90 um before). KLayout's deck and Magic's full rules found no violation in the first
drawing of the bank or in the final one, and netgen matched both (159 devices and 15 ports).

Capacitance on Z comes from a scratch deck: the core's extracted netlist with its tails off (itune on
vss), P, vcm and in held at mid-rail, and 1 V of ac on Z at 100 kHz, read as Im(I)/omega. The schematic
core is the same deck on analog/vdta_core.spice, and the bank alone is analog/cbank.spice with Z on its
top plate. In the 100 kHz mode m and u are low. In the 50 kHz mode m is high and u equals ctrim. The
extraction is that of the sign-off run of the commit that adds this section, at tt.

=======================  ========  ========  ========  ========  ===================
C on Z (pF)              100 kHz mode        50 kHz mode         largest trim step
-----------------------  ------------------  ------------------  -------------------
                         ctrim 0   ctrim 7   ctrim 0   ctrim 7   100 kHz / 50 kHz
=======================  ========  ========  ========  ========  ===================
bank alone, schematic    13.733    21.724    27.431    43.412    8.31 / 8.32 %
core, schematic          14.290    22.280    27.987    43.968    7.99 / 8.16 %
core, extracted          15.185    23.179    28.815    44.521    7.52 / 7.81 %
=======================  ========  ========  ========  ========  ===================

Each step is taken between adjacent trim codes as a percentage of the smaller capacitance, and the
largest lies between ctrim 0 and 1 in every case. On the extracted core it is 7.61 and 7.86 % at slow
and 7.40 and 7.73 % at fast. The extraction puts 571 fF of wiring on Z (457 fF before), of which
123 fF goes to the switched bottom plates and 189 fF to vss. With this core the bandpass bench at
the fixed code gives f0 97.07 kHz, gain 0.089 dB and q 2.017 at tt (signoff sim on the working tree of
the commit that adds this section), against 98.17 kHz, 0.087 dB and 2.039 in the entry on the
strapped top plate. The core bench gives gm_ra_min of 1.722 at tt, 1.681 at slow and 1.745 at fast,
as before.

Floating units in the 100 kHz mode
   Against the core drawn before the second half (commit 0dd2384, extracted by the same Magic script
   as a scratch run), Z gains 341 fF at ctrim 0 and 478 fF at ctrim 7 in the 100 kHz mode, 2.3 and
   2.1 %, which is about 18 and 25 fF for each of the 19 floating units. The plan's estimate was 12 to
   21 fF a unit (design review, case 23), and the extraction's figure stands. About 12 fF of it is
   the plate itself over the substrate, 7.7 fF of area and 4.1 fF of edge. The rest is the line,
   and at ctrim 7 also the coupling to the first half's plates, which are then on vss.

Lines of the two halves side by side
   The first drawing took every column's lines down one column gap, 0.3 um wide and 0.15 um apart,
   and stacked the joins 0.6 um apart. The lines of the two halves then alternated in each gap, and
   the joins of bm, b2, d2, b1 and d1 ran next to each other across the bank. The extraction put
   395 fF from the second half's plates to vss and 133 fF from them to the first half's plates, and
   Z at ctrim 7 in the 100 kHz mode came to 23.301 pF. Fix: the second half's units take the gap on
   their left and the first half's the gap on their right, so that the halves' lines meet once in a
   gap, the lines are 0.2 um wide and 0.3 um apart, and the joins are 1 um apart with each half's
   groups side by side. The second half's plates now have 350 fF to vss and 97 fF to the first
   half's, and Z at ctrim 7 is 23.179 pF. Each plate on a net of its own, with no joins, would save
   about 30 to 40 fF more on Z (scratch extraction of a drawing without joins), but needs a change to
   cbank's schematic.

Second centre frequency
-----------------------

The banks' second halves, the mode logic and the 50 kHz benches are in place, and every row of the
50 kHz mode is met (the CI run in Simulation cost). Figures in this section are runs of ``signoff sim``
on the working tree before the commit that adds it, with the drawn core extracted, unless an entry says
otherwise.

Settling after a switch of mode
   The plan put the recovery after the first switch to the 50 kHz mode at 105 to 143 us at slow,
   twice the 100 kHz mode's recovery after an overload. The startup bench, which now switches to the
   50 kHz mode at 500 us and back at 750 us at the fixed code, gives 52.3 us at tt, 101.6 us at slow
   and 47.8 us at fast for the first switch, so the simulation sits at the low end of the estimate and
   the design goes by it. The switch back gives 0 us at every corner: when the second half opens its
   plates stay at vss, and neither node leaves the 20 mV band. startup.mode_settle_us is the later of
   the two, held to 200 us by the row mode_switch.

Step of the startup bench
   With the switches the record is twice as long, 1 ms. A maximum step of 100 ns, a hundredth of the
   100 kHz period, in place of 50 ns moved no settling time by more than 0.07 us (tt and slow, schematic
   core: 35.406 against 35.407 us after power-up, 96.856 against 96.907 us after the switch), and the
   two runs took 37 s against 62 s. The bench keeps 100 ns.

Braces in the comparator bench's expressions
   The comparator bench runs at both clock rates, the 100 kHz figures under their own names and the
   50 kHz ones with _50k, every time in its stimulus written in clock periods. Its first run gave three
   wrong sign decisions and a trip point of 0.05 mV with no spread at both rates. ngspice pastes a
   braced parameter expression into a B-source's expression without parentheses, so that
   time/{2*period} became time/2*1e-05 and the difference staircase stood still. Fix: each divisor is
   in parentheses. The 100 kHz figures are then those of the bench before this work to every digit,
   and the 50 kHz run gives no wrong decision, a trip point of 0.05 mV, a delay of 3.11 ns against
   3.09 ns and 12.31 uA against 12.33 uA (tt, schematic).

Floating second half in the 100 kHz mode
   Design review case 23. C0's floating units add 341 fF on Z at ctrim 0 (Second half of the C0 bank),
   and the top level carries 0.4 pF on P for C1's, an estimate until C1 is drawn. The fixed-code f0 of
   the bandpass bench at tt falls from 98.17 kHz to 97.07 kHz with the redrawn core and to 95.99 kHz
   with C1's estimate, still inside main_f0_typical's 90 to 110 kHz. The search at tt moves from code
   (3, 38), k 4.20, to (3, 46), k 4.74. The largest trim step on the extracted core is 7.52 % in the
   100 kHz mode and 7.81 % in the 50 kHz mode, inside the cbank row's 9 %.

Two modes at the crossings
   At a fixed code the 50 kHz mode's f0 is 0.517 of the 100 kHz mode's (model bench, tt: 49.71 against
   96.20 kHz), because the fixed capacitance on Z and P does not double and the floating units load
   the 100 kHz mode only. The modes therefore end 12 fine codes apart at tt, (3, 46) and (3, 34). At
   the crossings (``make crossings`` for search and search_50k, working tree before the commit that
   adds this section) every search still ends within its row's limits, but both ends of the trim are
   used up. At ff, 0 C with high passives the 100 kHz search ends at (0, 63), the top fine code, with
   98.55 kHz and k 5.96 (it was (0, 57) and 99.93 kHz before the second half), and the 50 kHz search
   at (0, 51), k 5.14. At ss, 70 C with low passives the 100 kHz search ends at (7, 28), k 3.48, and the
   50 kHz search at (7, 21) with k 3.00, under the fine window of 3.1 to 5. The change planned then
   was a thirteenth unit on m in each second half (from the array's spares), about 3.7 % more in the
   50 kHz mode at ctrim 3, and a unit about 2 % smaller to centre both modes between the crossings.
   Fix: the change in Reach at the extremes of the ranges took its place. With 11 base units in each
   first half and 12 in each second half the modes end on the same code at tt.

Another carrier beside the tone
   ``make conditions`` now runs the search beside a second tone of the same level at in. The 50 kHz
   search with the 100 kHz carrier beside it ends at the code it finds alone, 226 and 49.95 kHz at tt,
   because a component at twice the clock has the same value at both edges of a vote and cancels. The
   100 kHz search with the 50 kHz carrier beside it ends at (2, 39) and 104.68 kHz (the review found
   104.9 kHz), because a component at half the clock changes sign from one vote to the next. The
   second tone is a current into in beside the tone's 1 kohm, so the runs without it keep their
   matrix and their time points, and it is off in the runs at the found code.

Reach at the extremes of the ranges
-----------------------------------

The extremes of f0 at a held code that the specification's ranges allow are ff, 70 C, 1.62 V with
res and cap high (lowest) and ss, 0 C, 1.98 V with res and cap low (highest). signoff/extremes.toml
holds both in CI on the tuning bench, with two rows of the project's own: reach_top, f0 at the top
code (0, 63) at the first, at least 97 kHz, and reach_bottom, f0 at the bottom code (7, 0) at the
second, at most 103 kHz. The tuning figures below are ``signoff sim signoff/extremes.toml tuning`` at
both corners, and the search figures ``make crossings`` on a fresh clone of commit 9e9c332.

Top code under 97 kHz with ff and high passives
   On commit c94fafd reach_top read 94.018 kHz, so no search could end within 97 kHz at that crossing,
   while reach_bottom read 84.824 kHz, 15 % under the clock. At a held code f0 falls from ss to ff and
   with temperature beside the RC product, and the second halves' floating plates had taken about
   2.2 % of the range. The crossings run before had paired ff with high passives only at 0 C and
   1.98 V, where the search ended on the top code at 98.55 kHz. Fix: the first half of each bank holds 11 base units,
   and the second half keeps 12. A unit less is one capacitance step at every code, so that code
   (c + 1, f) now has the capacitance that (c, f) had, and the CI corners end on the same fine codes
   one ctrim higher. reach_top then reads 101.967 kHz and reach_bottom 89.274 kHz (working tree of
   commit 97d5046, and the CI run of commit 7591d9d).

Plan's recentring against the runs
   The plan put the fix at 8 to 9 % less capacitance at every code, with 11 base units in each half,
   extra capacitance on m sized per node from the extraction (about 1.6 units on Z and 1.1 on P) and
   the unit size set by simulation. One unit off the first half alone raised f0 by 8.45 % at the top
   code and by 5.25 % at the bottom code, which puts the top code 5.1 % above 97 kHz and the bottom
   code 13.3 % below 103 kHz. With the second half's base one unit larger than the first's, the two
   modes now end on the same code at tt, (4, 46) in both (``make calibrate`` in each mode on fresh
   clones of commit 9e9c332), within two fine codes of each other at slow and fast, and the model's
   searches one fine code apart at tt, (4, 46) and (4, 45), against 12 fine codes apart before. A whole
   unit on m on both nodes is therefore enough while C1's floating plates are estimated, and the unit
   keeps its size. The plan asked for two fine codes to spare at each extreme. The searches at the
   crossings leave 10 at the top in the 100 kHz mode, (0, 53), and 7 in the 50 kHz mode, (0, 56), and
   10 at the bottom, (7, 10), where k is 2.34 and a fine step 0.82 % against the plan's estimate of k
   near 2.5 and about 0.8 %. The design goes by these runs.

Searches at the crossings
   With the 11-unit base the 100 kHz search ends within 0.25 % of the clock with ff and high passives at
   every end of supply and temperature, at (0, 53), (0, 49), (0, 35) and (0, 32) for 70 C and 1.62 V,
   70 C and 1.98 V, 0 C and 1.62 V, and 0 C and 1.98 V, with q 1.932 to 2.056 and thd -51.1 to
   -53.9 dB. At ss with low passives it ends at (7, 18), 100.14 kHz, at 70 C and 1.62 V, and at
   (7, 10), 100.12 kHz, at 0 C and 1.98 V, where k is 2.34 and one fine step 0.82 %. The 50 kHz search
   ends at (0, 56), 50.15 kHz, at ff, 70 C, 1.62 V with high passives. At ff, 70 C with high passives
   the output noise is 102.6 and 102.8 uVrms at 1.62 and 1.98 V, over the 100 uVrms that the noise row
   holds at tt alone.

Second equilibrium at ss, 0 C, 1.98 V with low passives (not mended)
   At that crossing the distortion run at the found code (7, 10), which starts from an operating point,
   finds P held 301 mV below vcm and reads thd -14.2 dB, against -40 dB. The search itself, which runs
   from the supply ramp, resonates and ends at 100.12 kHz. The plan (section Tuning) records the same
   state at (7, 17) on the design before the 11-unit base, so the change of base did not cause it. It
   is listed in signoff/pending (crossing_ss_cold_thd) until the clamps and the restoring otas leave
   no such state.

Largest trim step with 11 base units
   The largest capacitance step lies between ctrim 0 and 1 in the 100 kHz mode. On the schematic bank
   alone it is one unit over eleven, 9.09 %, above the 9 % of the cbank row, which judges the drawn C1
   bank on its own once it is drawn. In the filter it is 8.29 % on Z (extracted core) and 8.43 % on P
   (C1's schematic with the top level's loads), from the node capacitances that the model bench
   measures at tt (13.777 and 13.534 pF at ctrim 0, steps of 1.142 pF on both, CI run of 7591d9d). The
   drawn bank's floating plates and wiring add to its capacitance at ctrim 0, about 0.5 pF on C0's
   extraction, which would put the step near 8.7 %. The cbank row stays open until C1 is drawn.

Model records with the 11-unit base
   ``make model-thd`` on a fresh clone of commit 9e9c332, distortion of the model at P at its found
   code, in dB (codes 302, 105 and 477 at tt, slow and fast):

   ======== ====== ====== ====== ====== ====== ====== ======
   Corner   10 mV  20 mV  50 mV  100 mV 200 mV 300 mV 400 mV
   ======== ====== ====== ====== ====== ====== ====== ======
   tt       -118.5 -106.5 -90.6  -78.5  -66.6  -59.6  -54.8
   slow     -114.3 -102.3 -86.4  -74.3  -62.4  -55.6  -50.9
   fast     -115.9 -103.9 -88.0  -76.0  -64.0  -57.2  -52.4
   ======== ====== ====== ====== ====== ====== ====== ======

   The fast corner reads -64.0 dB at 200 mV against -70.6 dB on commit 0632b03, because the model's
   search there now ends at (7, 29), with k near 3.5, where the degenerated pair's third-order term is
   larger than at (7, 47), the code in the table of Model in both modes.

   ``make model-search MODEL_JOBS=8`` on a fresh clone of commit 7591d9d (21.1 minutes), 220 searches
   a corner in each mode:

   ======== ======== ================ ============================ ================= ========== =======
   Corner   Mode     ctrim (count)    ftrim at each ctrim          f0 (kHz)          f0 sigma   outside
   ======== ======== ================ ============================ ================= ========== =======
   tt       100 kHz  3 (79), 4 (141)  26 to 29, 43 to 48           99.72 to 100.26   0.150 %    0
   tt       50 kHz   3 (40), 4 (180)  28 to 29, 43 to 47           49.84 to 50.19    0.116 %    0
   slow     100 kHz  1 (220)          38 to 46                     99.58 to 100.08   0.131 %    0
   slow     50 kHz   0 (39), 1 (181)  23 to 24, 40 to 47           49.85 to 50.25    0.126 %    0
   fast     100 kHz  7 (220)          27 to 33                     99.50 to 100.22   0.160 %    0
   fast     50 kHz   7 (220)          26 to 31                     49.85 to 50.12    0.163 %    0
   ======== ======== ================ ============================ ================= ========== =======

   In both modes at tt, and in the 50 kHz mode at slow, the searches split between two ctrim codes
   across the seeds, as the 100 kHz mode did at tt and fast before (Model in both modes).
Verilog-A model
---------------

The model (model/sokel_filter.va, compiled by ``make model``) writes the core's node equations with
gm' = gm/(1 + gm*RA) for each of the seven otas, gm proportional to the tail current
(1 + the weights of the fine bits that are set), the node capacitances with their trim steps, each
output's conductance as a fraction of its gm', and white current noise of 4kT*nf*gm' at each output.
Its third-order term is -v^3/(12*vn^2*(1 + k)^3), the degenerated pair's, with vn fitted. The bench
(benches/model.py) takes every parameter from runs at the corner and sample: the ota replicas' DC sweeps
and .noise, the core's node admittances with the C1 bank, buffer and comparator on P, and the comparator's
decisions over a staircase, preamplifier gain and .noise. The comparator is a limiter on P that an
adc_bridge and a d_dff sample at the rising edge. Entries below are runs of
``signoff sim signoff/sokel_tune.toml model`` at the corner named, made on the working tree between
commit b73b030 and the commit that adds this section. The comparison and the records were run on the
bench as that commit holds it.

Cubic term ran away
   At slow, at the found code, the transient with a 0.8 Vpp tone stopped with "Timestep too small"
   at node p. A bare cubic i = gm'*(v - v^3/(12*vn^2*(1 + k)^3)) reaches its peak and then falls, and
   gm2p and the restoring otas, which feed back positively, then run away. Fix: the term is
   gm'*vl*tanh(v/vl) with vl = 2*vn*(1 + k)^1.5, which has the same cubic coefficient and saturates.

Benign warning read as a failure
   The transistor filter's operating point at slow printed "Dynamic gmin stepping failed" before
   converging, and the bench's scan for the word failed refused the run. Fix: the scan looks for
   ngspice's errors, aborts and failed measures only, and the filter's deck gives a nodeset of P and Z
   at mid-rail, as the search deck does.

Search transient stalled
   In 1 of 20 samples at tt (sample 17) the search on the model took over four minutes instead of
   about one second, held near 0.915 ms, where the trrandom source's step fell on the clock's falling
   edge. Fix: the noise changes 2.5 us after each rising edge. The same sample then ran through in
   under a second. A 300 s limit on each ngspice run, added with the fix, was taken out again: the
   bench's own time limit in signoff stands, and no figure may depend on wall-clock time.

Comparator trip quantised
   With a staircase of 0.5 mV steps the trip read 0.25 mV at tt and in each of 20 samples, so mismatch
   did not reach the limiter. Fix: 0.1 mV steps between -1.5 and 1.5 mV, coarse beyond. The trip then
   reads 0.05 mV at tt and -0.65 to 0.25 mV over the 20 samples.

Slow transfer sweeps
   A DC point of the seven replicas with the dac costs about 0.22 s, so sweeps of 61 points at eight
   codes took 100 s. Fix: sweeps of +-0.1 V in 10 mV steps at fine codes 0, 32 and 63, and the bit
   weights from the tail current at an operating point of each single-bit code. gm' of the fit lies
   within 0.1 % of the swept gm' at those codes at every corner.

Model against the transistors
   At the fixed code (ctrim 3, ftrim 32) the model's f0 lies 0.147 % above the transistor filter's
   .ac at tt (96.54 against 96.40 kHz), 0.014 % below at slow and 0.115 % above at fast. Over 20
   mismatch samples at tt the gap grows to 1.06 % at most, because the replicas draw their own
   mismatch and not the core's, and the search on the model ends between 99.68 and 100.28 kHz.
   Output noise at the found code is 91.9 uVrms at tt against 91.95 from the search bench on
   transistors, the buffer's 57.5 uVrms included.

Ideal mid-rail under the transistor filter
   The transistor filter that the model is compared with took mid-rail from an ideal source, while
   every other whole-filter bench feeds it through 2 kohm. Fix: the model bench's filter deck takes
   mid-rail through 2 kohm, with the tone on the source side. Its f0 at tt moved from 96.396 to
   96.387 kHz and model_f0 from 0.147 to 0.156 %. At slow the model then lies 0.007 % below the
   transistors and at fast 0.137 % above (model bench, one run a corner, commit 4afe0e9 with the
   change).

Distortion missing from the model
   At 200 mVpp the model gives -66.7 dB at tt at its found code, where the bandpass bench gives
   -54.9 dB on transistors at the fixed code and the buffer bench -54.1 dB for the buffer alone. The
   buffer's distortion is not in the model, which ends at P, and the third-order term is fitted over
   +-0.1 V while the model reaches 1 % only at 0.92 to 1.46 Vpp. dr_db (71.2 to 74.6 dB) is therefore
   an upper bound. This stays open. With the strapped MIM units the model gives -63.6 dB at tt at its
   found code (``make model-thd``, commit 32cd0fb) and dr_db is 69.8 to 72.6 dB (CI sign-off run of
   commit e99073d).

Records
   ``make model-thd`` runs the bench once at each corner with more tone levels. Distortion of the
   model at P at its found code, in dB, on a fresh clone of commit 32cd0fb (drawn core with the
   strapped MIM units; the found codes are 229, 33 and 486 at tt, slow and fast):

   ======== ====== ====== ====== ====== ====== ====== ======
   Corner   10 mV  20 mV  50 mV  100 mV 200 mV 300 mV 400 mV
   ======== ====== ====== ====== ====== ====== ====== ======
   tt       -115.5 -103.5 -87.6  -75.6  -63.6  -56.8  -52.0
   slow     -111.8 -99.8  -83.9  -71.9  -60.0  -53.2  -48.6
   fast     -118.6 -106.5 -90.6  -78.6  -66.6  -59.7  -54.9
   ======== ====== ====== ====== ====== ====== ====== ======

   Before the strap (commit bf6ef38) tt read -66.7 dB at 200 mV: the search now ends at lower k (4.20
   against 4.68 at tt), where the degenerated pair's third-order term is larger.

   ``make model-search`` runs the bench at each corner on its nominal run and 10 mismatch samples,
   each searched with 20 comparator noise seeds, 220 searches a corner. On a fresh clone of commit
   32cd0fb (drawn core with the strapped MIM units, 14.4 minutes at 4 runs at a time):

   ======== ================ ========================== ================= ============ =======
   Corner   ctrim (count)    ftrim at each ctrim        f0 (kHz)          f0 sigma     outside
   ======== ================ ========================== ================= ============ =======
   tt       3 (220)          35 to 43                   99.75 to 100.09   0.101 %      0
   slow     0 (220)          31 to 38                   99.72 to 100.16   0.093 %      0
   fast     7 (220)          36 to 43                   99.75 to 100.11   0.082 %      0
   ======== ================ ========================== ================= ============ =======

   Before the strap (commit bf6ef38) tt split between ctrim 2 and 3 and fast between 6 and 7, with f0
   from 99.68 to 100.21 kHz and sigma up to 0.123 %.

   The comparator's noise in these runs is the preamplifier's, from .noise, sampled twice a period
   (315 to 437 uV rms referred to the comparator's input, as the difference of the two samples). The
   latch's and the reset switches' sampled noise is not in it.

Model in both modes
-------------------

The model takes the mode lines m and u0 to u2 as terminals that only sense, read through the same level
function as the code lines. In the 50 kHz mode each node gains the base of its bank's second half on m
and each trim group of that half on its own u line::

   C = c + sum(c_i * ctrim_i) + c_m * m + sum(c_ui * u_i)

Every term is measured by the bench's node decks, one for each mode, on the drawn core and on the C1
bank's schematic with the top level's loads on P. The 100 kHz deck holds m and u low, and the 50 kHz
deck holds m high with u equal to ctrim. Both run trims 0, 1, 2 and 4 at their own centre frequency.
The second half is not taken as equal to the first. At tt its trim groups add 1.107, 2.236 and
4.421 pF on Z against the first half's 1.142, 2.291 and 4.568 pF, and its base adds 13.63 pF. On P,
where C1 is still a schematic, the halves agree within 0.02 %. In the 100 kHz mode the floating units
are part of c, together with the top level's estimated load for C1's floating half (0.4 pF on P). The
top level keeps that load in the 50 kHz mode, so the model keeps it too and is compared with the same
circuit in both modes.

The search deck of the 50 kHz mode holds fsel high and runs the clock and the tone at 50 kHz. Its
timing is counted in clock periods as in the 100 kHz mode: reset released after 5 periods, a record of
190 periods, a maximum step of a hundredth of the period, and one comparator noise draw a period, a
quarter period after the rising edge. That noise is the preamplifier's, sampled half a period apart
(354 uV at 100 kHz and 343 uV at 50 kHz, tt). Trip and gain come from the comparator run at 100 kHz,
so the droop of the coupling capacitors over the 10 us hold of the 50 kHz mode is not in the limiter.
The logic's m and u drive the model's, and the bench refuses a record in which they do not follow the
mode after done. Runs below are ``signoff sim signoff/sokel_tune.toml model`` on the drawn core, on the
working tree of the commit that adds this section.

======== ==================== ==================== ================= =========================
Corner   f0 at the fixed code, model against       search, 100 kHz   search, 50 kHz
         transistors (kHz)                         (code, kHz)       (code, kHz, q, done)
-------- ----------------------------------------- ----------------- -------------------------
         100 kHz mode         50 kHz mode
======== ==================== ==================== ================= =========================
tt       96.196 / 96.014      49.710 / 49.616      238, 99.876       226, 50.030, 1.992, 3.52 ms
slow     78.932 / 78.914      40.618 / 40.607      41, 99.956        29, 49.871, 2.002, 3.52 ms
fast     119.908 / 119.702    62.228 / 62.124      495, 99.944       483, 50.035, 1.972, 3.52 ms
======== ==================== ==================== ================= =========================

The model's error at the fixed code is the same in both modes (0.190 and 0.191 % at tt, 0.023 and
0.026 % at slow, 0.172 and 0.168 % at fast). Over the 20 mismatch samples at tt the search in the
50 kHz mode ends between 49.854 and 50.127 kHz (sigma 0.072 kHz), at ctrim 3 in every sample, and
the row f0_calibrated_model_50k is met. The 100 kHz mode's figures are unchanged to the last digit
printed at tt, slow and fast and in samples 1 to 3, against the bench before this work.

``make model-search`` searches in both modes: each corner's nominal run and 10 mismatch samples, each
with 20 comparator noise seeds, 220 searches a corner in each mode. On a fresh clone of commit 0632b03
(10.0 minutes at 8 runs at a time):

======== ======== ================ ============================ ================= ========== =======
Corner   Mode     ctrim (count)    ftrim at each ctrim          f0 (kHz)          f0 sigma   outside
======== ======== ================ ============================ ================= ========== =======
tt       100 kHz  2 (80), 3 (140)  26 to 29, 43 to 46           99.68 to 100.25   0.153 %    0
tt       50 kHz   3 (220)          32 to 39                     49.80 to 50.14    0.149 %    0
slow     100 kHz  0 (220)          38 to 46                     99.56 to 100.17   0.114 %    0
slow     50 kHz   0 (220)          28 to 34                     49.86 to 50.09    0.154 %    0
fast     100 kHz  6 (80), 7 (140)  30 to 33, 44 to 47           99.57 to 100.20   0.135 %    0
fast     50 kHz   7 (220)          33 to 40                     49.82 to 50.18    0.137 %    0
======== ======== ================ ============================ ================= ========== =======

In the 100 kHz mode the floating plates of the second halves put tt and fast near a boundary of the
capacitance decision, which is taken at fine code 48, so the same sample splits between two ctrim
codes with different seeds. Both ends stay inside the row, and the spread is wider than on the strapped
core with the first half alone (0.082 to 0.101 % sigma, commit 32cd0fb).

Filter deck without the mode ports
   After the banks gained their second halves (commit 3770bda) the bench stopped at its transistor
   filter deck with "incomplete or empty netlist": the deck's sokel_tune instance still ended at
   ctrim2, while the node deck had the four new ports tied low. Fix: every transistor deck ties m and
   u0 to u2 as the logic sets them in its mode.

Sources on the mode lines moved the 100 kHz figures
   The first version drove m and u through 1 kohm from sources at 0 V, in one node deck and one
   filter deck for both modes. The transistor filter's f0 at the fixed code then moved from 100.5865
   to 100.5752 kHz and the model's from 100.6487 to 100.6490 kHz (schematic core, tt), although the
   circuit was the same. The filter's operating point moves at this level with the make-up of its
   matrix and with the thread count: the same deck run outside signoff, with ngspice's default
   threads, gives 100.5837 kHz. Fix: the 100 kHz decks tie the lines to vss as before, and the 50 kHz
   mode has a node deck and a filter deck of its own.

Trim groups tied to the capacitance lines
   The 50 kHz filter deck first tied u0 to u2 to the ctrim lines, which the deck drives through
   1 kohm. Its operating point then failed dynamic gmin stepping and was completed by true gmin
   stepping, 5.3 s against 1.8 s, while m alone high or u tied to the rails converged at once. Fix:
   the filter deck, whose code is fixed, ties u to the rails. The 50 kHz node deck, whose code
   changes, drives u from sources of its own.

Cost of the second mode
   The 50 kHz node deck, its transistor filter and its model runs add about 13 s to a run on the
   drawn core. The node and filter decks no longer run an operating point before each .ac and .noise,
   because each analysis computes its own. Their figures are the same to ten digits, and that saves
   about 5 s. Times of one run at tt on one core, with two other sessions loading the machine (load
   average 0.8 to 2, or about 3 where marked), alternating the bench before this work with the bench
   after it:

   ================ =========================== ===========================
   Core             before (s)                  after (s)
   ================ =========================== ===========================
   schematic        59.3, 56.5                  61.8, 61.7
   drawn            68.5, 70.1; 69.4, 72.1 (3)  76.4, 75.8; 75.2, 82.2 (3)
   ================ =========================== ===========================

   The schematic pair and the first drawn pair were run before the search logic of both modes was
   merged, with a stand-in wrapper around the one-mode logic in the build folder (m = fsel, u = ctrim
   while fsel is high), which gave the same figures at tt as the merged logic. On the drawn core the
   50 kHz node deck takes 7 to 8 s, its filter 4 to 5 s and the model runs of both modes about 4 s.
   The transconductor replicas (23 s) and the comparator's staircase (23 s) are as before.

``make model-search`` now tabulates both modes, each against the limits of its own row. It was not run
in full for this section. A run at tt with two samples and three seeds each (9 searches a mode) gave
99.88 to 100.10 kHz and 49.98 to 50.03 kHz, none outside.

Search logic through the stock flow
-----------------------------------

flow/run takes rtl/sokel_search.sv through the stock OpenROAD flow on sky130hd (config.mk and
sokel_search.sdc beside it) with the flow's slow and fast libraries, ss at 1.60 V and ff at 1.95 V,
both at -40 C, and then times the routed block in openroad at each of them with flow/report.tcl. The
flow bench (benches/flow.py) counts as violations the detailed router's markers (5_route_drc.rpt),
the nets that check_antennas finds on 6_final.odb, and the markers of the flow's own KLayout deck
(sky130hd.lydrc, ``make drc``). Magic's DRC and the kit's full KLayout deck are not run on it. Entries
are runs of flow/run on the working tree before the commit that adds this section.

Trim override timed against the output delay
   The first run gave a worst setup slack of -9401.65 ns, on rst_n to code[0] in the path delay group
   of the flow's 6_finish.rpt. OpenSTA subtracts the output delay of code (9500 ns) from a
   set_max_delay that ends on it, so the 100 ns bound on the combinational override became -9400 ns.
   Fix: a max delay from the asynchronous inputs to code of the output delay plus 100 ns. Timed again
   in openroad on the same routed block, the path has 98.35 ns of slack at slow.

Asynchronous inputs left unconstrained
   check_setup on the routed block listed the eleven asynchronous inputs as missing set_input_delay,
   and hold_sync[0]/D, behind trim_load, as an unconstrained endpoint, although set_max_delay named
   them. Fix: a zero input delay on clk for those inputs, with the max delay and no hold check;
   check_setup is then empty, and the bench fails when it is not.

No corner option on the worst slack
   report_worst_slack of this OpenROAD takes no -corner (STA-0562). Fix: each corner's figure is the
   worst group of report_checks -scenes CORNER -format slack_only.

Second circuit: common tail, constant-gm bias
---------------------------------------------

The second circuit replaced the split tails by one common tail, put each pair device's body on its own
source, fed the tails from a constant-gm reference (gm_bias), and narrowed the capacitance step. Runs
named by commit are on that commit. Runs named "before d609b3f" were made on the working tree between
commits 553f4c9 and d609b3f, which was not committed as such.

Pair in triode at slow
   With a 40/1 pair and 4/2 mirror devices the diode-side pair device was 34 mV into triode at slow at
   the top current, because the mirror needed 0.78 V of source-gate voltage plus 0.37 V on its
   resistor (scratch deck, slow, 2.9 uA). Fix: 16/1 mirror devices, 0.62 V.

Lag grows with pair width
   A 120/1 pair lagged 0.95 degree at 100 kHz at slow, from its drain capacitance on the mirror node.
   Shorter pairs raised VGS (56/0.35 gave 0.454 V and a common node of 0.138 V). Fix: 80/0.5.

Mirror lag at low current
   At 0.8 uA the ota lagged 0.52 degree at tt and 0.59 at slow. Fix: an 8 x 8 um MIM capacitor across
   the output-side mirror resistor, a zero that cancels the mirror pole at 100 kHz. The vdta bench
   gave 0.13 degree at tt, 0.11 at slow and 0.15 at fast (commit 4bfa593), against 1.25 degrees in
   the first cut. The final ota lags 0.43 degree at tt in the vdta bench of the CI sign-off run of
   commit b913376 (see the offset entry below).

gR's degeneration from units
   ``.if`` on the scale parameter inside the ota left the kit's model parameters undefined, so gR's
   RA could not be two units in series. Fix: one strip of l = 70/scale, which reads about 0.7 % low
   against two units (one head less).

Pair slope factor above the plan
   The lvt pair's n is about 1.38 (gm/Id 26.7 at 0.8 uA at tt), not 1.3, so the plan's 0.8 uA gave k
   of 1.56 at code 0. Fix: gm_bias's level is set for k, not for current, with its resistor the same
   70 kohm unit as RA. k at code 0 is 1.68 at tt, 1.65 at slow and 1.70 at fast (vdta bench, commit
   4bfa593).

Capacitor unit under the design target of 18 pF
   With 1.2 pF units (18 pF at trim 3) the fixed code (ctrim 4, ftrim 20) sat at 84.7 kHz, and even
   the top fine code at trim 4 stayed under 100 kHz (bandpass and tuning benches, tt, commit ab4595e
   with the dac change). The ota's gm' at k near 4 is about 4 % under gm/(1 + k), and gm' runs from
   8.6 to 11.5 uS over the fine codes (vdta bench). Fix: a 1.14 pF unit (23.75 um square), 17.1 pF at
   trim 3, with the fixed mid code at ctrim 3, ftrim 32; it gives 100.41 kHz at tt (sign-off run of
   commit a167f7d). The smaller capacitor costs about 3 % more kT/C noise.

Tuning span short at the top codes
   The pair's gm/Id falls as the current rises (25.3 at code 63 at tt), so a current ratio of 87/24
   gave k from 1.82 to 5.89 only, and gm' a span of 1.314 against the row's 1.353 (vdta bench, tt,
   24 base units). Fix: 22 base units, a current ratio of 85/22. The span was 1.367 at tt (tuning
   bench, commit d609b3f). In the final design it is 1.360, and the lowest k at code 0 is 1.70 at slow
   (sign-off run of commit a167f7d).

Output resistance under the budget
   Each output is 3.1 to 4.1 Mohm (vdta bench: 3.66 at tt, 4.13 at slow, 3.08 at fast) against the
   design target of 20 Mohm. The pair device's own output resistance is about 1.2 Mohm at l = 0.5, the
   degeneration multiplies it by about 8.6, and the mirror returns the change through the other side,
   which halves it. The PMOS side gives about 10 Mohm. A cascode has no headroom at 1.62 V with the
   outputs at vcm minus 100 mV. A 160/1 pair with 16/2 mirror devices gave 5.2 Mohm and 0.62 degree of
   lag (scratch deck, tt, 1.9 uA). With one gR, the loss took Q to 1.71 and the peak gain to -1.55 dB
   (bandpass bench, tt, commit ab4595e with the dac change), as 1/Q = (gR + G_P + G_Z)/gm' predicts.
   Fix: the loss is restored by small otas in positive feedback, each a negative conductance that
   tracks gm'. The loss over gm' is 0.026 to 0.029 per output at every corner, so the restoring otas
   hold at every corner without a trim. The first version, one eleventh-scale ota on P, gave Q 1.99
   and -0.25 dB, but see the next entry.

Magnitude peak above the zero-phase point (the first cut's calibrated f0 above the clock)
   With the loss restored on P alone, the search still landed 1.7 % above the clock at every corner
   (101.75 kHz at tt, 101.82 at slow, 101.63 at fast, before d609b3f), with the ota's lag already down
   to 0.13 degree. At a tenth of the tone it landed 101.13 kHz, so most of it is not the tone level.
   After done, P lay 0.5 degree behind the tone at 100 kHz in the transient, and an .ac of the same
   code gave the same phase (zero phase at 99.78 kHz), but its magnitude peak at 101.15 kHz (scratch
   .ac of the search deck at ctrim 3, ftrim 35, tt). The search finds the zero-phase point, and the
   f0 rows read the magnitude peak. Without the restoring ota, the clamps or the lead capacitors the
   gap stayed (peaks 101.2 to 101.4 kHz). Cause: the net conductance on Z (gm1 against gm2p and two
   outputs' loss) reaches P through the gyrator as G_Z*(gm'/(omega*C0))^2, which falls as 1/f^2 and
   tilts the response. A tilt of 0.16 % across the peak moves the peak of a Q = 2 response by 1.4 %.
   Fix: one restoring ota on each node, sized for the outputs that load it, an eighteenth of gm' on Z
   and a twenty-sixth on P. The peak then sits at 100.0 kHz and zero phase at 99.96 kHz (same scratch
   .ac), and the search lands at 100.31 kHz at tt, 100.72 at slow and 100.46 at fast (before
   d609b3f). The first cut's split tails had the same loss on Z, which explains its bias above the
   clock there too.

Amplitude gap (design review, case 17)
   At tt, before the half-swing select, the search landed at ftrim 37, 36 and 35 for tones of 200,
   100 and 20 mV peak-to-peak (101.75, 101.44 and 101.13 kHz, before d609b3f). The gap of the 200 mV
   tone against the small-signal result is two fine steps, 0.61 %, above the budget of 0.5 % for the
   amplitude gap. Fix: gR in two halves, one half's input held at vcm while en is high. The search then
   lands at 100.01 kHz at tt, 100.06 at slow and 100.18 at fast (commit d609b3f, one run each). On
   the schematic core ``make amplitude-gap`` (commit a167f7d) gave ftrim 30 and 31 at tt for 100 and
   200 mV, one step or 0.36 %, and ftrim 33 for both at fast. On the drawn core with the strapped MIM
   units (commit 75463d5) it gives ftrim 37 and 38 at tt (0.29 %) and 38 and 39 at fast (0.28 %); the
   README's Results hold the table.

Centring within half a fine step
   The fine search keeps the largest code whose f0 is judged below the clock, which leaves the result
   half a step low on average, and the quartered amplitude pull lifts it by about the same. The
   results above lie 0.01 to 0.18 % above the clock, where one step is 0.29 to 0.36 %, so no
   half-step current is built. A half-step cell switched by en would move every result up by half a
   step.

Common node at code 63 at slow
   The design target for the common node is 0.15 V or more on the negative peak of a 100 mV tone at every
   code that the search can reach at slow. At code 63 it falls to 0.138 V, with the tail's saturation
   voltage at 0.057 V, so the tail keeps 81 mV of margin (vdta bench, slow, sign-off run of commit
   a167f7d). At the code found at slow the node stays at 0.243 V (search bench, same run). The design
   target of 0.15 V is missed at code 63; no row reads it, and thd at slow is met with 12 dB to spare.

Latch at the top codes at slow
   With 140 kohm mirror resistors, ``make crossings`` found no resonance in the tuning bench at ss,
   70 C, 1.62 V with low passives at fine code 63. The operating point was latched, Z 0.38 V below vcm
   and P 0.37 V above, and a power-up at that code ended there too (startup deck at that crossing with
   code 63). Later, with the restoring ota on Z, the sign-off run of commit 17d74b9 found the same state
   at the slow corner (tuning bench, no value for the stability row), and a power-up at slow with code 63
   also latched. A nodeset at mid-rail did not make the operating point dependable. Cause: with the
   whole tail (twice the tuning current) on its diode side, the mirror's source resistor would drop
   0.87 V at slow and 1.1 V at that crossing, so gm1 sources at most about 3.5 uA through its mirror
   while gm2p sinks its whole 5.8 uA tail through its output device. Once both saturate, Z falls until
   gm2p's own drain runs out of room, and the clamps on Z and P carry under 0.5 uA at 0.38 V there.
   Wider clamps did not help (scratch operating points). Fix: 110 kohm mirror resistors, under the
   95 kohm at slow beyond which the diode side can no longer carry the whole tail. With 90 or 110 kohm
   the power-up and overload at code 63 settle at slow and at the hot slow crossing (scratch startup
   decks), and the tuning bench at slow gives q_max 2.09 (working tree after commit 17d74b9). The cost
   is mirror noise: the noise factor rises from 3.09 to 3.27 per output.

Offset of P and Z at 1.98 V
   The same sign-off run gave the startup row 280 us at fast against 100 us, with nothing latched: P
   and Z settled 18 and 23 mV off mid-rail, outside the bench's 20 mV band, so the settle time ran to
   the end of the record. Cause: the diode side of each ota sits at vdd - Vsg - I*Rs and the output at
   vdd/2, so at 1.98 V both the pair and the mirror devices of the two sides see drain voltages 0.3 V
   apart. Each ota then sources about 100 nA with no input at fast (40 nA at tt), and four outputs on
   each node add up. Longer mirror devices halve it but raise the source-gate drop at slow. Fix:
   self-cascoded mirror devices (a 64/0.5 device over each 16/1), which give both mirror devices the
   same drain voltage at any supply, and a 120/0.75 pair. The offset falls to 63 nA at fast, the lag
   rises from 0.13 to about 0.4 degree, and each output rises to 5.8 Mohm at tt (scratch decks of the
   ota alone, then the vdta bench). The startup bench at fast then settles in 27 us. The loss of the
   outputs is lower, so the restoring otas are a twenty-seventh of gm' on Z and the smallest the kit
   allows on P (about a thirty-eighth); at the found code at tt the magnitude peak and zero phase then
   agree within 0.05 % (scratch .ac of the search deck).

Operating point at ff, 0 C, high passives
   At that crossing the search ended at ftrim 51, where the .op after the transient failed every
   homotopy and ngspice's fallback transient op left gm_bias in its zero-current state, so the bench's
   tuning-current check refused the run (5e-13 A against 2.3 uA after done). Without the restoring otas
   the same op converged. Fix: the search deck gives ngspice a nodeset of P and Z at mid-rail; the op at
   ftrim 48 and 51 then converges and its tuning current matches the transient's within 0.1 %.

gm_bias supply sensitivity
   With a plain lvt PMOS mirror the cell current moved 2.9 % from 1.62 to 1.98 V (scratch deck, tt),
   and an NMOS cascode alone did not mend it. Fix: self-cascoded mirror devices, 0.10 % (gm_bias
   bench, tt).

gm_bias drain-voltage error
   With its drain on the PMOS diode the 16-unit side had 16 %/V of drain sensitivity even at l = 4.
   Fix: a stacked lvt diode and an NMOS cascode hold its drain near the diode side's at any supply.

gm_bias ratio
   With M = 7.5, k at code 0 was 1.68, 1.71 and 1.64 at tt, slow and fast (scratch deck with a replica
   pair), too little margin at fast for the gm_ra row under mismatch. Fix: M = 8.

gm_bias bench held its loads at fixed voltages
   The first gm_bias bench held the tuning output and the bias sinks at fixed voltages during the
   supply ramp, and while vdd was below them milliamperes flowed into the dac's output junctions.
   Fix: the tail_bias diode as the load and the sinks returned to vdd.

Start-up of the tuning current
   The tuning current reaches 95 % of its value 34 us after the ramp starts at tt and 39 us at slow
   (startup and gm_bias benches). The cell alone starts in about 16 us. The rest is 0.55 uA slewing the
   dac's gate line across about 110 units of w=2, l=16. Power-up of the resonator still settles in
   61 us at slow and 68 us at worst over 10 mismatch samples there, under the 100 us row.

First cut
---------

The entries below were met while the first cut was built. Where the second circuit changed the
block, the entry says so.

Transconductor
~~~~~~~~~~~~~~

PMOS mirror out of headroom
   With pfet_01v8 mirror devices (w=4, l=4) the diode needed 1.2 V of source-gate voltage at 1 uA,
   because the standard-threshold PMOS has a high threshold at long channel length. The pair's drain fell
   to 0.37 V and gm' collapsed from 8 uS to 2 uS as the current rose. Fix: lvt PMOS (pfet_01v8_lvt),
   whose source-gate voltage is 0.64 V at 3 uA at tt.

Body effect lowers gm'
   The pair's sources move with the signal and their body is the substrate, so
   gm' = gm/(1 + (gm + gmb)*RA) rather than gm/(1 + gm*RA), and gm'*RA stays below 1/n (about 0.87).
   At the planned currents gm' came out about 12 % under the design target of 11.3 uS. Fix: the capacitor unit
   (cap_mim_m3_1, 21 x 21 um, about 0.92 pF) and the reference fine code (20) are chosen for the measured
   gm', so the fixed mid code (ctrim 4, ftrim 20) sits near 100 kHz at tt. The vdta bench prints k as the
   device gm times RA, which is the quantity of the gm_ra row.
   The second circuit ties each pair device's body to its own source, so gm' = gm/(1 + gm*RA).

Output resistance sets Q
   With a w=8, l=4 PMOS mirror each ota output was about 3 MOhm, and the loss on Z and P took Q to 1.84
   against 2.02 from the formula, and the peak gain to -1.05 dB. Fix: w=16, l=8 mirror devices; Q is
   then within 1.2 % of the formula at tt. Each ota output is still 5.6 MOhm (vdta.rout_gm_mohm), under
   the design target of 20 MOhm; a cascoded mirror is the next step.

Tail noise over budget (noise row, attempts 1 to 3)
   Split tails inject their noise at the sources, and k/(1 + k) of it reaches the output, so each tail
   adds about 2*gamma*(gm_tail/gm)*k^2/(1 + k) to the noise factor. At the pair's source only 0.2 to
   0.3 V is left for the tail at 1.62 V, 0 C, ss, which bounds how low gm_tail can go. Noise factor at
   100 kHz per ota output at tt, and the tail's margin beyond saturation at ss, 1.62 V, 0 C, fine code 14:
   Attempt 4, the second circuit: one common tail at the midpoint of the degeneration, whose noise
   cancels at the output but for mirror mismatch (0.16 % of the output noise at tt, vdta bench). The
   noise factor is 3.27 per output in the final design, the degeneration taking 45 % and the mirror
   resistors 28 %, and the search bench gives 91.95 uVrms at tt (sign-off run of commit a167f7d), so
   the row is met.

   ============  ==============  ===============
   tail w/l      noise factor    margin at ss
   ============  ==============  ===============
   8/8           19.9            +0.03 V
   4/16          11.4            -0.07 V
   2/16          8.5             -0.19 V
   1.5/20        6.5             -0.30 V
   10/20 (kept)  13.9            +0.01 V
   ============  ==============  ===============

   The design target is a noise factor of 5. The tails that reach it leave the slow corner in triode, so the first cut keeps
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

Calibrated k under its design target (first cut)
   The first cut's design target is a calibrated k = gm*RA of 5 to 8 at typical. The search bench of the sign-off runs
   of 2026-12-24 (commit c183279) and of commit a88f962 (CI), both on the schematic, ends at ctrim 3, ftrim 11 at tt, where k is 4.59; at slow
   it is 5.09 (ctrim 0, ftrim 10) and at fast 4.07 (ctrim 7, ftrim 13). Cause: the capacitance search
   keeps the largest capacitance whose f0 is above the clock at the reference fine code 20. At tt the
   mid code (ctrim 4, ftrim 20) lies at 100.40 kHz in .ac (bandpass bench), which the transient votes judge below the
   clock (see calibrated f0 above the clock, under Benches), so the search takes ctrim 3 and the fine
   search goes down 9 codes. Raising the reference code lifts k at every corner, which raises the
   noise (open row) and the supply current. The budget's lower bound keeps the fine step small, since a
   step of relative size r in the current moves f0 by about r/(1 + k): at k = 4.59 that is 1/5.59 of r
   against 1/6 at k = 5, and the f0 rows are met, so the first cut keeps the reference at 20 and the
   budget is missed by 0.4 at tt.
   The second circuit's design target is k of 3.1 to 5 at every corner. With the reference fine code at 48 the
   search ends at k = 3.73 at tt, 3.47 at slow and 3.76 at fast (sign-off run of commit a167f7d).

Clamps
~~~~~~

Diode clamps spread over corners
   A diode-connected pfet_01v8_lvt (w=4, l=1) to mid-rail carries 0.7 nA at 0.3 V at the slow corner and
   13 nA already at 0.1 V at the fast corner, so a plain diode clamp is either too weak at ss or too leaky
   at ff within the signal swing. The first cut uses w=2, l=1 in its own well, which leaks about 6 nA at
   the signal peak at ff, well under gm' times the swing. Whether it holds off the latch at ss with
   mismatch is shown by the startup rows; a clamp with a bias that tracks the threshold is the fallback.

Dac and bias
~~~~~~~~~~~~

Dac unit mismatch
   With a unit mirror of w=1, l=8, ten mismatch samples gave a smallest step down to 0.58 LSB. Fix:
   w=2, l=16 units at the same current density; the worst of 90 samples is 0.756 LSB.

Dac cascode bias
   The pfet_01v8 needs about 1.06 V of source-gate voltage at 62.5 nA, so a plain diode bias for the
   cascode left no compliance. Fix: the cascode gate comes from diodes of the mirror's geometry, and a
   wide, short cascode sits 0.22 V lower; itune then holds up to vdd - 0.22 V at ss.

Buffer
~~~~~~

Buffer headroom
   An lvt follower of w=10, l=1 at 4.5 uA needs 0.69 V of source-gate voltage at ss and 0 C, which left
   the current source about 20 mV at 1.62 V. Fix: w=60, l=0.35, under 0.4 V at ss, with 100 mV of margin
   beyond the swing.

Buffer noise
   The first bias used a 1:4 mirror at high gm/Id, which multiplied the diode's noise by four, and the
   buffer gave 31 uVrms against 20 planned. Fix: current-source units of w=1, l=6 in strong inversion
   and a wider follower; 18 to 22 uVrms over the corners.

Comparator
~~~~~~~~~~

Preamplifier bandwidth under the wire loads
   With the estimated wire loads added (5 fF on each preamplifier output), the comparator bench's
   preamplifier bandwidth fell from 21.0 to 19.0 MHz at slow, under the design target of 20 MHz; the first stage's
   150 kohm load set the pole. Fix: a fourth tail unit (2 uA a side) and 112 kohm loads, the same
   gain (25.3 dB at slow) with the pole 1.33 times higher: 21.2 MHz at slow, 27.9 at tt and 35.0 at
   fast (signoff sim of the comparator bench at each corner). The comparator draws 1 uA more while
   it is on; it is off after done, so the supply_current row does not see it.

Search logic and co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
   The second circuit's reference is fine code 48, k near 5 (rtl/sokel_search.sv).

Benches
~~~~~~~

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

Calibrated f0 above the clock (first cut)
   In the CI sign-off runs of commits edcb0a4, 9e728c3 and a88f962 (schematic, the same figures in each), the search bench's .ac at the found code gives 100.92 kHz
   at tt, 100.82 at slow and 101.70 at fast, each above the clock, although one fine step near the found codes moves f0 by about 0.5 %. In the
   transient at tt the phase of P against the tone at the clock's rising edge lags the .ac phase at the
   same frequency by about 3.7 degrees, so the votes say "f0 above" for codes whose .ac centre is
   still above the clock. The comparator's own delay (3 ns, 0.1 degree) and its preamplifier's
   bandwidth (28 MHz, 0.2 degree) account for little of it; the cause is not found yet. The 3 % row is
   met at every corner and over the mismatch samples; the 1.5 % stretch row is missed at fast by 0.2 %.
   The cause was found in the second circuit: loss on Z tilts the response, and the magnitude peak
   sits above the zero-phase point that the search finds (see the entry on the magnitude peak above).

Control-language traps
   In an ngspice control block, ``>`` inside ``let`` redirects output to a file (use ``gt``), and a
   netlist ``.save`` list stops ``.noise`` from saving any data (``save all`` is given first).
