* DCO core

.subckt dco ref en b0 b1 b2 b3 b4
+ un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14
+ ln0 ln1 ln2 ln3 ln4 ln5
+ t0 t1 t2 t3 fallback clk_i clk_q cmp vdd vss

* bias and swing control
Xbias ref en pref vdd vss sc_bias
Xdac un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14
+ ln0 ln1 ln2 ln3 ln4 ln5 pref en fallback nbias nbias_fb vdd vss fine_dac
Xreplica nbias t0 t1 t2 t3 fallback pbias rep swref vdd vss nbias_fb pbias_fb replica_bias
Xswing ref swref_cmp rep_cmp cmp vdd vss swing_cmp

* comparator inputs, filtered so that its kickback stays off the replica loop
Rrep_cmp rep rep_cmp {20k*rscale}
Crep_cmp rep_cmp vss {100f*cscale}
Rswref_cmp swref swref_cmp {20k*rscale}
Cswref_cmp swref_cmp vss {100f*cscale}

* ring, inverted between stages 4 and 1
Xcell1 ring4n ring4p ring1p ring1n nbias pbias nbias_fb pbias_fb vdd vss dco_cell
Xcell2 ring1p ring1n ring2p ring2n nbias pbias nbias_fb pbias_fb vdd vss dco_cell
Xcell3 ring2p ring2n ring3p ring3n nbias pbias nbias_fb pbias_fb vdd vss dco_cell
Xcell4 ring3p ring3n ring4p ring4n nbias pbias nbias_fb pbias_fb vdd vss dco_cell

* capacitor banks
Xbank1 ring1p ring1n b0 b1 b2 b3 b4 vss cap_bank
Xbank2 ring2p ring2n b0 b1 b2 b3 b4 vss cap_bank
Xbank3 ring3p ring3n b0 b1 b2 b3 b4 vss cap_bank
Xbank4 ring4p ring4n b0 b1 b2 b3 b4 vss cap_bank

* converters on every stage
* Stage 3 lags stage 1 by a quarter period, so clk_q is taken there.
Xd2c1 ring1p ring1n clk_i vdd vss d2c
Xd2c2 ring2p ring2n spare2 vdd vss d2c
Xd2c3 ring3p ring3n clk_q vdd vss d2c
Xd2c4 ring4p ring4n spare4 vdd vss d2c

* spare outputs loaded like the prescaler clock input (17 fins)
Cspare2 spare2 vss {0.75f*cscale}
Cspare4 spare4 vss {0.75f*cscale}

* wire load
Cwring1p ring1p vss {cwire}
Cwring1n ring1n vss {cwire}
Cwring2p ring2p vss {cwire}
Cwring2n ring2n vss {cwire}
Cwring3p ring3p vss {cwire}
Cwring3n ring3n vss {cwire}
Cwring4p ring4p vss {cwire}
Cwring4n ring4n vss {cwire}
Cwnbias nbias vss {cwire}
Cwpbias pbias vss {cwire}
Cwnbias_fb nbias_fb vss {cwire}
Cwpbias_fb pbias_fb vss {cwire}
Cwpref pref vss {cwire}
Cwrep rep vss {cwire}
Cwswref swref vss {cwire}
Cwrep_cmp rep_cmp vss {cwire}
Cwswref_cmp swref_cmp vss {cwire}
Cwclk_i clk_i vss {cwire}
Cwclk_q clk_q vss {cwire}
Cwspare2 spare2 vss {cwire}
Cwspare4 spare4 vss {cwire}
Cwcmp cmp vss {cwire}
Cwref ref vss {cwire}
Cwen en vss {cwire}
Cwfallback fallback vss {cwire}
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

.ends dco
