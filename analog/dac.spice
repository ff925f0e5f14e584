* tuning dac and bias sinks

.subckt dac_unit vdd vbp vcasc out
xmirror mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a thirtieth of the gm_bias current, long L and 32 um2 for matching
xcascode out vcasc mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short so its Vsg sits about 0.22 V below the mirror's
.ends

.subckt dac_unit2 vdd vbp vcasc out
xa vdd vbp vcasc out dac_unit $ first half
xb vdd vbp vcasc out dac_unit $ second half
.ends

.subckt dac_unit4 vdd vbp vcasc out
xa vdd vbp vcasc out dac_unit2 $ first half
xb vdd vbp vcasc out dac_unit2 $ second half
.ends

.subckt dac_unit8 vdd vbp vcasc out
xa vdd vbp vcasc out dac_unit4 $ first half
xb vdd vbp vcasc out dac_unit4 $ second half
.ends

.subckt dac_unit16 vdd vbp vcasc out
xa vdd vbp vcasc out dac_unit8 $ first half
xb vdd vbp vcasc out dac_unit8 $ second half
.ends

.subckt dac_unit32 vdd vbp vcasc out
xa vdd vbp vcasc out dac_unit16 $ first half
xb vdd vbp vcasc out dac_unit16 $ second half
.ends

.subckt dac_sink d g vss
xn d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA unit, long L for output resistance and matching
.ends

.subckt dac_steer vdd vss code cell out dump
xinvn codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the switches draw no gate current
xinvp codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xbufn codebuf codeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xbufp codebuf codeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xon out codeb cell vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so that a low itune node still lets 1.5 uA through
xoff dump codebuf cell vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the idle cell keeps flowing into vss, so its cascode stays on
.ends

.subckt dac vdd vss iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp

* reference mirror
xref0 iref iref vss dac_sink $ reference diode unit
xref1 iref iref vss dac_sink $ reference diode unit
xref2 iref iref vss dac_sink $ reference diode unit
xref3 iref iref vss dac_sink $ reference diode unit

* bias sinks
xbuf0 ibuf iref vss dac_sink $ buffer bias unit
xbuf1 ibuf iref vss dac_sink $ buffer bias unit
xbuf2 ibuf iref vss dac_sink $ buffer bias unit
xbuf3 ibuf iref vss dac_sink $ buffer bias unit
xcmp0 icmp iref vss dac_sink $ comparator bias unit
xcmp1 icmp iref vss dac_sink $ comparator bias unit
xcmp2 icmp iref vss dac_sink $ comparator bias unit
xcmp3 icmp iref vss dac_sink $ comparator bias unit

* pmos reference, 15 units carrying the gm_bias output
xpref0 vdd igm vcasc igm dac_unit8 $ 8 units
xpref1 vdd igm vcasc igm dac_unit4 $ 4 units
xpref2 vdd igm vcasc igm dac_unit2 $ 2 units
xpref3 vdd igm vcasc igm dac_unit $ 1 unit

* cascode gate
xcas0 vcasc iref vss dac_sink $ cascode bias sink
xcb0 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror geometry near unit density at tt, so vcasc sits one mirror Vsg below vdd
xcb1 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode
xcb2 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode
xcb3 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode
xcb4 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode
xcb5 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode
xcb6 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode

* base current, 22 units
* the pair's gm/Id falls at the top codes, so the current ratio is 85/22 for an f0 span of 1.36
xbase0 vdd igm vcasc itune dac_unit16 $ 16 units
xbase1 vdd igm vcasc itune dac_unit4 $ 4 units
xbase2 vdd igm vcasc itune dac_unit2 $ 2 units

* fine cells
xcell0 vdd igm vcasc cell0 dac_unit $ bit 0, 1 unit
xcell1 vdd igm vcasc cell1 dac_unit2 $ bit 1, 2 units
xcell2 vdd igm vcasc cell2 dac_unit4 $ bit 2, 4 units
xcell3 vdd igm vcasc cell3 dac_unit8 $ bit 3, 8 units
xcell4 vdd igm vcasc cell4 dac_unit16 $ bit 4, 16 units
xcell5 vdd igm vcasc cell5 dac_unit32 $ bit 5, 32 units

* code drivers and steering
xsteer0 vdd vss ftrim0 cell0 itune vss dac_steer $ bit 0
xsteer1 vdd vss ftrim1 cell1 itune vss dac_steer $ bit 1
xsteer2 vdd vss ftrim2 cell2 itune vss dac_steer $ bit 2
xsteer3 vdd vss ftrim3 cell3 itune vss dac_steer $ bit 3
xsteer4 vdd vss ftrim4 cell4 itune vss dac_steer $ bit 4
xsteer5 vdd vss ftrim5 cell5 itune vss dac_steer $ bit 5

* estimated wire loads
cwiref iref vss 10f $ reference diodes to the bias sinks
cwigm igm vss 20f $ mirror gate line along every unit
cwvcasc vcasc vss 20f $ cascode gate line along every unit
cwcell0 cell0 vss 2f $ cell to its steering pair
cwcell1 cell1 vss 2f $ cell to its steering pair
cwcell2 cell2 vss 2f $ cell to its steering pair
cwcell3 cell3 vss 2f $ cell to its steering pair
cwcell4 cell4 vss 2f $ cell to its steering pair
cwcell5 cell5 vss 2f $ cell to its steering pair
.ends
