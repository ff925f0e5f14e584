* benches/search.py includes this after the corner header, the cells, the top level, the stimulus parameters
* (tone_vpp, tone_phase in degrees ahead of the clock, iref_a, clock_hz, release, fsel), a second tone when one
* is asked for, the d_cosim model, the probe names, the steps and the band of .ac and .noise
.param from_sources=0 bit_ftrim0=0 bit_ftrim1=0 bit_ftrim2=0 bit_ftrim3=0 bit_ftrim4=0 bit_ftrim5=0 bit_ctrim0=0 bit_ctrim1=0 bit_ctrim2=0

* supply, mid-rail and reference
* the runs at the found code start from the operating point, so their supply does not ramp
vsupply vdd 0 dc {vdd} pwl(0 {vdd*from_sources} 20u {vdd})
vmid vmid 0 dc {vdd/2} pwl(0 {vdd/2*from_sources} 20u {vdd/2})
rvcm vmid vcm 2k
iref vdd iref {iref_a}
riref vdd iref 100meg

* excitation tone and clock
vtone tone vmid dc 0 ac 1 sin(0 {tone_vpp/2} {clock_hz} 0 0 {tone_phase})
rtone tone in 1k
vclock clks 0 pulse(0 {vdd} 0 5n 5n {0.5/clock_hz - 5n} {1/clock_hz})
rclock clks clk 100
* released a quarter period before a rising clock edge: a release on the edge races the synchroniser,
* and the step size then decides whether the search starts a cycle later
vreset resets 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
rreset resets rst_n 1k
creset rst_n 0 0.1p
vload loads 0 0
rload loads trim_load 1k
cload_in trim_load 0 0.1p
vfsel fsels 0 dc {vdd*fsel} pwl(0 {vdd*fsel*from_sources} 20u {vdd*fsel})
rfsel fsels fsel 1k
cfsel fsel 0 0.1p

* search logic
ainputs [clk rst_n dec fsel trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load trim_load]
+ [d_clk d_rst_n d_dec d_fsel d_load d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] adc
.model adc adc_bridge in_low = {0.35*vdd} in_high = {0.65*vdd} rise_delay = 1n fall_delay = 1n
alogic [d_fsel d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_dec d_rst_n d_clk]
+ [d_u2 d_u1 d_u0 d_m d_en d_done d_ctrim2 d_ctrim1 d_ctrim0 d_ftrim5 d_ftrim4 d_ftrim3 d_ftrim2 d_ftrim1 d_ftrim0] search
aoutputs [d_u2 d_u1 d_u0 d_m d_en d_done d_ctrim2 d_ctrim1 d_ctrim0 d_ftrim5 d_ftrim4 d_ftrim3 d_ftrim2 d_ftrim1 d_ftrim0]
+ [l_u2 l_u1 l_u0 l_m l_en done l_ctrim2 l_ctrim1 l_ctrim0 l_ftrim5 l_ftrim4 l_ftrim3 l_ftrim2 l_ftrim1 l_ftrim0] dac
.model dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 5n t_fall = 5n

