* vdta_core: grounded active inductor, gR input and C0 bank
.include tail_bias.spice
.subckt vdta_core vdd vss vcm in p z itune t0 t1 t2

* tail bias
xbias itune vss tail_bias

* transconductors
xgm1 vdd vss p z z itune ota
xgm2p vdd vss z vcm z itune ota
xgm2n vdd vss vcm z p itune ota
xgr vdd vss in p p itune ota scale=0.5

* loss restore
xgq vdd vss p vcm p itune ota scale=0.0909
* an eleventh of gm' in positive feedback, so a negative conductance that tracks the outputs' loss
* (about 0.09 gm' at every corner) and keeps Q and the peak gain near the formula

* c0 bank
xc0 vss z t0 t1 t2 cbank

* anti-latch clamps
xkz1 vcm vcm z z sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, so its leakage at the signal peak stays far below gm'; own well tied to its source
xkz2 z z vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp1 vcm vcm p p sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp2 p p vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwz z vss 40f
cwp p vss 40f
cwb itune vss 20f
.ends vdta_core
