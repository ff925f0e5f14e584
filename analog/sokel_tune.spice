* sokel_tune: bandpass filter with tuning dac, output buffer and comparator
.include vdta_core.spice

.subckt sokel_tune vdd vss vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2

* tuning current and bias
xgmb vdd vss iref igm gm_bias
xdac vdd vss iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp dac

* resonator
xcore vdd vss vcm in p z itune ctrim0 ctrim1 ctrim2 en vdta_core
xc1 vss p ctrim0 ctrim1 ctrim2 cbank

* output buffer
xbuf vdd vss p out ibuf buffer

* decision for the search
xcmp vdd vss p vcm clk en icmp dec comparator

* estimated wire loads
cwitune itune vss 30f
cwigm igm vss 10f
cwp p vss 60f
cwout out vss 30f
cwbuf ibuf vss 20f
cwcmp icmp vss 20f
.ends sokel_tune
