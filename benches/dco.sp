* DCO bench: the oscillator with its bias, codes from sources, reference through 50 ohm

* supply
Vdd vdd 0 {vdd}

* reference
Vref refsrc 0 PULSE(0 {vdd} 1n 30p 30p {2n - 30p} 4n)
Rref refsrc refin 50
Xrefbuf refin ref vdd 0 ref_buf

* Code, trim and mode lines come from sources that the script writes at the levels of the logic's
* kit inverters: band lines active high at the bank (b0-b4), fine lines active low at the DAC
* (un0-un14 unary, ln0-ln5 binary), trim lines t0-t3 and fb active high, en high. Static kit
* inverters on these lines would add a fifth of the deck's devices and nothing to the oscillator.

* oscillator
Xdco ref en b0 b1 b2 b3 b4 un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14
+ ln0 ln1 ln2 ln3 ln4 ln5 t0 t1 t2 t3 fb clk_i clk_q cmp vdd 0 dco

* loads: the output buffer on I, and gate capacitance for the rest: the prescaler's clock input on Q
* (17 fins, as on the spare converters), the serializer's kit clock buffer on clkout (24 gate fins,
* about 1 fF, and the 1 fF of the specification) and one kit inverter on the comparator. The loop deck
* has the cells themselves; here they would add a fifth of the devices and nothing to the oscillator.
Xoutbuf clk_i clkout vdd 0 outbuf
Cclkout clkout 0 {2f*cscale}
Cclk_q clk_q 0 {0.75f*cscale}
Ccmp cmp 0 {0.1f*cscale}
