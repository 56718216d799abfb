** MAHTIX top level
.subckt mahtix refclk clkout vdd vss rst_n reg_sel reg_write reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_wdata8
+ reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15 reg_rdata0 reg_rdata1
+ reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 reg_rdata8 reg_rdata9 reg_rdata10
+ reg_rdata11 reg_rdata12 reg_rdata13 reg_rdata14 reg_rdata15 lock

* reference buffer, oscillator, output buffer, divider and detector
Xrefbuf refclk ref vdd vss ref_buf
Xdco ref en b0 b1 b2 b3 b4 un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 ln0 ln1 ln2 ln3
+ ln4 ln5 t0 t1 t2 t3 fb clk_i clk_q cmp vdd vss dco
Xoutbuf clk_i clkout vdd vss outbuf
Xdivider clk_q n0 n1 n2 n3 n4 div vdd vss divider
Xbbpd ref div early vdd vss bbpd

* circuit to logic: a kit buffer and a bridge with 10 ps delays on each line
Xbufref vss vdd ref ref_logic BUFx2_ASAP7_75t_R
Xbufdiv vss vdd div div_logic BUFx2_ASAP7_75t_R
Xbufearly vss vdd early early_logic BUFx2_ASAP7_75t_R
Xbufcmp vss vdd cmp cmp_logic BUFx2_ASAP7_75t_R
Atologic [ref_logic div_logic early_logic cmp_logic] [refd divd earlyd cmpd] mahtix_to_logic
.model mahtix_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, co-simulated; d_cosim takes each vector most significant bit first, and the bench
* defines the model mahtix_logic with the library's path
Alogic [ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_addr3 reg_addr2
+ reg_addr1 reg_addr0 reg_write reg_sel rst_n cmpd earlyd divd refd ] [ cal_fail_n reg_rdata_n15 reg_rdata_n14
+ reg_rdata_n13 reg_rdata_n12 reg_rdata_n11 reg_rdata_n10 reg_rdata_n9 reg_rdata_n8 reg_rdata_n7 reg_rdata_n6
+ reg_rdata_n5 reg_rdata_n4 reg_rdata_n3 reg_rdata_n2 reg_rdata_n1 reg_rdata_n0 lock_n lnd4 lnd3 lnd2 lnd1
+ lnd0 len lfb lt3 lt2 lt1 lt0 ll5 ll4 ll3 ll2 ll1 ll0 lu14 lu13 lu12 lu11 lu10 lu9 lu8 lu7 lu6 lu5 lu4 lu3
+ lu2 lu1 lu0 lb4 lb3 lb2 lb1 lb0 ] mahtix_logic

* logic to circuit: a bridge with 10 ps edges and one kit inverter on each line
Atocircuit [ lb0 lb1 lb2 lb3 lb4 lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 lu8 lu9 lu10 lu11 lu12 lu13 lu14 ll0 ll1 ll2
+ ll3 ll4 ll5 lt0 lt1 lt2 lt3 len lnd0 lnd1 lnd2 lnd3 lnd4 ] [ lb0_a lb1_a lb2_a lb3_a lb4_a lu0_a lu1_a lu2_a
+ lu3_a lu4_a lu5_a lu6_a lu7_a lu8_a lu9_a lu10_a lu11_a lu12_a lu13_a lu14_a ll0_a ll1_a ll2_a ll3_a ll4_a
+ ll5_a lt0_a lt1_a lt2_a lt3_a len_a lnd0_a lnd1_a lnd2_a lnd3_a lnd4_a ] mahtix_to_circuit
* d_cosim drives every output low from time zero until its first output, a delay later, and the kit
* inverters turn that into high lines (dco_en = 1). The fallback line alone goes through a kit
* buffer with its logic level, so that it starts low and the bias does not see fallback for those
* 18 ps (doc/failures.rst, "The fallback line went high for the logic's first 18 ps").
.model mahtix_to_circuit dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
Atofallback [ lfb ] [ lfb_a ] mahtix_to_circuit
Xinvlb0 vss vdd lb0_a b0 INVx1_ASAP7_75t_R
Xinvlb1 vss vdd lb1_a b1 INVx1_ASAP7_75t_R
Xinvlb2 vss vdd lb2_a b2 INVx1_ASAP7_75t_R
Xinvlb3 vss vdd lb3_a b3 INVx1_ASAP7_75t_R
Xinvlb4 vss vdd lb4_a b4 INVx1_ASAP7_75t_R
Xinvlu0 vss vdd lu0_a un0 INVx1_ASAP7_75t_R
Xinvlu1 vss vdd lu1_a un1 INVx1_ASAP7_75t_R
Xinvlu2 vss vdd lu2_a un2 INVx1_ASAP7_75t_R
Xinvlu3 vss vdd lu3_a un3 INVx1_ASAP7_75t_R
Xinvlu4 vss vdd lu4_a un4 INVx1_ASAP7_75t_R
Xinvlu5 vss vdd lu5_a un5 INVx1_ASAP7_75t_R
Xinvlu6 vss vdd lu6_a un6 INVx1_ASAP7_75t_R
Xinvlu7 vss vdd lu7_a un7 INVx1_ASAP7_75t_R
Xinvlu8 vss vdd lu8_a un8 INVx1_ASAP7_75t_R
Xinvlu9 vss vdd lu9_a un9 INVx1_ASAP7_75t_R
Xinvlu10 vss vdd lu10_a un10 INVx1_ASAP7_75t_R
Xinvlu11 vss vdd lu11_a un11 INVx1_ASAP7_75t_R
Xinvlu12 vss vdd lu12_a un12 INVx1_ASAP7_75t_R
Xinvlu13 vss vdd lu13_a un13 INVx1_ASAP7_75t_R
Xinvlu14 vss vdd lu14_a un14 INVx1_ASAP7_75t_R
Xinvll0 vss vdd ll0_a ln0 INVx1_ASAP7_75t_R
Xinvll1 vss vdd ll1_a ln1 INVx1_ASAP7_75t_R
Xinvll2 vss vdd ll2_a ln2 INVx1_ASAP7_75t_R
Xinvll3 vss vdd ll3_a ln3 INVx1_ASAP7_75t_R
Xinvll4 vss vdd ll4_a ln4 INVx1_ASAP7_75t_R
Xinvll5 vss vdd ll5_a ln5 INVx1_ASAP7_75t_R
Xinvlt0 vss vdd lt0_a t0 INVx1_ASAP7_75t_R
Xinvlt1 vss vdd lt1_a t1 INVx1_ASAP7_75t_R
Xinvlt2 vss vdd lt2_a t2 INVx1_ASAP7_75t_R
Xinvlt3 vss vdd lt3_a t3 INVx1_ASAP7_75t_R
Xbuflfb vss vdd lfb_a fb BUFx2_ASAP7_75t_R
Xinvlen vss vdd len_a en INVx1_ASAP7_75t_R
Xinvlnd0 vss vdd lnd0_a n0 INVx1_ASAP7_75t_R
Xinvlnd1 vss vdd lnd1_a n1 INVx1_ASAP7_75t_R
Xinvlnd2 vss vdd lnd2_a n2 INVx1_ASAP7_75t_R
Xinvlnd3 vss vdd lnd3_a n3 INVx1_ASAP7_75t_R
Xinvlnd4 vss vdd lnd4_a n4 INVx1_ASAP7_75t_R

