* vdta_core: grounded active inductor, gR input and C0 bank
.include tail_bias.spice
.subckt vdta_core vdd vss vcm in p z itune ctrim0 ctrim1 ctrim2 en m u0 u1 u2

* tail bias
xbias itune vss tail_bias $ tail gate voltage for every ota

* transconductors
xgm1 vdd vss p z z itune ota $ (p - z) into z
xgm2p vdd vss z vcm z itune ota $ (z - vcm) into z, the inductor's second stage
xgm2n vdd vss vcm z p itune ota $ (vcm - z) into p

* gr in two halves
* while en is high one half sees vcm, which halves the tone at p and z during the search and so
* quarters its third-order pull on f0; both halves load p at every time, so Q does not change
xgra vdd vss in p p itune ota scale=0.25 $ quarter-scale half, input on in
xgrb vdd vss in_half p p itune ota scale=0.25 $ quarter-scale half, input on vcm while en is high

* half-swing select
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xpass_in_n in enb in_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it drives a gate only
xpass_in_p in en in_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum pass gate
xpass_vcm_n vcm en in_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xpass_vcm_p vcm enb in_half vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum pass gate

* loss restore
* each output leaks about 0.018 gm' at every corner. Loss on z reaches p as a conductance that falls
* as 1/f^2, which lifts the magnitude peak 1.4 % above the zero-phase point, so each node gets its
* own small ota in positive feedback, sized for the outputs that load it
* their tails are wider and longer than the scale gives: at 1.5 and 1.05 um wide the tail carried
* 19 % less current than its share, and the lengths bring k back to that of gm1
xgqz vdd vss z vcm z itune ota scale=0.037 tail_widen=3 tail_l=9.5 $ a twenty-seventh of gm' for gm1, gm2p and the clamps on z
xgqp vdd vss p vcm p itune ota scale=0.0263 tail_widen=4 tail_l=12.5 $ smallest ota the kit allows (mirror devices 0.42 um wide), about a thirty-eighth of gm' for gm2n, both gr halves and the clamps on p

* c0 bank
xc0 vss z ctrim0 ctrim1 ctrim2 m u0 u1 u2 cbank $ same bank and code as C1

* anti-latch clamps
xkz1 vcm vcm z z sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so its leakage at the signal peak stays far below gm', own well tied to its source
xkz2 z z vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xkz1
xkp1 vcm vcm p p sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xkz1
xkp2 p p vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xkz1

.ends vdta_core
