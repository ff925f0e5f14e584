comparator bench at the 100 kHz and the 50 kHz clock
.param period = 10u

* supplies, one for each comparator
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vdd_c vdd_c 0 {vdd}
vcm vcm 0 {vdd/2}

* clock and enable
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n {period/2 - 5n} {period})
ven en_source 0 pwl(0 0 {2.2*period} 0 {2.2*period + 10n} {vdd})

* sign cases and trip staircase
* the difference changes only while u is low, that is around the falling edges where it is not sampled
vu u 0 pulse(0 1 {0.75*period} 100n 100n {0.49*period} {period})
voffset offset 0 pwl(0 10m {6.245*period} 10m {6.255*period} -10m {8.245*period} -10m {8.255*period} 10m
+ {10.245*period} 10m {10.255*period} -10m {12.245*period} -10m {12.255*period} 0)
bdifference difference 0 v = time < {12.5*period} ? 1e-3*(1 - 2*(floor((time - {4.5*period})/({period})) - 2*floor((time - {4.5*period})/({2*period}))))
+ : 1e-4*(floor((time - {12.5*period})/({period})) - 30)
bsignal signal_a 0 v = v(vcm) + v(offset) + v(difference)*v(u)
rin_a signal_a inp_a 1k
rinn_a vcm inn_a 1k
rclk_a clk_source clk_a 100
ren_a en_source en_a 1k
ibias_a ibias_a 0 1u
xa vdd_a 0 inp_a inn_a clk_a en_a ibias_a dec_a comparator
cdec_a dec_a 0 5f

* kickback onto the resonator node
rin_b vcm inp_b 177k
cres_b inp_b 0 18p
rinn_b vcm inn_b 1k
rclk_b clk_source clk_b 100
ren_b en_source en_b 1k
ibias_b ibias_b 0 1u
xb vdd_b 0 inp_b inn_b clk_b en_b ibias_b dec_b comparator

* preamplifier response, clock held high
vsignal_c signal_c 0 dc {vdd/2} ac 1
rin_c signal_c inp_c 1k
rinn_c vcm inn_c 1k
rclk_c vdd_c clk_c 100
ren_c vdd_c en_c 1k
ibias_c ibias_c 0 1u
xc vdd_c 0 inp_c inn_c clk_c en_c ibias_c dec_c comparator

* trapezoidal integration at the default tolerance steps over the latch and sr latch transitions
.option method=gear reltol=1e-4

.control
ac dec 20 10k 1g
let preamp = mag(v(xc.stage2_p) - v(xc.stage2_n))
meas ac preamp_low find preamp at=100e3
let preamp_3db = preamp_low/sqrt(2)
meas ac preamp_bw when preamp=$&preamp_3db fall=1
let preamp_gain_db = db(preamp_low)
let preamp_bw_mhz = preamp_bw/1e6
echo "preamp_gain_db = $&preamp_gain_db"
echo "preamp_bw_mhz = $&preamp_bw_mhz"

