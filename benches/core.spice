vdta core transconductors at the ends of the fine code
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
xcore vdd 0 vcm in p z itune 0 0 0 0 vdta_core
vin in vcm dc 0
vz z 0 dc {vdd/2} ac 0
vp p 0 dc {vdd/2} ac 0

.control
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let kall = vector(14) * 0
let done = 0
let slot = 0

* gm*RA of a pair device from two ac runs a and b
* each run gives vs - vtail = RA*(gm*vgs + gds*vds), and two runs are solved for gm*RA because the
* diode-side drain moves about 0.8 V per volt of input: v(s1, tail)/v(gate, s1) alone reads 4 % low
* at code 0 and 13 % low at code 63. Only node voltages are read, as the extracted netlist has no
* device parameters.
define pair_k(ga, da, sa, ta, gb, db, sb, tb) real(((sa - ta) * (db - sb) - (sb - tb) * (da - sa)) / ((ga - sa) * (db - sb) - (gb - sb) * (da - sa)))

foreach code 0 63
  let level0 = $high * (floor($code / 1) % 2)
  let level1 = $high * (floor($code / 2) % 2)
  let level2 = $high * (floor($code / 4) % 2)
  let level3 = $high * (floor($code / 8) % 2)
  let level4 = $high * (floor($code / 16) % 2)
  let level5 = $high * (floor($code / 32) % 2)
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

  echo "k_code{$code}_gm1 = $&kgm1"
  echo "k_code{$code}_gm2p = $&kgm2p"
  echo "k_code{$code}_gm2n = $&kgm2n"
  echo "k_code{$code}_gra = $&kgra"
  echo "k_code{$code}_grb = $&kgrb"
  echo "k_code{$code}_gqz = $&kgqz"
  echo "k_code{$code}_gqp = $&kgqp"
  let kall[slot] = kgm1
  let kall[slot + 1] = kgm2p
  let kall[slot + 2] = kgm2n
  let kall[slot + 3] = kgra
  let kall[slot + 4] = kgrb
  let kall[slot + 5] = kgqz
  let kall[slot + 6] = kgqp
  let slot = slot + 7
  let done = done + 1
end

if done = 2
  let gm_ra_min = vecmin(kall)
  echo "gm_ra_min = $&gm_ra_min"
else
  echo "core sweep incomplete, no figures"
end
.endc
.end
