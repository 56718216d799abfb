* Loop bench: the whole IP on transistors with its logic co-simulated

* supply
Vdd vdd 0 {vdd}

* reference through 50 ohm; the script writes Vref as a PWL with 30 ps edges
Rref refsrc refclk 50

* reset and register port, from the script's PWL sources c_*
Aport [c_rst_n c_reg_sel c_reg_write c_reg_addr0 c_reg_addr1 c_reg_addr2 c_reg_addr3
+ c_reg_wdata0 c_reg_wdata1 c_reg_wdata2 c_reg_wdata3 c_reg_wdata4 c_reg_wdata5 c_reg_wdata6 c_reg_wdata7
+ c_reg_wdata8 c_reg_wdata9 c_reg_wdata10 c_reg_wdata11 c_reg_wdata12 c_reg_wdata13 c_reg_wdata14 c_reg_wdata15]
+ [rst_n reg_sel reg_write reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15] port_bridge
.model port_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the IP
Xmahtix refclk clkout vdd 0 rst_n reg_sel reg_write reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ reg_rdata8 reg_rdata9 reg_rdata10 reg_rdata11 reg_rdata12 reg_rdata13 reg_rdata14 reg_rdata15 lock mahtix

* serializer clock input: a kit clock buffer and 1 fF
Xload 0 vdd clkout clkload BUFx12f_ASAP7_75t_R
Cload clkout 0 1f
