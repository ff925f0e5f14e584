* written for the probe test: the schematic form of the core, cut down
.subckt vdta_core vdd vss vcm in p z itune ctrim0 ctrim1 ctrim2 en
xbias itune vss tail_bias
xgm1 vdd vss p z z itune ota
xgm2p vdd vss z vcm z itune ota
xgm2n vdd vss vcm z p itune ota
.ends vdta_core
