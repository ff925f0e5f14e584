* cbank: base capacitor plus 3-bit binary trim, nmos switches on the bottom plates
.subckt cbank vss top ctrim0 ctrim1 ctrim2

* base, 12 units
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ 1.14 pF unit, 12 in the base so one lsb is 8.3 % of it, 17 pF at trim 3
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
xcb12 top vss sky130_fd_pr__cap_mim_m3_1 w=23.75 l=23.75 $ base unit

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
.ends cbank
