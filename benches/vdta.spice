vdta transconductors over the fine code
.include analog/tail_bias.spice
vsupply vdd 0 {vdd}
vmid vcm 0 {vdd/2}
iref vdd iref 1u
riref iref vdd 100meg

* code inputs
vf0 ftrim0s 0 0
vf1 ftrim1s 0 0
vf2 ftrim2s 0 0
vf3 ftrim3s 0 0
vf4 ftrim4s 0 0
vf5 ftrim5s 0 0
rftrim0 ftrim0s ftrim0 1k
rftrim1 ftrim1s ftrim1 1k
rftrim2 ftrim2s ftrim2 1k
rftrim3 ftrim3s ftrim3 1k
rftrim4 ftrim4s ftrim4 1k
rftrim5 ftrim5s ftrim5 1k
xgmb vdd 0 iref igm gm_bias
xdac vdd 0 iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp dac
vibuf ibuf 0 {vdd-1.2}
vicmp icmp 0 {vdd-1.2}

* core bias as in vdta_core
xbias itune 0 tail_bias

* transconductor and gR, outputs held at mid-rail
vin gin vcm dc 0 ac 1 sin(0 0.1 100k 0 0 0)
xgm vdd 0 gin vcm gout itune ota
vgout gout gsense dc 0 ac 0
rgm gsense vcm 1 noisy=0
xgr vdd 0 gin vcm rout itune ota scale=0.25
vrout rout rsense dc 0 ac 0
rgr rsense vcm 1 noisy=0

* simulation temperature for kT
btemp tempc 0 v=temper

* degeneration unit, and a gR half's four times as long
xra ra 0 0 sky130_fd_pr__res_high_po w=0.35 l=70
vra ra 0 0.05
xrr rr 0 0 sky130_fd_pr__res_high_po w=0.35 l=280
vrr rr 0 0.05

.control
option sparse
op
let supply = v(vdd)
set high = "$&supply"
let rdeg = 0.05/abs(i(vra))
let kt = 1.380649e-23 * (273.15 + v(tempc))
set ktvalue = "$&kt"
let rdegr = 0.05/abs(i(vrr))
set rdegvalue = "$&rdeg"
set rdegrvalue = "$&rdegr"
setplot const
let kgm = vector(64) * 0
let kgr = vector(64) * 0
let gmp = vector(64) * 0
let gmid = vector(64) * 0
let done = 0
let code = 0

* device gm over every code
while code < 64
  let level0 = $high * (floor(code / 1) % 2)
  let level1 = $high * (floor(code / 2) % 2)
  let level2 = $high * (floor(code / 4) % 2)
  let level3 = $high * (floor(code / 8) % 2)
  let level4 = $high * (floor(code / 16) % 2)
  let level5 = $high * (floor(code / 32) % 2)
  alter vf0 dc = $&level0
  alter vf1 dc = $&level1
  alter vf2 dc = $&level2
  alter vf3 dc = $&level3
  alter vf4 dc = $&level4
  alter vf5 dc = $&level5
  op
  set point = $curplot
  let gm1 = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id1 = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let gmr = @m.xgr.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  set gmvalue = "$&gm1"
  set idvalue = "$&id1"
  set gmrvalue = "$&gmr"
  ac lin 1 100k 100k
  set acpoint = $curplot
  let g = mag(i(vgout))
  set gpvalue = "$&g"
  setplot const
  destroy $point
  destroy $acpoint
  let kgm[code] = $gmvalue * $rdegvalue
  let kgr[code] = $gmrvalue * $rdegrvalue
  let gmp[code] = $gpvalue
  let gmid[code] = $gmvalue / $idvalue
  let done = done + 1
  let code = code + 1
end

