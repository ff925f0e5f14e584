sokel_search through d_cosim with a stand-in filter

.param vdd = 1.8

* filter stand-in
* same f0 law as the logic testbench at typical process (rc and k factors 1),
* where the noise-free search ends at code 011_100011
.param k0 = 1.68
.param span = {63 / 22}
.param kref = {k0 * (1 + span * 48 / 63)}
.param fnom = 129.2e3

* stimulus
vclock clock_source 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vreset reset_source 0 pwl(0 0 50u 0 50.005u {vdd})
vlow low_source 0 0
rclock clock_source clock_in 1k
cclock clock_in 0 1p
rreset reset_source reset_in 1k
creset reset_in 0 1p
rlow low_source low_in 1k
clow low_in 0 1p

* comparator stand-in
* the rc pair gives dec a real edge of about 10 ns
bfine fine 0 v = (v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / {vdd}
bcoarse coarse 0 v = (v(code8) * 4 + v(code7) * 2 + v(code6)) / {vdd}
bfrequency frequency 0 v = {fnom} * (({k0} * (1 + {span} * v(fine) / 63)) / (1 + {k0} * (1 + {span} * v(fine) / 63))) / ({kref} / (1 + {kref})) / (1 + v(coarse) / 12)
bdecision decision_source 0 v = v(frequency) > 100e3 ? {vdd} : 0
rdecision decision_source decision_in 10k
cdecision decision_in 0 1p

* bridges and logic
ainputs [clock_in reset_in decision_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in low_in]
+ [clk rst_n dec fsel trim_load trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0] adc
.model adc adc_bridge in_low = {0.35 * vdd} in_high = {0.65 * vdd} rise_delay = 10n fall_delay = 10n

alogic [fsel trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_load dec rst_n clk]
+ [u2 u1 u0 m en done d8 d7 d6 d5 d4 d3 d2 d1 d0] search
.model search d_cosim simulation = "build/cosim/sokel_search_cosim.so" delay = 10n

aoutputs [u2 u1 u0 m en done d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [second2 second1 second0 mode enable finished code8 code7 code6 code5 code4 code3 code2 code1 code0] dac
.model dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 10n t_fall = 10n

.save v(enable) v(finished) v(fine) v(coarse) v(frequency) v(mode) v(second2) v(second1) v(second0)

.control
op
echo op_done = $&v(finished)
echo op_en = $&v(enable)
echo op_fine = $&v(fine)
echo op_coarse = $&v(coarse)

tran 20n 1.85m
meas tran done_time when v(finished) = 0.9 rise = 1
meas tran reset_code_time when v(coarse) = 2 rise = 1
meas tran en_rise when v(enable) = 0.9 rise = 1
meas tran en_fall when v(enable) = 0.9 fall = 1
meas tran first_fine find v(fine) at = 60u
meas tran first_coarse find v(coarse) at = 60u
meas tran found_fine find v(fine) at = 1.84m
meas tran found_coarse find v(coarse) at = 1.84m
meas tran found_frequency find v(frequency) at = 1.84m
meas tran mode_peak max v(mode)
meas tran second_peak max v(second2)
let code = floor(found_coarse * 64 + found_fine + 0.5)
echo done_time = $&done_time
echo reset_code_time = $&reset_code_time
echo en_rise = $&en_rise
echo en_fall = $&en_fall
echo first_coarse = $&first_coarse
echo first_fine = $&first_fine
echo found_coarse = $&found_coarse
echo found_fine = $&found_fine
echo found_frequency = $&found_frequency
echo code = $&code
echo mode_peak = $&mode_peak
echo second_peak = $&second_peak
.endc

.end
