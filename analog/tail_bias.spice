* tail_bias: diode that turns the tuning current into the tail gate voltage of every ota
* (the core's bias, and the replica in the benches that measure gm' at the same bias)
.subckt tail_bias itune vss
xmd itune itune vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* half a tail device, so each tail carries twice the tuning current
.ends tail_bias
