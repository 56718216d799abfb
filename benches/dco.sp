* DCO bench: the oscillator with its bias, codes through kit inverters, reference through 50 ohm
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supply
Vdd vdd 0 {vdd}

* reference
Vref refsrc 0 PULSE(0 {vdd} 1n 30p 30p {2n - 30p} 4n)
Rref refsrc refin 50
Xrefbuf refin ref vdd 0 ref_buf

* band lines, active high at the bank
Vb0 cb0 0 {vdd*(1 - bit(band, 0))}
Vb1 cb1 0 {vdd*(1 - bit(band, 1))}
Vb2 cb2 0 {vdd*(1 - bit(band, 2))}
Vb3 cb3 0 {vdd*(1 - bit(band, 3))}
Vb4 cb4 0 {vdd*(1 - bit(band, 4))}
Xib0 0 vdd cb0 b0 INVx1_ASAP7_75t_R
Xib1 0 vdd cb1 b1 INVx1_ASAP7_75t_R
Xib2 0 vdd cb2 b2 INVx1_ASAP7_75t_R
Xib3 0 vdd cb3 b3 INVx1_ASAP7_75t_R
Xib4 0 vdd cb4 b4 INVx1_ASAP7_75t_R

* unary fine lines, active low at the DAC, from the sources cu* that the script writes
Xiu0 0 vdd cu0 un0 INVx1_ASAP7_75t_R
Xiu1 0 vdd cu1 un1 INVx1_ASAP7_75t_R
Xiu2 0 vdd cu2 un2 INVx1_ASAP7_75t_R
Xiu3 0 vdd cu3 un3 INVx1_ASAP7_75t_R
Xiu4 0 vdd cu4 un4 INVx1_ASAP7_75t_R
Xiu5 0 vdd cu5 un5 INVx1_ASAP7_75t_R
Xiu6 0 vdd cu6 un6 INVx1_ASAP7_75t_R
Xiu7 0 vdd cu7 un7 INVx1_ASAP7_75t_R
Xiu8 0 vdd cu8 un8 INVx1_ASAP7_75t_R
Xiu9 0 vdd cu9 un9 INVx1_ASAP7_75t_R
Xiu10 0 vdd cu10 un10 INVx1_ASAP7_75t_R
Xiu11 0 vdd cu11 un11 INVx1_ASAP7_75t_R
Xiu12 0 vdd cu12 un12 INVx1_ASAP7_75t_R
Xiu13 0 vdd cu13 un13 INVx1_ASAP7_75t_R
Xiu14 0 vdd cu14 un14 INVx1_ASAP7_75t_R

* binary fine lines, active low at the DAC, from the sources cl*
Xil0 0 vdd cl0 ln0 INVx1_ASAP7_75t_R
Xil1 0 vdd cl1 ln1 INVx1_ASAP7_75t_R
Xil2 0 vdd cl2 ln2 INVx1_ASAP7_75t_R
Xil3 0 vdd cl3 ln3 INVx1_ASAP7_75t_R
Xil4 0 vdd cl4 ln4 INVx1_ASAP7_75t_R
Xil5 0 vdd cl5 ln5 INVx1_ASAP7_75t_R

* trim, mode and enable
Vt0 ct0 0 {vdd*(1 - bit(trim, 0))}
Vt1 ct1 0 {vdd*(1 - bit(trim, 1))}
Vt2 ct2 0 {vdd*(1 - bit(trim, 2))}
Vt3 ct3 0 {vdd*(1 - bit(trim, 3))}
Vfb cfb 0 {vdd*(1 - fallback)}
Ven cen 0 0
Xit0 0 vdd ct0 t0 INVx1_ASAP7_75t_R
Xit1 0 vdd ct1 t1 INVx1_ASAP7_75t_R
Xit2 0 vdd ct2 t2 INVx1_ASAP7_75t_R
Xit3 0 vdd ct3 t3 INVx1_ASAP7_75t_R
Xifb 0 vdd cfb fb INVx1_ASAP7_75t_R
Xien 0 vdd cen en INVx1_ASAP7_75t_R

* oscillator
Xdco ref en b0 b1 b2 b3 b4 un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14
+ ln0 ln1 ln2 ln3 ln4 ln5 t0 t1 t2 t3 fb clk_i clk_q cmp vdd 0 dco

* loads: the output buffer on I, the divider on Q, one kit inverter on the comparator
Xoutbuf clk_i clkout vdd 0 outbuf
Xclkload 0 vdd clkout clkload BUFx12f_ASAP7_75t_R
Cclkout clkout 0 1f
Xpresc clk_q 0 presc vdd 0 prescaler
Xicmp 0 vdd cmp cmp_n INVx1_ASAP7_75t_R
