vdta core transconductors over every fine code
.include analog/dac.spice
.include analog/gm_bias.spice
vsupply vdd 0 {vdd}
vmid vcm 0 dc {vdd/2} ac 0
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

* core with z and p held at mid-rail, in on vcm, trim 0, full swing
xcore vdd 0 vcm in p z itune 0 0 0 0 0 0 0 0 vdta_core
vin in vcm dc 0
vz z 0 dc {vdd/2} ac 0
vp p 0 dc {vdd/2} ac 0

.control
* klu: with the sparse solver nearly every operating point of the extracted core fell back to gmin
* stepping at tt and fast, and the run at tt took three times as long
option klu
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let k_gm1 = vector(64) * 0
let k_gm2p = vector(64) * 0
let k_gm2n = vector(64) * 0
let k_gra = vector(64) * 0
let k_grb = vector(64) * 0
let k_gqz = vector(64) * 0
let k_gqp = vector(64) * 0
let done = 0
let code = 0

* gm*RA of a pair device from two ac runs a and b
* each run gives vs - vtail = RA*(gm*vgs + gds*vds), and two runs are solved for gm*RA because the
* diode-side drain moves about 0.8 V per volt of input: v(s1, tail)/v(gate, s1) alone reads 4 % low
* at code 0 and 13 % low at code 63. Only node voltages are read, as the extracted netlist has no
* device parameters.
define pair_k(ga, da, sa, ta, gb, db, sb, tb) real(((sa - ta) * (db - sb) - (sb - tb) * (da - sa)) / ((ga - sa) * (db - sb) - (gb - sb) * (da - sa)))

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

  * one run each with z, p and vcm driven
  alter vz ac = 1
  ac lin 1 1k 1k
  set zrun = $curplot
  alter vz ac = 0
  alter vp ac = 1
  ac lin 1 1k 1k
  set prun = $curplot
  alter vp ac = 0
  alter vmid ac = 1
  ac lin 1 1k 1k
  set crun = $curplot
  alter vmid ac = 0
  setplot const

  * xm1 of each ota, from the two runs that move its inputs
  let kgm1 = pair_k({$zrun}.v(p), {$zrun}.v(xcore.xgm1.d1), {$zrun}.v(xcore.xgm1.s1), {$zrun}.v(xcore.xgm1.tail),
+ {$prun}.v(p), {$prun}.v(xcore.xgm1.d1), {$prun}.v(xcore.xgm1.s1), {$prun}.v(xcore.xgm1.tail))
  let kgm2p = pair_k({$zrun}.v(z), {$zrun}.v(xcore.xgm2p.d1), {$zrun}.v(xcore.xgm2p.s1), {$zrun}.v(xcore.xgm2p.tail),
+ {$crun}.v(z), {$crun}.v(xcore.xgm2p.d1), {$crun}.v(xcore.xgm2p.s1), {$crun}.v(xcore.xgm2p.tail))
  let kgm2n = pair_k({$zrun}.v(vcm), {$zrun}.v(xcore.xgm2n.d1), {$zrun}.v(xcore.xgm2n.s1), {$zrun}.v(xcore.xgm2n.tail),
+ {$crun}.v(vcm), {$crun}.v(xcore.xgm2n.d1), {$crun}.v(xcore.xgm2n.s1), {$crun}.v(xcore.xgm2n.tail))
  let kgra = pair_k({$prun}.v(in), {$prun}.v(xcore.xgra.d1), {$prun}.v(xcore.xgra.s1), {$prun}.v(xcore.xgra.tail),
+ {$crun}.v(in), {$crun}.v(xcore.xgra.d1), {$crun}.v(xcore.xgra.s1), {$crun}.v(xcore.xgra.tail))
  let kgrb = pair_k({$prun}.v(xcore.in_half), {$prun}.v(xcore.xgrb.d1), {$prun}.v(xcore.xgrb.s1), {$prun}.v(xcore.xgrb.tail),
+ {$crun}.v(xcore.in_half), {$crun}.v(xcore.xgrb.d1), {$crun}.v(xcore.xgrb.s1), {$crun}.v(xcore.xgrb.tail))
  let kgqz = pair_k({$zrun}.v(z), {$zrun}.v(xcore.xgqz.d1), {$zrun}.v(xcore.xgqz.s1), {$zrun}.v(xcore.xgqz.tail),
+ {$crun}.v(z), {$crun}.v(xcore.xgqz.d1), {$crun}.v(xcore.xgqz.s1), {$crun}.v(xcore.xgqz.tail))
  let kgqp = pair_k({$prun}.v(p), {$prun}.v(xcore.xgqp.d1), {$prun}.v(xcore.xgqp.s1), {$prun}.v(xcore.xgqp.tail),
+ {$crun}.v(p), {$crun}.v(xcore.xgqp.d1), {$crun}.v(xcore.xgqp.s1), {$crun}.v(xcore.xgqp.tail))
  destroy $zrun $prun $crun

  let k_gm1[code] = kgm1
  let k_gm2p[code] = kgm2p
  let k_gm2n[code] = kgm2n
  let k_gra[code] = kgra
  let k_grb[code] = kgrb
  let k_gqz[code] = kgqz
  let k_gqp[code] = kgqp
  let done = done + 1
  let code = code + 1
end

* smallest over the codes for each ota, and the ends of the code
if done = 64
  let smallest = vector(7) * 0
  let smallest[0] = vecmin(k_gm1)
  let first = k_gm1[0]
  let last = k_gm1[63]
  let least = smallest[0]
  echo "k_min_gm1 = $&least"
  echo "k_code0_gm1 = $&first"
  echo "k_code63_gm1 = $&last"
  let smallest[1] = vecmin(k_gm2p)
  let first = k_gm2p[0]
  let last = k_gm2p[63]
  let least = smallest[1]
  echo "k_min_gm2p = $&least"
  echo "k_code0_gm2p = $&first"
  echo "k_code63_gm2p = $&last"
  let smallest[2] = vecmin(k_gm2n)
  let first = k_gm2n[0]
  let last = k_gm2n[63]
  let least = smallest[2]
  echo "k_min_gm2n = $&least"
  echo "k_code0_gm2n = $&first"
  echo "k_code63_gm2n = $&last"
  let smallest[3] = vecmin(k_gra)
  let first = k_gra[0]
  let last = k_gra[63]
  let least = smallest[3]
  echo "k_min_gra = $&least"
  echo "k_code0_gra = $&first"
  echo "k_code63_gra = $&last"
  let smallest[4] = vecmin(k_grb)
  let first = k_grb[0]
  let last = k_grb[63]
  let least = smallest[4]
  echo "k_min_grb = $&least"
  echo "k_code0_grb = $&first"
  echo "k_code63_grb = $&last"
  let smallest[5] = vecmin(k_gqz)
  let first = k_gqz[0]
  let last = k_gqz[63]
  let least = smallest[5]
  echo "k_min_gqz = $&least"
  echo "k_code0_gqz = $&first"
  echo "k_code63_gqz = $&last"
  let smallest[6] = vecmin(k_gqp)
  let first = k_gqp[0]
  let last = k_gqp[63]
  let least = smallest[6]
  echo "k_min_gqp = $&least"
  echo "k_code0_gqp = $&first"
  echo "k_code63_gqp = $&last"
  let gm_ra_min = vecmin(smallest)
  echo "gm_ra_min = $&gm_ra_min"
else
  echo "core sweep incomplete, no figures"
end
.endc
.end
