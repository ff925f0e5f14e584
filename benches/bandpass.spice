bandpass at the fixed mid code
.include analog/sokel_tune.spice
.param ramp = 20u

* supply, mid-rail and reference
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vmid vmid 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rvcm vmid vcm 2k
iref vdd iref 1u
riref vdd iref 100meg

* tone about mid-rail, rising zero crossing at the clock's rising edge
vtone tone vmid dc 0 ac 1 sin(0 0.1 100k 0 0 0)
rtone tone in 1k

* clock, running while the comparator is off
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

* replicas at the same code for the formulas
irefr vdd irefr 1u
rirefr vdd irefr 100meg
xgmbr vdd 0 irefr igmr gm_bias
xdacr vdd 0 irefr igmr ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itr ibr icr dac
vibr ibr 0 {vdd-1.2}
vicr icr 0 {vdd-1.2}
xdiode itr 0 tail_bias
vgin gin vcm dc 0 ac 1
xgm vdd 0 gin vcm gout itr ota
vgout gout vcm 0
xgra vdd 0 gin vcm rout itr ota scale=0.25
xgrb vdd 0 gin vcm rout itr ota scale=0.25
vrout rout vcm 0
xcap 0 ctop ctrim0 ctrim1 ctrim2 0 0 0 0 cbank
vcap ctop vcm dc 0 ac 1

.control
option sparse
op
ac dec 200 10k 1meg
wrdata bandpass_ac.txt mag(v(out))
let gm = mag(i(vgout))
let gr = mag(i(vrout))
let cbank = mag(i(vcap))/(2*pi*frequency)
meas ac gm_us find gm at=100k
meas ac gr_us find gr at=100k
meas ac c_pf find cbank at=100k
let gm_us = gm_us*1e6
let gr_us = gr_us*1e6
let c_pf = c_pf*1e12
echo "gm_us = $&gm_us"
echo "gr_us = $&gr_us"
echo "c_pf = $&c_pf"
* the transient solves with KLU, faster than SPARSE on the extracted core and with the same figures
option klu
tran 20n 500u 0 100n
wrdata bandpass_tran.txt v(out)
.endc
.end
