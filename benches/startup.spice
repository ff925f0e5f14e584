startup from the supply ramp and after an input overload
.include analog/sokel_tune.spice
.param ramp = 20u
.param burst = 300u
.param burst_end = {burst + 5.25/100k}

* supply, mid-rail and reference
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vmid vmid 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rvcm vmid vcm 2k
iref vdd iref 1u
riref vdd iref 100meg

* rail-to-rail burst at 100 kHz that stops at its peak
bburst tone 0 v = v(vmid) + u(time - {burst}) * u({burst_end} - time) * v(vmid) * sin(2*pi*100k*(time - {burst}))
rtone tone in 1k
ctone in 0 1p

* clock, comparator off
vclock clks 0 pulse(0 {vdd} 0 5n 5n {5u-5n} 10u)
rclock clks clk 100
ven ens 0 0
ren ens en 1k

* fixed code: ctrim 3, ftrim 32
vhigh high 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rftrim0 ftrim0 0 1k
rftrim1 ftrim1 0 1k
rftrim2 ftrim2 0 1k
rftrim3 ftrim3 0 1k
rftrim4 ftrim4 0 1k
rftrim5 high ftrim5 1k
rctrim0 high ctrim0 1k
rctrim1 high ctrim1 1k
rctrim2 ctrim2 0 1k

xdut vdd 0 vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 0 0 0 0 sokel_tune
cload out 0 5p

.save v(xdut.z) v(xdut.p) v(vcm) v(in) @m.xdut.xgmb.xoc.msky130_fd_pr__nfet_01v8_lvt[id]
.control
* the transient solves with KLU, faster than SPARSE on the extracted core and with the same figures
option klu
tran 50n 500u 0 50n
wrdata startup_tran.txt v(xdut.z) v(xdut.p) v(vcm) v(in) @m.xdut.xgmb.xoc.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
