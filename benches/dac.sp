* DAC step bench: the fine DAC with the ring tails and the replica on nbias, lines through kit inverters

* supply, enable and mode
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfb fb 0 {vdd*fallback}

* trim 8, mid-scale
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

* fine lines: the logic's levels through one kit inverter each, active low at the DAC
Xinvlu0 0 vdd lu0_a un0 INVx1_ASAP7_75t_R
Xinvlu1 0 vdd lu1_a un1 INVx1_ASAP7_75t_R
Xinvlu2 0 vdd lu2_a un2 INVx1_ASAP7_75t_R
Xinvlu3 0 vdd lu3_a un3 INVx1_ASAP7_75t_R
Xinvlu4 0 vdd lu4_a un4 INVx1_ASAP7_75t_R
Xinvlu5 0 vdd lu5_a un5 INVx1_ASAP7_75t_R
Xinvlu6 0 vdd lu6_a un6 INVx1_ASAP7_75t_R
Xinvlu7 0 vdd lu7_a un7 INVx1_ASAP7_75t_R
Xinvlu8 0 vdd lu8_a un8 INVx1_ASAP7_75t_R
Xinvlu9 0 vdd lu9_a un9 INVx1_ASAP7_75t_R
Xinvlu10 0 vdd lu10_a un10 INVx1_ASAP7_75t_R
Xinvlu11 0 vdd lu11_a un11 INVx1_ASAP7_75t_R
Xinvlu12 0 vdd lu12_a un12 INVx1_ASAP7_75t_R
Xinvlu13 0 vdd lu13_a un13 INVx1_ASAP7_75t_R
Xinvlu14 0 vdd lu14_a un14 INVx1_ASAP7_75t_R
Xinvll0 0 vdd ll0_a ln0 INVx1_ASAP7_75t_R
Xinvll1 0 vdd ll1_a ln1 INVx1_ASAP7_75t_R
Xinvll2 0 vdd ll2_a ln2 INVx1_ASAP7_75t_R
Xinvll3 0 vdd ll3_a ln3 INVx1_ASAP7_75t_R
Xinvll4 0 vdd ll4_a ln4 INVx1_ASAP7_75t_R
Xinvll5 0 vdd ll5_a ln5 INVx1_ASAP7_75t_R

* DAC, its mirror fed from a held pref
Xdac un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14
+ ln0 ln1 ln2 ln3 ln4 ln5 pref en fb nbias nbias_fb vdd 0 fine_dac

* replica, which sets pbias for the cells
Xreplica nbias t0 t1 t2 t3 fb pbias rep swref vdd 0 nbias_fb pbias_fb replica_bias

* ring cells, each pair diode-connected at its balanced point so that the tails see a running
* ring's mean drain voltage; each cell returns through its own sense source
Xcell1 a1 b1 b1 a1 nbias pbias nbias_fb pbias_fb vdd s1 dco_cell
Xcell2 a2 b2 b2 a2 nbias pbias nbias_fb pbias_fb vdd s2 dco_cell
Xcell3 a3 b3 b3 a3 nbias pbias nbias_fb pbias_fb vdd s3 dco_cell
Xcell4 a4 b4 b4 a4 nbias pbias nbias_fb pbias_fb vdd s4 dco_cell
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0

* wire load, as in the oscillator
Cwnbias nbias 0 {cwire}
Cwpbias pbias 0 {cwire}
Cwnbias_fb nbias_fb 0 {cwire}
Cwpbias_fb pbias_fb 0 {cwire}
Cwpref pref 0 {cwire}
Cwrep rep 0 {cwire}
Cwswref swref 0 {cwire}
Cwen en 0 {cwire}
Cwfb fb 0 {cwire}
Cwun0 un0 0 {cwire}
Cwun1 un1 0 {cwire}
Cwun2 un2 0 {cwire}
Cwun3 un3 0 {cwire}
Cwun4 un4 0 {cwire}
Cwun5 un5 0 {cwire}
Cwun6 un6 0 {cwire}
Cwun7 un7 0 {cwire}
Cwun8 un8 0 {cwire}
Cwun9 un9 0 {cwire}
Cwun10 un10 0 {cwire}
Cwun11 un11 0 {cwire}
Cwun12 un12 0 {cwire}
Cwun13 un13 0 {cwire}
Cwun14 un14 0 {cwire}
Cwln0 ln0 0 {cwire}
Cwln1 ln1 0 {cwire}
Cwln2 ln2 0 {cwire}
Cwln3 ln3 0 {cwire}
Cwln4 ln4 0 {cwire}
Cwln5 ln5 0 {cwire}
