* written for the probe test: the extracted form of the core, cut down, two fingers each, one of them with drain and source exchanged
.subckt vdta_core vdd vss vcm in p z itune ctrim0 ctrim1 ctrim2 en
X0 itune itune vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=5 l=2
X1 xgm1_d1 p xgm1_s1 xgm1_s1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.75
X2 vss itune itune vss sky130_fd_pr__nfet_01v8
+ ad=2.9 pd=10.58 as=2.9 ps=10.58 w=5 l=2
X3 xgm1_tail itune vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=5 l=2
X4 xgm1_s1 p xgm1_d1 xgm1_s1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.75
X5 z z xgm1_s2 xgm1_s2 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.75
Cw0 z vss 1.2e-14
.ends vdta_core