if done = 64
  let gm_ra_min = vecmin(kgm)
  let gr_ra_min = vecmin(kgr)
  let k_code0 = kgm[0]
  let k_code14 = kgm[14]
  let k_code63 = kgm[63]
  let gm_us_code0 = gmp[0] * 1e6
  let gm_us_code14 = gmp[14] * 1e6
  let gm_us_code32 = gmp[32] * 1e6
  let gm_us_code63 = gmp[63] * 1e6
  let gm_ratio_63_0 = gmp[63] / gmp[0]
  let gmid_code63 = gmid[63]
  echo "gm_ra_min = $&gm_ra_min"
  echo "gr_ra_min = $&gr_ra_min"
  echo "k_code0 = $&k_code0"
  echo "k_code14 = $&k_code14"
  echo "k_code63 = $&k_code63"
  echo "gm_us_code0 = $&gm_us_code0"
  echo "gm_us_code14 = $&gm_us_code14"
  echo "gm_us_code32 = $&gm_us_code32"
  echo "gm_us_code63 = $&gm_us_code63"
  echo "gm_ratio_63_0 = $&gm_ratio_63_0"
  echo "gmid_code63 = $&gmid_code63"
  wrdata vdta_gm.txt gmp kgm
else
  echo "vdta sweep incomplete, no figures"
end

* noise factor and output resistance at the reference code
alter vf0 dc = 0
alter vf1 dc = $high
alter vf2 dc = $high
alter vf3 dc = $high
alter vf4 dc = 0
alter vf5 dc = 0
op
ac lin 1 100k 100k
let gref = mag(i(vgout))
let grref = mag(i(vrout))
set grefvalue = "$&gref"
set grrefvalue = "$&grref"
let phase_lag_deg = -180 / pi * ph(i(vgout))
echo "phase_lag_deg = $&phase_lag_deg"

* noise factor of each output and the gm output's shares by group
noise v(gsense) vin lin 1 100k 100k 1
let total = onoise_spectrum^2
let nf_gm = total / (4 * $ktvalue * $grefvalue)
set nfgm = "$&nf_gm"
let tail = onoise.m.xgm.xmt.msky130_fd_pr__nfet_01v8^2
let degeneration = onoise_r.xgm.xra1.rbody^2 + onoise_r.xgm.xra1.rhead^2 + onoise_r.xgm.xra2.rbody^2 + onoise_r.xgm.xra2.rhead^2
let mirror_devices = onoise.m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xgm.xmp1c.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xgm.xmp2c.msky130_fd_pr__pfet_01v8_lvt^2
let mirror_resistors = onoise_r.xgm.xrs1.rbody^2 + onoise_r.xgm.xrs1.rhead^2 + onoise_r.xgm.xrs2.rbody^2 + onoise_r.xgm.xrs2.rhead^2
let pair = onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let share_tail_pct = 100 * tail / total
let share_degeneration_pct = 100 * degeneration / total
let share_mirror_devices_pct = 100 * mirror_devices / total
let share_mirror_resistors_pct = 100 * mirror_resistors / total
let share_pair_pct = 100 * pair / total
* the dac's devices are counted as the rest of the total, so that its redesign needs no list here
let share_bias_dac_pct = 100 * (total - tail - degeneration - mirror_devices - mirror_resistors - pair) / total
echo "share_tail_pct = $&share_tail_pct"
echo "share_degeneration_pct = $&share_degeneration_pct"
echo "share_mirror_devices_pct = $&share_mirror_devices_pct"
echo "share_mirror_resistors_pct = $&share_mirror_resistors_pct"
echo "share_pair_pct = $&share_pair_pct"
echo "share_bias_dac_pct = $&share_bias_dac_pct"
noise v(rsense) vin lin 1 100k 100k
let nf_gr = onoise_spectrum^2 / (4 * $ktvalue * $grrefvalue)
echo "nf_gm = $nfgm"
echo "nf_gr = $&nf_gr"
alter vin ac = 0
alter vgout ac = 1
alter vrout ac = 1
ac lin 1 100k 100k
let rout_gm_mohm = 1 / abs(real(i(vgout))) / 1e6
let rout_gr_mohm = 1 / abs(real(i(vrout))) / 1e6
echo "rout_gm_mohm = $&rout_gm_mohm"
echo "rout_gr_mohm = $&rout_gr_mohm"

* common node at code 63 on the negative peak of a 100 mV tone, as at gm2p
alter vf0 dc = $high
alter vf1 dc = $high
alter vf2 dc = $high
alter vf3 dc = $high
alter vf4 dc = $high
alter vf5 dc = $high
tran 50n 50u
meas tran tail_min_code63_v min v(xgm.tail) from=30u to=50u
let tail_vdsat = @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail_vdsat_code63_v = $&tail_vdsat"
.endc
.end
