* tail_bias: diode that turns the tuning current into the tail gate voltage of every ota
* (the core's bias, and the replica in the benches that measure gm' at the same bias)
.subckt tail_bias itune vss
xmd itune itune vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=24.64 ps=24.64 $ half a tail device, so each tail carries twice the tuning current
.ends tail_bias
