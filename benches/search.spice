* benches/search.py includes this after the corner header, the cells, the top level, tone_vpp, the d_cosim model and the probe names of the core
.param from_sources=0 bit_f0=0 bit_f1=0 bit_f2=0 bit_f3=0 bit_f4=0 bit_f5=0 bit_t0=0 bit_t1=0 bit_t2=0

* supply, mid-rail and reference
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vmid vmid 0 dc {vdd/2} pwl(0 0 20u {vdd/2})
rvcm vmid vcm 2k
iref vdd iref 1u
riref vdd iref 100meg

* excitation tone and clock
vtone tone vmid dc 0 ac 1 sin(0 {tone_vpp/2} 100k 0 0 0)
rtone tone in 1k
vclock clks 0 pulse(0 {vdd} 0 5n 5n {5u-5n} 10u)
rclock clks clk 100
vreset resets 0 pwl(0 0 50u 0 50.005u {vdd})
rreset resets rst_n 1k
creset rst_n 0 0.1p
vload loads 0 0
rload loads trim_load 1k
cload_in trim_load 0 0.1p

* search logic
ainputs [clk rst_n dec trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load]
+ [d_clk d_rst_n d_dec d_load d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] adc
.model adc adc_bridge in_low = {0.35*vdd} in_high = {0.65*vdd} rise_delay = 1n fall_delay = 1n
alogic [d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_dec d_rst_n d_clk]
+ [d_en d_done d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] search
aoutputs [d_en d_done d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [l_en done l_t2 l_t1 l_t0 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0] dac
.model dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 5n t_fall = 5n

* code lines: the logic's bridges, or sources at a fixed code
rl_en l_en en {1k + 1e12*from_sources}
rl_f0 l_f0 f0 {1k + 1e12*from_sources}
rl_f1 l_f1 f1 {1k + 1e12*from_sources}
rl_f2 l_f2 f2 {1k + 1e12*from_sources}
rl_f3 l_f3 f3 {1k + 1e12*from_sources}
rl_f4 l_f4 f4 {1k + 1e12*from_sources}
rl_f5 l_f5 f5 {1k + 1e12*from_sources}
rl_t0 l_t0 t0 {1k + 1e12*from_sources}
rl_t1 l_t1 t1 {1k + 1e12*from_sources}
rl_t2 l_t2 t2 {1k + 1e12*from_sources}
vs_f0 s_f0 0 {vdd*bit_f0}
rs_f0 s_f0 f0 {1e12 - (1e12 - 1k)*from_sources}
vs_f1 s_f1 0 {vdd*bit_f1}
rs_f1 s_f1 f1 {1e12 - (1e12 - 1k)*from_sources}
vs_f2 s_f2 0 {vdd*bit_f2}
rs_f2 s_f2 f2 {1e12 - (1e12 - 1k)*from_sources}
vs_f3 s_f3 0 {vdd*bit_f3}
rs_f3 s_f3 f3 {1e12 - (1e12 - 1k)*from_sources}
vs_f4 s_f4 0 {vdd*bit_f4}
rs_f4 s_f4 f4 {1e12 - (1e12 - 1k)*from_sources}
vs_f5 s_f5 0 {vdd*bit_f5}
rs_f5 s_f5 f5 {1e12 - (1e12 - 1k)*from_sources}
vs_t0 s_t0 0 {vdd*bit_t0}
rs_t0 s_t0 t0 {1e12 - (1e12 - 1k)*from_sources}
vs_t1 s_t1 0 {vdd*bit_t1}
rs_t1 s_t1 t1 {1e12 - (1e12 - 1k)*from_sources}
vs_t2 s_t2 0 {vdd*bit_t2}
rs_t2 s_t2 t2 {1e12 - (1e12 - 1k)*from_sources}
rs_en en 0 {1e12 - (1e12 - 1k)*from_sources}

xdut vdd 0 vcm iref in out clk en dec f0 f1 f2 f3 f4 f5 t0 t1 t2 sokel_tune
cout out 0 5p

* newton's start for the operating points after the transient
* the restoring otas' positive feedback can leave an operating point from scratch without a solution,
* and ngspice's fallback transient op then leaves gm_bias in its zero-current state
.nodeset v(xdut.p)={vdd/2} v(xdut.z)={vdd/2}

* degeneration resistor alone, for k
xra ra 0 0 sky130_fd_pr__res_high_po w=0.35 l=70
vra ra 0 0.05

.control

* power-up and search
save i(vra) v(vdd) v(out) v(done) v(xdut.p) v(vcm) i(vsupply) $diode_saves
save v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(t0) v(t1) v(t2) v($gm2p_tail) v($gm2n_tail)
tran 50n 1.95m 1.6m 50n
let vdd_level = v(vdd)[length(time) - 1]
let bit_f0 = v(f0)[length(time) - 1] gt vdd_level/2
set level_f0 = "$&bit_f0"
let bit_f1 = v(f1)[length(time) - 1] gt vdd_level/2
set level_f1 = "$&bit_f1"
let bit_f2 = v(f2)[length(time) - 1] gt vdd_level/2
set level_f2 = "$&bit_f2"
let bit_f3 = v(f3)[length(time) - 1] gt vdd_level/2
set level_f3 = "$&bit_f3"
let bit_f4 = v(f4)[length(time) - 1] gt vdd_level/2
set level_f4 = "$&bit_f4"
let bit_f5 = v(f5)[length(time) - 1] gt vdd_level/2
set level_f5 = "$&bit_f5"
let bit_t0 = v(t0)[length(time) - 1] gt vdd_level/2
set level_t0 = "$&bit_t0"
let bit_t1 = v(t1)[length(time) - 1] gt vdd_level/2
set level_t1 = "$&bit_t1"
let bit_t2 = v(t2)[length(time) - 1] gt vdd_level/2
set level_t2 = "$&bit_t2"
let diode = $diode_current
wrdata search_tran.txt v(out) v(done) v(xdut.p) v(vcm) i(vsupply) diode v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(t0) v(t1) v(t2)
wrdata search_tail.txt v($gm2p_tail) v($gm2n_tail)

* first trial code, ctrim 4 and ftrim 48, from sources
alterparam from_sources = 1
alterparam bit_f0 = 0
alterparam bit_f1 = 0
alterparam bit_f2 = 0
alterparam bit_f3 = 0
alterparam bit_f4 = 1
alterparam bit_f5 = 1
alterparam bit_t0 = 0
alterparam bit_t1 = 0
alterparam bit_t2 = 1
reset
op
ac dec 100 10k 1meg
wrdata search_ac_first.txt mag(v(out))

* found code, from sources
alterparam bit_f0 = $level_f0
alterparam bit_f1 = $level_f1
alterparam bit_f2 = $level_f2
alterparam bit_f3 = $level_f3
alterparam bit_f4 = $level_f4
alterparam bit_f5 = $level_f5
alterparam bit_t0 = $level_t0
alterparam bit_t1 = $level_t1
alterparam bit_t2 = $level_t2
reset
option sparse
op
let itune_op = $diode_current
let gm_op = $gm1_gm
let rdeg = 0.05/abs(i(vra))
echo "itune_op = $&itune_op"
echo "gm_op = $&gm_op"
echo "rdeg_ohm = $&rdeg"
ac dec 100 10k 1meg
wrdata search_ac.txt mag(v(out))
save all
noise v(out) vtone dec 50 10k 1meg
setplot previous
wrdata search_noise.txt onoise_spectrum

* next fine code up, for the fine step
* ftrim 63 has none above, so the step is taken from 62 below
let ftrim_found = $level_f0 + 2*$level_f1 + 4*$level_f2 + 8*$level_f3 + 16*$level_f4 + 32*$level_f5
let ftrim_next = ftrim_found + 1 - 2*(ftrim_found eq 63)
echo "ftrim_next = $&ftrim_next"
let next_f0 = ftrim_next - 2*floor(ftrim_next/2)
let next_f1 = floor(ftrim_next/2) - 2*floor(ftrim_next/4)
let next_f2 = floor(ftrim_next/4) - 2*floor(ftrim_next/8)
let next_f3 = floor(ftrim_next/8) - 2*floor(ftrim_next/16)
let next_f4 = floor(ftrim_next/16) - 2*floor(ftrim_next/32)
let next_f5 = floor(ftrim_next/32)
set next_f0 = "$&next_f0"
set next_f1 = "$&next_f1"
set next_f2 = "$&next_f2"
set next_f3 = "$&next_f3"
set next_f4 = "$&next_f4"
set next_f5 = "$&next_f5"
alterparam bit_f0 = $next_f0
alterparam bit_f1 = $next_f1
alterparam bit_f2 = $next_f2
alterparam bit_f3 = $next_f3
alterparam bit_f4 = $next_f4
alterparam bit_f5 = $next_f5
reset
op
let itune_next = $diode_current
echo "itune_next_op = $&itune_next"
ac dec 100 10k 1meg
wrdata search_ac_next.txt mag(v(out))
.endc
