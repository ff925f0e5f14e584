* comparator
.subckt comparator vdd vss inp inn clk en ibias dec

* enable
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for balanced edges

* bias from ibias
* switches sit at the sources so that a disabled comparator leaks only through standard-vt devices
xbias_switch bias_source enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off
xbias_diode ibias ibias bias_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide, ibias stays near vdd - 0.6 V
xbias_clamp ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
* when disabled the dac's sink current is taken from vss, so none of it comes from vdd
xmirror_n_switch mirror_n_source enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the diode's switch
xmirror_n nbias ibias mirror_n_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode, 1 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, long L
xmirror_ref_switch mirror_ref_source enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the diode's switch
xmirror_ref vref ibias mirror_ref_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode, 1 uA
xref vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long: about vt + 0.2 V, tracks the latch pair
xref_cap vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vref against the reset switches' charge

* preamplifier first stage, 2 uA a side
xpre1_a stage1_n inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, area keeps its offset inside the linear range
xpre1_b stage1_p inn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, area keeps its offset inside the linear range
xtail1_a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail1_b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail1_c tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail1_d tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xload1_a vdd stage1_n vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 112 kohm, gain about 6 with the pole above 20 MHz under the wire load at ss
xload1_b vdd stage1_p vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 112 kohm, gain about 6 with the pole above 20 MHz under the wire load at ss

* preamplifier second stage, 2.5 uA a side
xpre2_a stage2_n stage1_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L for bandwidth
xpre2_b stage2_p stage1_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L for bandwidth
xtail2_a tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail2_b tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail2_c tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail2_d tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail2_e tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xload2_a vdd stage2_n vss sky130_fd_pr__res_high_po w=0.35 l=64 $ 60 kohm, pole above 20 MHz with the coupling cap at every corner
xload2_b vdd stage2_p vss sky130_fd_pr__res_high_po w=0.35 l=64 $ 60 kohm, pole above 20 MHz with the coupling cap at every corner

* coupling capacitors and far-plate reset
xcouple_p far_p stage2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, five times the latch input
xcouple_n far_n stage2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, five times the latch input
xreset_p far_p reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to conduct at vref near 0.8 V at 1.62 V
xreset_n far_n reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to conduct at vref near 0.8 V at 1.62 V

* strongarm latch
xlatch_tail latch_s latch_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluation
xlatch_in_a latch_x far_p latch_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for latch offset
xlatch_in_b latch_y far_n latch_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for latch offset
xlatch_n_a latch_n latch_p latch_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for offset, still resolves in 1 ns
xlatch_n_b latch_p latch_n latch_y vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for offset, still resolves in 1 ns
xlatch_p_a latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for offset, still resolves in 1 ns
xlatch_p_b latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for offset, still resolves in 1 ns
xlatch_r_n latch_n latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xlatch_r_p latch_p latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xlatch_r_x latch_x latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xlatch_r_y latch_y latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge

* latch output buffers
xset_n set latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xset_p set latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xclear_n clear latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same load as set
xclear_p clear latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same load as set

* sr latch, held clear while disabled
xq_n1 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xq_n2 q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xq_n3 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xq_p1 q_m1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
xq_p2 q_m2 q_bar q_m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
xq_p3 q enb q_m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
xqb_n1 q_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xqb_n2 q_bar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xqb_p1 q_m3 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xqb_p2 q_bar q q_m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* output buffer
xdec_b_n dec_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdec_b_p dec_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xdec_n dec dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic input
xdec_p dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the logic input

* clock gated by en
* the clk transistor sits next to vss so that a disabled gate draws no charge from vdd
xgate_n1 clk_gate_m clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xgate_n2 clk_gate en clk_gate_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xgate_p1 clk_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xgate_p2 clk_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xlatch_clk_n latch_clk clk_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and precharge
xlatch_clk_p latch_clk clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and precharge

* reset from just after the decision until about 10 ns after the falling edge
* the late release lets the far plates and the preamplifier recover from the latch precharge kick, and it
* offsets the preamplifier delay, which moves the rising-edge decision the other way
xlate1_n late1 latch_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xlate1_p late1 latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xlate2_n late late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xlate2_p late late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xdelay1_n delay1 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xdelay1_p delay1 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xdelay4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xdelay4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xdelay5_n delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
xdelay5_p delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
xreset_gate_n1 reset_m delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xreset_gate_n2 reset en reset_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xreset_gate_p1 reset delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xreset_gate_p2 reset en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic


* estimated wire loads
cwnbias nbias vss 10f $ tail gate line across both preamplifier stages
cws1n stage1_n vss 5f $ first-stage outputs to the second pair
cws1p stage1_p vss 5f
cws2n stage2_n vss 5f $ second-stage outputs to the coupling capacitors
cws2p stage2_p vss 5f
cwfarp far_p vss 3f $ coupling capacitor to the latch input
cwfarn far_n vss 3f
cwln latch_n vss 2f $ latch nodes, kept short
cwlp latch_p vss 2f
cwlx latch_x vss 1f
cwly latch_y vss 1f
cwlclk latch_clk vss 5f $ clock line to the tail and four reset devices
cwreset reset vss 5f $ reset line to both coupling-capacitor switches
cwq q vss 2f
cwqb q_bar vss 2f
.ends comparator
