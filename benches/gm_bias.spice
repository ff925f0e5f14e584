gm_bias start-up, current, supply sensitivity and loop step
.include analog/tail_bias.spice
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
iref vdd iref 1u
riref iref vdd 100meg

* the dac as load: igm into its pmos reference, iref into its diodes
xgmb vdd 0 iref igm gm_bias
xdac vdd 0 iref igm 0 0 0 0 0 0 itune ibuf icmp dac
vbuf vdd ibuf 0
vcmp vdd icmp 0
vtune itune tuneload 0
xload tuneload 0 tail_bias

* small step into the loop, at the stacked diodes
istep xgmb.e 0 pulse(0 20n 120u 10n 10n 1 2)

btemp tempc 0 v=temper
.save v(vdd) i(vtune) v(xgmb.s) v(tempc)

.control

* operating point at the corner's supply
op
let cell = @m.xgmb.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
let igm = @m.xgmb.xoc.msky130_fd_pr__nfet_01v8_lvt[id]
let idle = @m.xgmb.xk.msky130_fd_pr__nfet_01v8[id]
set cellvalue = "$&cell"
set igmvalue = "$&igm"
set idlevalue = "$&idle"

* supply sensitivity
alter vsupply dc = 1.62
op
let low = @m.xgmb.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
set lowvalue = "$&low"
alter vsupply dc = 1.98
op
let high = @m.xgmb.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
set highvalue = "$&high"

* supply ramp, then the step
tran 10n 180u
let itune = i(vtune)
meas tran ifinal avg itune from=110u to=119u
let target = 0.95 * ifinal
meas tran tstart when itune=target cross=1
meas tran istepped avg itune from=170u to=180u
meas tran imax max itune from=120u to=180u
meas tran imin min itune from=120u to=180u
meas tran vs avg v(xgmb.s) from=110u to=119u
meas tran tc avg v(tempc) from=110u to=119u

* figures
let cell = $cellvalue
let low = $lowvalue
let high = $highvalue
let ibias_ua = cell * 1e6
let igm_ua = $igmvalue * 1e6
let ut = 8.617333e-5 * (tc + 273.15)
let nln_m = vs / ut
let startup_us = tstart * 1e6
let ibias_162_ua = low * 1e6
let ibias_198_ua = high * 1e6
let supply_pct = 100 * (high - low) / cell
let startup_idle_na = $idlevalue * 1e9
let delta = istepped - ifinal
let beyond = (imax - istepped) / abs(delta)
if delta < 0
  let beyond = (istepped - imin) / abs(delta)
end
let step_overshoot_pct = 100 * beyond
echo "ibias_ua = $&ibias_ua"
echo "igm_ua = $&igm_ua"
echo "nln_m = $&nln_m"
echo "startup_us = $&startup_us"
echo "startup_idle_na = $&startup_idle_na"
echo "ibias_162_ua = $&ibias_162_ua"
echo "ibias_198_ua = $&ibias_198_ua"
echo "supply_pct = $&supply_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