* each clock rate in turn, the 100 kHz figures under their own names
* at 50 kHz the coupling capacitors hold for 10 us instead of 5 us
set tag = ""
foreach rate 100 50
  if $rate = 50
    set tag = "_50k"
  end
  let period = 1e-3/$rate
  alterparam period = $&period
  reset

  save v(vdd_a) v(clk_a) v(dec_a) v(xa.reset) v(inp_b) v(ibias_a) vdd_a#branch
  let stop = 73.5*period
  tran 50n $&stop
  let period = 1e-3/$rate
  let half = v(vdd_a)[0]/2

  * sign cases, rising edges 5 to 12 periods in
  let errors = 0
  let k = 0
  while k lt 8
    let t_sample = (5.4 + k)*period
    meas tran dec_sample find v(dec_a) at=$&t_sample
    let want = 1 - (k - 2*floor(k/2))
    let got = dec_sample gt half
    if got ne want
      let errors = errors + 1
    end
    let k = k + 1
  end
  echo "errors$tag = $&errors"

  * trip point from the staircase
  let highest_zero = -1
  let lowest_one = 61
  let j = 0
  while j lt 61
    let t_sample = (13.4 + j)*period
    meas tran dec_sample find v(dec_a) at=$&t_sample
    if dec_sample gt half
      if j lt lowest_one
        let lowest_one = j
      end
    else
      let highest_zero = j
    end
    let j = j + 1
  end
  if highest_zero eq 60
    echo "trip point above the staircase$tag"
  else
    if lowest_one eq 0
      echo "trip point below the staircase$tag"
    else
      let trip_mv = 0.1*(highest_zero + 1 - 30) - 0.05
      let trip_spread_mv = 0.1*(highest_zero + 1 - lowest_one)
      echo "trip_mv$tag = $&trip_mv"
      echo "trip_spread_mv$tag = $&trip_spread_mv"
    end
  end

  * kickback at inp from 18 pF
  let kick = 0
  let k = 0
  while k lt 4
    let t_edge = (5 + k/2)*period
    let t_before = t_edge - 10e-9
    let t_after = t_edge + 20e-9
    meas tran inp_before find v(inp_b) at=$&t_before
    meas tran inp_high max v(inp_b) from=$&t_before to=$&t_after
    meas tran inp_low min v(inp_b) from=$&t_before to=$&t_after
    let step_up = inp_high - inp_before
    let step_down = inp_before - inp_low
    if step_up gt kick
      let kick = step_up
    end
    if step_down gt kick
      let kick = step_down
    end
    let k = k + 1
  end
  let kick_mv = kick*1e3
  echo "kick_mv$tag = $&kick_mv"

  * decision delay at the sign cases
  * a wrong decision leaves dec unchanged, and its delay is counted as a miss instead
  let delay = 0
  let delay_misses = 0
  let k = 0
  while k lt 8
    let t_from = (5 + k)*period - 100e-9
    meas tran dec_delay trig v(clk_a) val=$&half td=$&t_from rise=1 targ v(dec_a) val=$&half td=$&t_from cross=1
    if dec_delay gt 100e-9
      let delay_misses = delay_misses + 1
    else
      if dec_delay gt delay
        let delay = dec_delay
      end
    end
    let k = k + 1
  end
  let delay_ns = delay*1e9
  echo "delay_ns$tag = $&delay_ns"
  echo "delay_misses$tag = $&delay_misses"

  * far-plate reset against the clock edges
  let t_from = 5*period - 100e-9
  meas tran reset_start trig v(clk_a) val=$&half td=$&t_from rise=1 targ v(xa.reset) val=$&half td=$&t_from rise=1
  let t_from = 5.5*period - 100e-9
  meas tran reset_release trig v(clk_a) val=$&half td=$&t_from fall=1 targ v(xa.reset) val=$&half td=$&t_from fall=1
  let reset_start_ns = reset_start*1e9
  let reset_release_ns = reset_release*1e9
  echo "reset_start_ns$tag = $&reset_start_ns"
  echo "reset_release_ns$tag = $&reset_release_ns"

  * supply current, whole periods
  let t_from = 20*period
  let t_to = 40*period
  meas tran idd_on avg vdd_a#branch from=$&t_from to=$&t_to
  let t_from = 0.1*period
  let t_to = 2.1*period
  meas tran idd_off avg vdd_a#branch from=$&t_from to=$&t_to
  meas tran dec_off find v(dec_a) at=$&t_to
  let idd_on_ua = -idd_on*1e6
  let idd_off_na = -idd_off*1e9
  let dec_off_v = dec_off
  echo "idd_on_ua$tag = $&idd_on_ua"
  echo "idd_off_na$tag = $&idd_off_na"
  echo "dec_off_v$tag = $&dec_off_v"

  * headroom left to the dac at the bias node
  let t_sample = 30*period
  meas tran ibias_level find v(ibias_a) at=$&t_sample
  let ibias_below_vdd_v = 2*half - ibias_level
  echo "ibias_below_vdd_v$tag = $&ibias_below_vdd_v"
end
.endc
.end
