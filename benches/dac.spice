dac code sweep
.include analog/tail_bias.spice
vsupply vdd 0 {vdd}
vsense vdd vdac 0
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

* loads
vbuf ibuf 0 {vdd-0.6}
vcmp icmp 0 {vdd-0.6}
vtune itune tuneload 0
xload tuneload 0 tail_bias

* tuning current from the constant-gm reference
xgmb vdac 0 iref igm gm_bias
xdac vdac 0 iref igm ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 itune ibuf icmp dac

.control

* supply level for the code inputs
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let itune = vector(64) * 0
let idd = vector(64) * 0
let done = 0
let code = 0
destroy op1

* code sweep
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
  let tune = i(vtune)
  let supplied = i(vsense)
  set tunevalue = "$&tune"
  set supplyvalue = "$&supplied"
  setplot const
  destroy $point
  let itune[code] = $tunevalue
  let idd[code] = $supplyvalue
  let done = done + 1
  let code = code + 1
end

* figures, only from a complete sweep
if done = 64
  let lsb = (itune[63] - itune[0]) / 63
  let steps = itune[1,63] - itune[0,62]
  let min_step_lsb = vecmin(steps) / lsb
  let ratio_63_0 = itune[63] / itune[0]
  let itune0_ua = itune[0] * 1e6
  let itune63_ua = itune[63] * 1e6
  let idd_ua = (idd[32] - itune[32]) * 1e6
  echo "min_step_lsb = $&min_step_lsb"
  echo "ratio_63_0 = $&ratio_63_0"
  echo "itune0_ua = $&itune0_ua"
  echo "itune63_ua = $&itune63_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "dac sweep incomplete, no figures"
end
.endc
.end
