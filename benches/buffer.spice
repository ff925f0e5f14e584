buffer follower bench
vsupply vdd 0 {vdd}
vsense vdd vbuf 0
ibias ibias 0 1u

* input from mid-rail through 10 kohm
vin source 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 100k)
* noiseless so that noise_uvrms is the buffer's own
rin source in 10k noisy=0

xbuf vbuf 0 in out ibias buffer
cload out 0 5p

.control

* operating point and headroom
op
let follow_vds = v(out)
let follow_vdsat = abs(@m.xbuf.xfollow.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_vds = v(vdd) - v(out)
let source_vdsat = abs(@m.xbuf.xsource0.xp.msky130_fd_pr__pfet_01v8[vdsat])
let margin = follow_vds - follow_vdsat
if source_vds - source_vdsat < margin
  let margin = source_vds - source_vdsat
end
* the swing of 100 mV peak is taken off the quiet margin
let headroom_mv = (margin - 0.1) * 1e3
let out_dc = v(out)
let in_dc = v(in)
let ibias_dc = v(ibias)
set headroom_value = "$&headroom_mv"
set out_value = "$&out_dc"
set in_value = "$&in_dc"
set ibias_value = "$&ibias_dc"

* gain and bandwidth
ac dec 50 1k 1g
let gain = vdb(out)
meas ac ac_gain find gain at=100k
let corner_level = ac_gain - 3
meas ac ac_corner when gain=corner_level fall=1
let bw_mhz = ac_corner / 1e6
set gain_value = "$&ac_gain"
set bw_value = "$&bw_mhz"

* distortion and supply current
tran 10n 70u 0 10n
linearize v(out) i(vsense)
* five whole periods after 20 us of settling, 10 ns samples
let period = 10u
let out_tail = v(out)[2000,6999]
let time_tail = time[2000,6999]
let idd_ua = mean(i(vsense)[2000,6999]) * 1e6
let fundamental = 0
let harmonic_power = 0
let h = 1
while h < 10
  let phase = 2 * pi * h * time_tail / period
  let a = mean(out_tail * cos(phase)) * 2
  let b = mean(out_tail * sin(phase)) * 2
  if h = 1
    let fundamental = sqrt(a^2 + b^2)
  else
    let harmonic_power = harmonic_power + a^2 + b^2
  end
  let h = h + 1
end
let thd_db = 10 * log10(harmonic_power) - 20 * log10(fundamental)
let swing_pp = 2 * fundamental
set thd_value = "$&thd_db"
set idd_value = "$&idd_ua"
set swing_value = "$&swing_pp"

* output noise
option sparse
noise v(out) vin dec 50 10k 1meg
let noise_uvrms = onoise_total * 1e6
set noise_value = "$&noise_uvrms"

* figures
echo "gain_db = $gain_value"
echo "bw_mhz = $bw_value"
echo "thd_db = $thd_value"
echo "noise_uvrms = $noise_value"
echo "idd_ua = $idd_value"
echo "headroom_mv = $headroom_value"
echo "out_swing_v = $swing_value"
echo "in_dc_v = $in_value"
echo "out_dc_v = $out_value"
echo "ibias_dc_v = $ibias_value"
.endc
.end
