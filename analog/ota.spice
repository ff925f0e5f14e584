* ota: degenerated lvt nmos transconductor, current into out = gm'*(inp - inn)
.subckt ota vdd vss inp inn out nbias scale=1

* input pair
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w={40*scale} l=0.5 ad={11.6*scale} as={11.6*scale} pd={80.58*scale} ps={80.58*scale}
* wide, so the gate-source drop leaves the tail its headroom at ss, 1.62 V, 0 C
xm2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w={40*scale} l=0.5 ad={11.6*scale} as={11.6*scale} pd={80.58*scale} ps={80.58*scale}
* wide, so the gate-source drop leaves the tail its headroom at ss, 1.62 V, 0 C

* split degeneration
xrdeg s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l={150/scale}
* 2*RA, sets k = gm*RA near 6 at the reference code

* split tails
xmt1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w={14*scale} l=20 ad={4.06*scale} as={4.06*scale} pd={28.58*scale} ps={28.58*scale}
* twice the core diode; long l against noise, w keeps it saturated under the signal at ss
xmt2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w={14*scale} l=20 ad={4.06*scale} as={4.06*scale} pd={28.58*scale} ps={28.58*scale}
* twice the core diode; long l against noise, w keeps it saturated under the signal at ss

* degenerated pmos mirror
xrs1 vdd ps1 vss sky130_fd_pr__res_high_po w=0.35 l={20/scale}
* about 20 kohm, cuts mirror noise while keeping headroom at code 63
xrs2 vdd ps2 vss sky130_fd_pr__res_high_po w=0.35 l={20/scale}
* matches xrs1
xmp1 d1 d1 ps1 vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=8 ad={4.64*scale} as={4.64*scale} pd={32.58*scale} ps={32.58*scale}
* long l for low noise, pole above 5 MHz
xmp2 out d1 ps2 vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=8 ad={4.64*scale} as={4.64*scale} pd={32.58*scale} ps={32.58*scale}
* matches xmp1

* estimated wire loads
cwd1 d1 vss 10f $ mirror gate line across both PMOS
cws1 s1 vss 5f $ pair source to its tail and resistor
cws2 s2 vss 5f $ as s1
.ends ota
