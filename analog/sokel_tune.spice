* sokel_tune: bandpass filter with tuning dac, output buffer and comparator
.include vdta_core.spice

.subckt sokel_tune vdd vss vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 m u0 u1 u2

* tuning current and bias
xgmb vdd vss iref igm gm_bias $ constant-gm reference
xdac vdd vss iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp dac $ tuning current, buffer and comparator bias

* resonator
xcore vdd vss vcm in p z itune ctrim0 ctrim1 ctrim2 en m u0 u1 u2 vdta_core $ active inductor and gR
xc1 vss p ctrim0 ctrim1 ctrim2 m u0 u1 u2 cbank $ same bank and code as C0

* output buffer
xbuf vdd vss p out ibuf buffer $ drives the 5 pF load

* decision for the search
xcmp vdd vss p vcm clk en icmp dec comparator $ p against vcm at each rising edge

* estimated wire loads
cwitune itune vss 30f $ tuning line into the core
cwigm igm vss 10f $ gm_bias output to the dac
cwp p vss 60f $ p to C1, buffer and comparator
cwc1 p vss 0.4p $ C1's second half while it floats in the 100 kHz mode, 0.34 to 0.48 pF on C0's extraction; about 1 % too much in the 50 kHz mode
cwout out vss 30f $ output line
cwbuf ibuf vss 20f $ buffer bias line
cwcmp icmp vss 20f $ comparator bias line
.ends sokel_tune
