startup from the supply ramp, after an input overload and after a switch of mode each way
.include analog/sokel_tune.spice
.param ramp = 20u
.param burst = 300u
.param burst_end = {burst + 5.25/100k}
.param to_50k = 500u
.param to_100k = 750u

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

* mode: 50 kHz from to_50k to to_100k, with the second half's trim groups on the code's capacitance bits
vmode modes 0 pwl(0 0 {to_50k} 0 {to_50k + 5n} {vdd} {to_100k} {vdd} {to_100k + 5n} 0)
rm modes m 1k
ru0 modes u0 1k
ru1 modes u1 1k
ru2 u2 0 1k

xdut vdd 0 vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 m u0 u1 u2 sokel_tune
cload out 0 5p

.save v(xdut.z) v(xdut.p) v(vcm) v(in) @m.xdut.xgmb.xoc.msky130_fd_pr__nfet_01v8_lvt[id]
.control
* the transient solves with KLU, faster than SPARSE on the extracted core and with the same figures
* a step of a hundredth of the 100 kHz period moved no settling time by more than 0.1 us against 50 ns
option klu
tran 100n 1m 0 100n
wrdata startup_tran.txt v(xdut.z) v(xdut.p) v(vcm) v(in) @m.xdut.xgmb.xoc.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
