* gm_bias: constant-gm reference, current n*UT*ln(M)/R with R drawn like the ota's RA
.subckt gm_bias vdd vss iref igm

* beta multiplier, M = 8
xn1a a a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt like the pair, so n tracks, long l against dibl
xn1b a a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode side unit
xn2a d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body on s in an isolated p-well, so no body effect enters n*UT*ln(M)
xn2b d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2c d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2d d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2e d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2f d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2g d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2h d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2i d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2j d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2k d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2l d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2m d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2n d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2o d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xn2p d2 a s s sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio side unit, body on s
xr s vss vss sky130_fd_pr__res_high_po w=0.35 l=70 $ one RA unit, 70 kohm at tt

* nmos cascode
xd e e a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lifts e one vgs above a
xc2 b e d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds d2 near a, so xn2 sees the drain voltage of xn1 at any supply

* pmos mirror
xp1 m1 b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at ss, 1.62 V, 0 C
xp1c e b m1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ self cascode, wide and short so xp1 keeps its drain near xp2's
xp2 m2 b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xp1
xp2c b b m2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xp1c

* output, half the cell current
xo o a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of xn1
xoc igm e o vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds o near a, as xd does for xn1

* start-up
xk x iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 25 nA from the iref diode, the only current left once running
xdet x b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of the cell current, pulls x high once the cell runs
xkick e x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feeds the diodes while x is low

* estimated wire loads
cwa a vss 20f $ gate line along 19 nmos units
cwb b vss 10f $ pmos gate line
cwe e vss 10f $ cascode gate line
cws s vss 10f $ source of xn2 to the resistor
cwx x vss 2f $ start-up node
.ends gm_bias
