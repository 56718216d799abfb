MAHTIX logic through d_cosim, register write and read-back

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f fallback=0

* Supplies and reference
vvdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
vrst rst 0 pwl(0 0 2n 0 2.01n {vdd})

* Register port: write CTRL = 54 (manual) at 13 ns, BAND = 11 at 17 ns and FINE = 709 at 21 ns, then
* read 2, 9, 0 and 1
vsel sel 0 pwl(0 0 10n 0 10.01n {vdd} 38n {vdd})
vwrite write 0 pwl(0 0 10n 0 10.01n {vdd} 22n {vdd} 22.01n 0)
vaddr0 addr0 0 pwl(0 0 14n 0 14.01n {vdd} 18n {vdd} 18.01n 0 26n 0 26.01n {vdd} 30n {vdd} 30.01n 0 34n 0 34.01n {vdd})
vaddr1 addr1 0 pwl(0 0 18n 0 18.01n {vdd} 26n {vdd} 26.01n 0)
vaddr3 addr3 0 pwl(0 0 26n 0 26.01n {vdd} 30n {vdd} 30.01n 0)
vwd0 wd0 0 pwl(0 0 14n 0 14.01n {vdd} 22n {vdd} 22.01n 0)
vwd1 wd1 0 pwl(0 0 10n 0 10.01n {vdd} 18n {vdd} 18.01n 0)
vwd2 wd2 0 pwl(0 0 10n 0 10.01n {vdd} 14n {vdd} 14.01n 0 18n 0 18.01n {vdd} 22n {vdd} 22.01n 0)
vwd3 wd3 0 pwl(0 0 14n 0 14.01n {vdd} 18n {vdd} 18.01n 0)
vwd4 wd4 0 pwl(0 0 10n 0 10.01n {vdd} 14n {vdd} 14.01n 0)
vwd5 wd5 0 pwl(0 0 10n 0 10.01n {vdd} 14n {vdd} 14.01n 0)
vwd6 wd6 0 pwl(0 0 18n 0 18.01n {vdd} 22n {vdd} 22.01n 0)
vwd7 wd7 0 pwl(0 0 18n 0 18.01n {vdd} 22n {vdd} 22.01n 0)
vwd9 wd9 0 pwl(0 0 18n 0 18.01n {vdd} 22n {vdd} 22.01n 0)

* Bridge into the logic, most significant input first
abits [0 0 0 0 0 0 wd9 0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+ addr3 0 addr1 addr0 write sel rst 0 0 0 ref]
+ [d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+ d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_addr3 d_addr2 d_addr1 d_addr0 d_write d_sel d_rst d_cmp d_early d_div d_ref] tobit
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Logic, most significant output first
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

* Bridge out of the logic
arbits [q_rdata15 q_rdata14 q_rdata13 q_rdata12 q_rdata11 q_rdata10 q_rdata9 q_rdata8
+ q_rdata7 q_rdata6 q_rdata5 q_rdata4 q_rdata3 q_rdata2 q_rdata1 q_rdata0]
+ [rdn15 rdn14 rdn13 rdn12 rdn11 rdn10 rdn9 rdn8 rdn7 rdn6 rdn5 rdn4 rdn3 rdn2 rdn1 rdn0] toanalog
afbits [q_fb5 q_fb4 q_fb3 q_fb2 q_fb1 q_fb0 q_fu14 q_fu13 q_fu12 q_fu11 q_fu10 q_fu9 q_fu8
+ q_fu7 q_fu6 q_fu5 q_fu4 q_fu3 q_fu2 q_fu1 q_fu0]
+ [fb5 fb4 fb3 fb2 fb1 fb0 fu14 fu13 fu12 fu11 fu10 fu9 fu8 fu7 fu6 fu5 fu4 fu3 fu2 fu1 fu0] toanalog
abbits [q_band4 q_band3 q_band2 q_band1 q_band0] [bandn4 bandn3 bandn2 bandn1 bandn0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 38n

* Decode the read data, whose lines are complemented
let rdata = 0 * time
let weight = 1
let k = 0
while k < 16
  let rdata = rdata + weight * (v(rdn$&k) lt 0.35)
  let weight = 2 * weight
  let k = k + 1
end

* Decode the fine code from its DAC lines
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

meas tran band_read find rdata at=36n
meas tran fine_read find rdata at=24n
meas tran code_read find rdata at=28n
meas tran ctrl_read find rdata at=32n
meas tran fine_lines find code at=24n
echo "expected: band_read = 11, fine_read = 709, code_read = 709, ctrl_read = 54, fine_lines = 709"
.endc
.end