* code lines: the logic's bridges, or sources at a fixed code
rl_en l_en en {1k + 1e12*from_sources}
rl_ftrim0 l_ftrim0 ftrim0 {1k + 1e12*from_sources}
rl_ftrim1 l_ftrim1 ftrim1 {1k + 1e12*from_sources}
rl_ftrim2 l_ftrim2 ftrim2 {1k + 1e12*from_sources}
rl_ftrim3 l_ftrim3 ftrim3 {1k + 1e12*from_sources}
rl_ftrim4 l_ftrim4 ftrim4 {1k + 1e12*from_sources}
rl_ftrim5 l_ftrim5 ftrim5 {1k + 1e12*from_sources}
rl_ctrim0 l_ctrim0 ctrim0 {1k + 1e12*from_sources}
rl_ctrim1 l_ctrim1 ctrim1 {1k + 1e12*from_sources}
rl_ctrim2 l_ctrim2 ctrim2 {1k + 1e12*from_sources}
vs_ftrim0 s_ftrim0 0 {vdd*bit_ftrim0}
rs_ftrim0 s_ftrim0 ftrim0 {1e12 - (1e12 - 1k)*from_sources}
vs_ftrim1 s_ftrim1 0 {vdd*bit_ftrim1}
rs_ftrim1 s_ftrim1 ftrim1 {1e12 - (1e12 - 1k)*from_sources}
vs_ftrim2 s_ftrim2 0 {vdd*bit_ftrim2}
rs_ftrim2 s_ftrim2 ftrim2 {1e12 - (1e12 - 1k)*from_sources}
vs_ftrim3 s_ftrim3 0 {vdd*bit_ftrim3}
rs_ftrim3 s_ftrim3 ftrim3 {1e12 - (1e12 - 1k)*from_sources}
vs_ftrim4 s_ftrim4 0 {vdd*bit_ftrim4}
rs_ftrim4 s_ftrim4 ftrim4 {1e12 - (1e12 - 1k)*from_sources}
vs_ftrim5 s_ftrim5 0 {vdd*bit_ftrim5}
rs_ftrim5 s_ftrim5 ftrim5 {1e12 - (1e12 - 1k)*from_sources}
vs_ctrim0 s_ctrim0 0 {vdd*bit_ctrim0}
rs_ctrim0 s_ctrim0 ctrim0 {1e12 - (1e12 - 1k)*from_sources}
vs_ctrim1 s_ctrim1 0 {vdd*bit_ctrim1}
rs_ctrim1 s_ctrim1 ctrim1 {1e12 - (1e12 - 1k)*from_sources}
vs_ctrim2 s_ctrim2 0 {vdd*bit_ctrim2}
rs_ctrim2 s_ctrim2 ctrim2 {1e12 - (1e12 - 1k)*from_sources}
rs_en en 0 {1e12 - (1e12 - 1k)*from_sources}

* second half of the banks: the logic's bridges, or sources for the mode at a fixed code
rl_m l_m m {1k + 1e12*from_sources}
rl_u0 l_u0 u0 {1k + 1e12*from_sources}
rl_u1 l_u1 u1 {1k + 1e12*from_sources}
rl_u2 l_u2 u2 {1k + 1e12*from_sources}
vs_m s_m 0 {vdd*fsel}
rs_m s_m m {1e12 - (1e12 - 1k)*from_sources}
vs_u0 s_u0 0 {vdd*fsel*bit_ctrim0}
rs_u0 s_u0 u0 {1e12 - (1e12 - 1k)*from_sources}
vs_u1 s_u1 0 {vdd*fsel*bit_ctrim1}
rs_u1 s_u1 u1 {1e12 - (1e12 - 1k)*from_sources}
vs_u2 s_u2 0 {vdd*fsel*bit_ctrim2}
rs_u2 s_u2 u2 {1e12 - (1e12 - 1k)*from_sources}

xdut vdd 0 vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 m u0 u1 u2 sokel_tune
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
* the step is capped at 50 ns, and the record ends a few periods after done
* a coarser step or a clock without corners moved the votes' marginal decisions (design notes)
* the transients solve with KLU, which takes a fifth less time a point than SPARSE on the extracted core;
* .ac and .noise keep SPARSE, because KLU breaks .noise
option klu
save i(vra) v(vdd) v(done) i(vsupply) $diode_saves
save v(ftrim0) v(ftrim1) v(ftrim2) v(ftrim3) v(ftrim4) v(ftrim5) v(ctrim0) v(ctrim1) v(ctrim2) v(m) v(u0) v(u1) v(u2)
tran $search_step $search_stop $search_keep $search_step
rusage accept rejected traniter trantime
let vdd_level = v(vdd)[length(time) - 1]
let bit_ftrim0 = v(ftrim0)[length(time) - 1] gt vdd_level/2
set level_ftrim0 = "$&bit_ftrim0"
let bit_ftrim1 = v(ftrim1)[length(time) - 1] gt vdd_level/2
set level_ftrim1 = "$&bit_ftrim1"
let bit_ftrim2 = v(ftrim2)[length(time) - 1] gt vdd_level/2
set level_ftrim2 = "$&bit_ftrim2"
let bit_ftrim3 = v(ftrim3)[length(time) - 1] gt vdd_level/2
set level_ftrim3 = "$&bit_ftrim3"
let bit_ftrim4 = v(ftrim4)[length(time) - 1] gt vdd_level/2
set level_ftrim4 = "$&bit_ftrim4"
let bit_ftrim5 = v(ftrim5)[length(time) - 1] gt vdd_level/2
set level_ftrim5 = "$&bit_ftrim5"
let bit_ctrim0 = v(ctrim0)[length(time) - 1] gt vdd_level/2
set level_ctrim0 = "$&bit_ctrim0"
let bit_ctrim1 = v(ctrim1)[length(time) - 1] gt vdd_level/2
set level_ctrim1 = "$&bit_ctrim1"
let bit_ctrim2 = v(ctrim2)[length(time) - 1] gt vdd_level/2
set level_ctrim2 = "$&bit_ctrim2"
let diode = $diode_current
wrdata search_tran.txt v(done) i(vsupply) diode v(ftrim0) v(ftrim1) v(ftrim2) v(ftrim3) v(ftrim4) v(ftrim5) v(ctrim0) v(ctrim1) v(ctrim2) v(m) v(u0) v(u1) v(u2)

