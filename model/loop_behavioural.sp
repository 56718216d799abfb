MAHTIX behavioural loop, N = 16 at 4.0 GHz

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f fallback=0

* Supply and 250 MHz reference, rising at 1 ns + 4 ns k
vvdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 1p 1p 1.999n 4n)

* Register port and reset
aport [d_rst d_sel d_write d_addr3 d_addr2 d_addr1 d_addr0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_cmp] port
.model port d_source input_file="model/loop_tracking.vec"

* Detector: the reference samples the divider
aclocks [ref div] [d_ref d_div] tobit
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adetect d_div d_ref null null d_early null sampler
.model sampler d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* Logic, most significant line first
alogic [d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_addr3 d_addr2 d_addr1 d_addr0 d_write d_sel d_rst d_cmp d_early d_div d_ref]
+ [q_calfail q_rdata15 q_rdata14 q_rdata13 q_rdata12 q_rdata11 q_rdata10 q_rdata9 q_rdata8
+ q_rdata7 q_rdata6 q_rdata5 q_rdata4 q_rdata3 q_rdata2 q_rdata1 q_rdata0 q_lock
+ q_ndiv4 q_ndiv3 q_ndiv2 q_ndiv1 q_ndiv0 q_dcoen q_fallback q_trim3 q_trim2 q_trim1 q_trim0
+ q_fb5 q_fb4 q_fb3 q_fb2 q_fb1 q_fb0
+ q_fu14 q_fu13 q_fu12 q_fu11 q_fu10 q_fu9 q_fu8 q_fu7 q_fu6 q_fu5 q_fu4 q_fu3 q_fu2 q_fu1 q_fu0
+ q_band4 q_band3 q_band2 q_band1 q_band0] logic
.model logic d_cosim simulation="build/cosim/mahtix_cosim.so" delay=10p

* Codes into the DCO
acodes [q_band0 q_band1 q_band2 q_band3 q_band4
+ q_fu0 q_fu1 q_fu2 q_fu3 q_fu4 q_fu5 q_fu6 q_fu7 q_fu8 q_fu9 q_fu10 q_fu11 q_fu12 q_fu13 q_fu14
+ q_fb0 q_fb1 q_fb2 q_fb3 q_fb4 q_fb5]
+ [bandn0 bandn1 bandn2 bandn3 bandn4
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fb0 fb1 fb2 fb3 fb4 fb5] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* DCO and divider, released at 2 ns with its divider edges on the reference edges
N1 bandn0 bandn1 bandn2 bandn3 bandn4
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fb0 fb1 fb2 fb3 fb4 fb5 div phase 0 dco
.model dco mahtix_dco vdd={vdd} fmid=4e9 ndiv=16 phase0=12 start=2n

.control
pre_osdi build/model/dco.osdi
set num_threads=1
tran 1p 6u 0 20p uic

* Phase error at every instant, divider edge minus reference edge
let cycles = 4e9 * time + v(phase) + 12
let error_ps = -(cycles - 16 * floor(cycles / 16 + 0.5)) / 4e9 * 1e12

* Fine code from the DAC lines
let code = 0 * time
let k = 0
while k < 15
  let code = code + 64 * (v(fu$&k) gt 0.35)
  let k = k + 1
end
let weight = 1
let k = 0
while k < 6
  let code = code + weight * (v(fb$&k) gt 0.35)
  let weight = 2 * weight
  let k = k + 1
end

set wr_singlescale
set wr_vecnames
wrdata build/model/loop_tracking.txt v(ref) error_ps code
.endc
.end
