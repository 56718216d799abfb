* Loop bench, fitted run: Verilog-A oscillator and divider, transistor reference buffer and detector

* supply
Vdd vdd 0 {vdd}

* reference through 50 ohm; the script writes Vref as a PWL with 30 ps edges
Rref refsrc refin 50
Xrefbuf refin ref vdd 0 ref_buf

* reset and register port, from the script's PWL sources c_*
Aport [c_rst_n c_reg_sel c_reg_write c_reg_addr0 c_reg_addr1 c_reg_addr2 c_reg_addr3
+ c_reg_wdata0 c_reg_wdata1 c_reg_wdata2 c_reg_wdata3 c_reg_wdata4 c_reg_wdata5 c_reg_wdata6 c_reg_wdata7
+ c_reg_wdata8 c_reg_wdata9 c_reg_wdata10 c_reg_wdata11 c_reg_wdata12 c_reg_wdata13 c_reg_wdata14 c_reg_wdata15]
+ [rst_n reg_sel reg_write reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15] port_bridge
.model port_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* oscillator and divider, fitted; the script writes the model card mahtix_fitted and the source Vdrift
* of the frequency's drift at a fixed code, in ppm
Nosc bandn0 bandn1 bandn2 bandn3 bandn4
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fb0 fb1 fb2 fb3 fb4 fb5 divm phase drift mahtix_fitted

* divider output stage, then the detector as in the IP
Xdivout 0 vdd divm div BUFx2_ASAP7_75t_R
Xbbpd ref div early vdd 0 bbpd

* circuit to logic: bridges with 10 ps delays, without the IP's kit buffers, which would double the
* run's time; no replica here
Vcmp cmp_logic 0 0
Atologic [ref div early cmp_logic] [refd divd earlyd cmpd] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, co-simulated, each vector most significant bit first
Alogic [ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_addr3 reg_addr2
+ reg_addr1 reg_addr0 reg_write reg_sel rst_n cmpd earlyd divd refd ] [ cal_fail_n reg_rdata_n15 reg_rdata_n14
+ reg_rdata_n13 reg_rdata_n12 reg_rdata_n11 reg_rdata_n10 reg_rdata_n9 reg_rdata_n8 reg_rdata_n7 reg_rdata_n6
+ reg_rdata_n5 reg_rdata_n4 reg_rdata_n3 reg_rdata_n2 reg_rdata_n1 reg_rdata_n0 lock_n lnd4 lnd3 lnd2 lnd1
+ lnd0 len lfb lt3 lt2 lt1 lt0 ll5 ll4 ll3 ll2 ll1 ll0 lu14 lu13 lu12 lu11 lu10 lu9 lu8 lu7 lu6 lu5 lu4 lu3
+ lu2 lu1 lu0 lb4 lb3 lb2 lb1 lb0 ] mahtix_logic

* codes into the oscillator: band lines complemented, fine lines active high
Acodes [ lb0 lb1 lb2 lb3 lb4 lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 lu8 lu9 lu10 lu11 lu12 lu13 lu14
+ ll0 ll1 ll2 ll3 ll4 ll5 ] [ bandn0 bandn1 bandn2 bandn3 bandn4 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9
+ fu10 fu11 fu12 fu13 fu14 fb0 fb1 fb2 fb3 fb4 fb5 ] to_codes
.model to_codes dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
