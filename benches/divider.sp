* Divider bench: the prescaler and swallow counter clocked with real edges, loaded by the detector

* supply, ramped from zero because the TSPC nodes have no operating point
Vdd vdd 0 PWL(0 0 100p {vdd})

* clock through 50 ohm into a kit buffer that stands in for the converter's output stage; the
* script writes Vclk and the reference source Vref
Rclk clksrc clkin 50
Xclkbuf 0 vdd clkin clk BUFx2_ASAP7_75t_R
Rref refsrc refin 50
Xrefbuf refin ref vdd 0 ref_buf

* divider, its ratio from the script's sources on n0-n4
Xdivider clk n0 n1 n2 n3 n4 div vdd 0 divider

* loads on div as in the IP: the detector and the logic's kit buffer
Xbbpd ref div early vdd 0 bbpd
Xbufdiv 0 vdd div div_logic BUFx2_ASAP7_75t_R
Cwdiv div 0 {cwire}
Cwclk clk 0 {cwire}
Cwearly early 0 {cwire}
