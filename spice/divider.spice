* Programmable divider
.subckt divider clk n0 n1 n2 n3 n4 div vdd vss
* The divide ratio is N = 2P + S with S on n0 and P on n4..n1.

* prescaler and swallow counter
Xprescaler clk mc pin vdd vss prescaler
Xswallow clk pin n1 n2 n3 n4 n0 mc div vdd vss swallow

* routed nets
Cpin pin vss {cwire}
Cmc mc vss {cwire}
.ends
