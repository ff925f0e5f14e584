* cbank: base capacitor plus 3-bit binary trim, nmos switches on the bottom plates, and a second half
* whose switches close in the 50 kHz mode (m for its base, u2..u0 for its trim groups)
.subckt cbank vss top ctrim0 ctrim1 ctrim2 m u0 u1 u2

* first half

* base, 11 units
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ 1.14 pF unit; 11 in the base so that code 63 at ctrim 0 reaches 97 kHz with ff, 70 C, 1.62 V and high passives
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb3 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb4 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb5 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb6 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb7 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb8 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb9 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb10 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcb11 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit

* trim bit 0
xc0a top b0 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xs0a b0 ctrim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm on, far below the unit's reactance at 100 kHz

* trim bit 1
xc1a top b1 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xc1b top b1 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xs1a b1 ctrim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit keeps the bits' time constants equal
xs1b b1 ctrim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit

* trim bit 2
xc2a top b2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xc2b top b2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xc2c top b2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xc2d top b2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xs2a b2 ctrim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xs2b b2 ctrim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xs2c b2 ctrim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xs2d b2 ctrim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit

* second half, for the 50 kHz mode
* in the 100 kHz mode its bottom plates float on open switches, and each unit adds only its bottom
* plate's own capacitance in series, about 12 to 21 fF (design review, case 23)

* base, 12 units on m
xcm1 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ one unit more than the first half's base, for the fixed capacitance on the node, which does not double
xcm2 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm3 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm4 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm5 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm6 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm7 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm8 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm9 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm10 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm11 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xcm12 top bm sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit
xsm1 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit, as in the trim groups, so every unit sees the same switch
xsm2 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm3 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm4 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm5 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm6 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm7 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm8 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm9 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm10 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm11 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xsm12 bm m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit

* trim bit 0 on u0
xd0a top d0 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xt0a d0 u0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit

* trim bit 1 on u1
xd1a top d1 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xd1b top d1 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xt1a d1 u1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xt1b d1 u1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit

* trim bit 2 on u2
xd2a top d2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xd2b top d2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xd2c top d2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xd2d top d2 sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ trim unit
xt2a d2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xt2b d2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xt2c d2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
xt2d d2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit
.ends cbank