* digital pins, returned to their true polarity
Apinlock lock_n lock mahtix_pin_inverter
Apinrdata0 reg_rdata_n0 reg_rdata0 mahtix_pin_inverter
Apinrdata1 reg_rdata_n1 reg_rdata1 mahtix_pin_inverter
Apinrdata2 reg_rdata_n2 reg_rdata2 mahtix_pin_inverter
Apinrdata3 reg_rdata_n3 reg_rdata3 mahtix_pin_inverter
Apinrdata4 reg_rdata_n4 reg_rdata4 mahtix_pin_inverter
Apinrdata5 reg_rdata_n5 reg_rdata5 mahtix_pin_inverter
Apinrdata6 reg_rdata_n6 reg_rdata6 mahtix_pin_inverter
Apinrdata7 reg_rdata_n7 reg_rdata7 mahtix_pin_inverter
Apinrdata8 reg_rdata_n8 reg_rdata8 mahtix_pin_inverter
Apinrdata9 reg_rdata_n9 reg_rdata9 mahtix_pin_inverter
Apinrdata10 reg_rdata_n10 reg_rdata10 mahtix_pin_inverter
Apinrdata11 reg_rdata_n11 reg_rdata11 mahtix_pin_inverter
Apinrdata12 reg_rdata_n12 reg_rdata12 mahtix_pin_inverter
Apinrdata13 reg_rdata_n13 reg_rdata13 mahtix_pin_inverter
Apinrdata14 reg_rdata_n14 reg_rdata14 mahtix_pin_inverter
Apinrdata15 reg_rdata_n15 reg_rdata15 mahtix_pin_inverter
.model mahtix_pin_inverter d_inverter(rise_delay=10p fall_delay=10p)

* wire load on the nets routed at this level
Cwref ref vss {cwire}
Cwclk_i clk_i vss {cwire}
Cwclk_q clk_q vss {cwire}
Cwcmp cmp vss {cwire}
Cwdiv div vss {cwire}
Cwearly early vss {cwire}
Cwref_logic ref_logic vss {cwire}
Cwdiv_logic div_logic vss {cwire}
Cwearly_logic early_logic vss {cwire}
Cwcmp_logic cmp_logic vss {cwire}
Cwb0 b0 vss {cwire}
Cwb1 b1 vss {cwire}
Cwb2 b2 vss {cwire}
Cwb3 b3 vss {cwire}
Cwb4 b4 vss {cwire}
Cwun0 un0 vss {cwire}
Cwun1 un1 vss {cwire}
Cwun2 un2 vss {cwire}
Cwun3 un3 vss {cwire}
Cwun4 un4 vss {cwire}
Cwun5 un5 vss {cwire}
Cwun6 un6 vss {cwire}
Cwun7 un7 vss {cwire}
Cwun8 un8 vss {cwire}
Cwun9 un9 vss {cwire}
Cwun10 un10 vss {cwire}
Cwun11 un11 vss {cwire}
Cwun12 un12 vss {cwire}
Cwun13 un13 vss {cwire}
Cwun14 un14 vss {cwire}
Cwln0 ln0 vss {cwire}
Cwln1 ln1 vss {cwire}
Cwln2 ln2 vss {cwire}
Cwln3 ln3 vss {cwire}
Cwln4 ln4 vss {cwire}
Cwln5 ln5 vss {cwire}
Cwt0 t0 vss {cwire}
Cwt1 t1 vss {cwire}
Cwt2 t2 vss {cwire}
Cwt3 t3 vss {cwire}
Cwfb fb vss {cwire}
Cwen en vss {cwire}
Cwn0 n0 vss {cwire}
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwn3 n3 vss {cwire}
Cwn4 n4 vss {cwire}
.ends