* first trial code, ctrim 4 and ftrim 48, from sources
alterparam from_sources = 1
alterparam bit_ftrim0 = 0
alterparam bit_ftrim1 = 0
alterparam bit_ftrim2 = 0
alterparam bit_ftrim3 = 0
alterparam bit_ftrim4 = 1
alterparam bit_ftrim5 = 1
alterparam bit_ctrim0 = 0
alterparam bit_ctrim1 = 0
alterparam bit_ctrim2 = 1
reset
option sparse
op
ac dec 100 $band_start $band_stop
wrdata search_ac_first.txt mag(v(out))

* found code, from sources
alterparam bit_ftrim0 = $level_ftrim0
alterparam bit_ftrim1 = $level_ftrim1
alterparam bit_ftrim2 = $level_ftrim2
alterparam bit_ftrim3 = $level_ftrim3
alterparam bit_ftrim4 = $level_ftrim4
alterparam bit_ftrim5 = $level_ftrim5
alterparam bit_ctrim0 = $level_ctrim0
alterparam bit_ctrim1 = $level_ctrim1
alterparam bit_ctrim2 = $level_ctrim2

* distortion, supply current and the tails' margin at the found code, in a run of their own
reset
option klu
save v(out) v(xdut.p) v(vcm) i(vsupply) v($gm2p_tail) v($gm2n_tail)
tran $tone_step $tone_stop $tone_keep $tone_step
rusage accept rejected traniter trantime
wrdata search_tone.txt v(out) v(xdut.p) v(vcm) i(vsupply)
wrdata search_tail.txt v($gm2p_tail) v($gm2n_tail)

reset
option sparse
op
let itune_op = $diode_current
let gm_op = $gm1_gm
let rdeg = 0.05/abs(i(vra))
echo "itune_op = $&itune_op"
echo "gm_op = $&gm_op"
echo "rdeg_ohm = $&rdeg"
ac dec 100 $band_start $band_stop
wrdata search_ac.txt mag(v(out))
save all
noise v(out) vtone dec 50 $band_start $band_stop
setplot previous
wrdata search_noise.txt onoise_spectrum

* next fine code up, for the fine step
* ftrim 63 has none above, so the step is taken from 62 below
let ftrim_found = $level_ftrim0 + 2*$level_ftrim1 + 4*$level_ftrim2 + 8*$level_ftrim3 + 16*$level_ftrim4 + 32*$level_ftrim5
let ftrim_next = ftrim_found + 1 - 2*(ftrim_found eq 63)
echo "ftrim_next = $&ftrim_next"
let next_ftrim0 = ftrim_next - 2*floor(ftrim_next/2)
let next_ftrim1 = floor(ftrim_next/2) - 2*floor(ftrim_next/4)
let next_ftrim2 = floor(ftrim_next/4) - 2*floor(ftrim_next/8)
let next_ftrim3 = floor(ftrim_next/8) - 2*floor(ftrim_next/16)
let next_ftrim4 = floor(ftrim_next/16) - 2*floor(ftrim_next/32)
let next_ftrim5 = floor(ftrim_next/32)
set next_ftrim0 = "$&next_ftrim0"
set next_ftrim1 = "$&next_ftrim1"
set next_ftrim2 = "$&next_ftrim2"
set next_ftrim3 = "$&next_ftrim3"
set next_ftrim4 = "$&next_ftrim4"
set next_ftrim5 = "$&next_ftrim5"
alterparam bit_ftrim0 = $next_ftrim0
alterparam bit_ftrim1 = $next_ftrim1
alterparam bit_ftrim2 = $next_ftrim2
alterparam bit_ftrim3 = $next_ftrim3
alterparam bit_ftrim4 = $next_ftrim4
alterparam bit_ftrim5 = $next_ftrim5
reset
option sparse
op
let itune_next = $diode_current
echo "itune_next_op = $&itune_next"
ac dec 100 $band_start $band_stop
wrdata search_ac_next.txt mag(v(out))
.endc
