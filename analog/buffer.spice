* output buffer

.subckt buffer_source vdd gate out
xp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA unit, low gm/Id to keep the mirror's noise down, Vdsat about 0.26 V
.ends

.subckt buffer vdd vss in out ibias

* bias diode, 1 uA from the dac
xdiode0 vdd ibias ibias buffer_source $ diode unit
xdiode1 vdd ibias ibias buffer_source $ diode unit

* follower current, 4 uA
xsource0 vdd ibias out buffer_source $ source unit
xsource1 vdd ibias out buffer_source $ source unit
xsource2 vdd ibias out buffer_source $ source unit
xsource3 vdd ibias out buffer_source $ source unit
xsource4 vdd ibias out buffer_source $ source unit
xsource5 vdd ibias out buffer_source $ source unit
xsource6 vdd ibias out buffer_source $ source unit
xsource7 vdd ibias out buffer_source $ source unit

* follower
xfollow vss in out out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ body on its own source for unity gain, wide and short so Vsg stays under 0.4 V at the slow corner

* estimated wire loads
cwibias ibias vss 5f $ bias gate line along the source units
.ends
