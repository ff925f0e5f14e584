* ota: degenerated lvt nmos transconductor, current into out = gm'*(inp - inn)
.subckt ota vdd vss inp inn out nbias scale=1 tail_widen=1 tail_l=2

* input pair
xm1 d1 inp s1 s1 sky130_fd_pr__nfet_01v8_lvt w={120*scale} l=0.75 ad={17.4*scale} as={17.4*scale} pd={124.64*scale} ps={124.64*scale} $ inversion coefficient under 0.1 and vgs 0.44 V at slow at the top current, body on its own source
xm2 out inn s2 s2 sky130_fd_pr__nfet_01v8_lvt w={120*scale} l=0.75 ad={17.4*scale} as={17.4*scale} pd={124.64*scale} ps={124.64*scale} $ matches xm1, l=0.75 halves the offset from unequal drain voltages at 1.98 V

* split degeneration
xra1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l={70/scale} $ one 70 kohm unit, the one that gm_bias copies
xra2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l={70/scale} $ matches xra1

* common tail
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w={40*scale*tail_widen} l={tail_l} ad={5.8*scale*tail_widen} as={5.8*scale*tail_widen} pd={44.64*scale*tail_widen} ps={44.64*scale*tail_widen} $ twice the bias diode, wide for 0.1 V beyond saturation at slow, its noise cancels at out

* degenerated pmos mirror
* at 110 kohm the diode side can still carry the whole tail at slow at code 63, so gm1 sources
* what gm2p sinks and the resonator has no latched state
xrs1 vdd ps1 vss sky130_fd_pr__res_high_po w=0.35 l={110/scale} $ 110 kohm, 0.22 V at 2 uA against mirror noise
xrs2 vdd ps2 vss sky130_fd_pr__res_high_po w=0.35 l={110/scale} $ matches xrs1
xmp1 m1 d1 ps1 ps1 sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=1 ad={4.64*scale} as={4.64*scale} pd={32.58*scale} ps={32.58*scale} $ near weak inversion for a low source-gate drop at slow, small gate for the mirror pole
xmp1c d1 d1 m1 ps1 sky130_fd_pr__pfet_01v8_lvt w={64*scale} l=0.5 ad={18.56*scale} as={18.56*scale} pd={128.58*scale} ps={128.58*scale} $ self cascode, wide and short so both mirror devices see the same drain voltage at any supply
xmp2 m2 d1 ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=1 ad={4.64*scale} as={4.64*scale} pd={32.58*scale} ps={32.58*scale} $ matches xmp1
xmp2c out d1 m2 ps2 sky130_fd_pr__pfet_01v8_lvt w={64*scale} l=0.5 ad={18.56*scale} as={18.56*scale} pd={128.58*scale} ps={128.58*scale} $ matches xmp1c

* mirror lead
xcc ps2 vdd sky130_fd_pr__cap_mim_m3_1 w={8*sqrt(scale)} l={11*sqrt(scale)} $ zero at xrs2 that cancels the mirror pole's lag at 100 kHz, tracks the RC product
.ends ota
