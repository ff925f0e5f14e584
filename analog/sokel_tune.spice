* sokel_tune: bandpass filter with tuning dac, output buffer and comparator
.include vdta_core.spice

.subckt sokel_tune vdd vss vcm iref in out clk en dec f0 f1 f2 f3 f4 f5 t0 t1 t2

* tuning current and bias
xgmb vdd vss iref igm gm_bias
xdac vdd vss iref igm f0 f1 f2 f3 f4 f5 itune ibuf icmp dac

* resonator
xcore vdd vss vcm in p z itune t0 t1 t2 en vdta_core
xc1 vss p t0 t1 t2 cbank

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
