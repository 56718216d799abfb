v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Swallow counter} -200 -160 0 0 0.4 0.4 {}
T {The counter is a five-stage twisted ring whose feedback taps move with P.} 600 -200 0 0 0.25 0.25 {}
T {The mark and y3 or y5 terms of stage 1 clear every lock-up state left by power-up.} 600 -170 0 0 0.25 0.25 {}
T {Only p3 and p0 are decoded because they tell P = 6 to 9 apart. p1 and p2 are not used.} 600 -140 0 0 0.25 0.25 {}
T {The retimer samples on the falling clock edge, half a period from the counter transition.} 600 -110 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=pin}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=p1}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=p2}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=p3}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=s}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=mc}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=div}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
T {program decode} 0 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 reason="static level"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=p3n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt nfin=1 reason="static level"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=p3n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=p3}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt nfin=1 reason="static level"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=p0n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=p0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt nfin=1 reason="static level"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=p0n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=p0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {tap select on p3} 0 120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=tapb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=p3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=q4}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 200 200 0 0 {name=N6 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 lab=tapb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=p3n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=q4}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 400 200 0 0 {name=N7 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=tapb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=p3n}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 lab=y3}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=N8 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=tapb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=p3}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=y3}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 800 200 0 0 {name=N9 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 lab=tapx}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=p3}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 lab=y5}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
C {asap7/pfet.sym} 1000 200 0 0 {name=N10 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 lab=tapx}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=p3n}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 lab=y5}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=N11 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=tapx}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=p3n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 lab=q4}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=vss}
C {asap7/pfet.sym} 1400 200 0 0 {name=N12 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 lab=tapx}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=p3}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 lab=q4}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 lab=vdd}
T {tap select on p0} 0 320 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=tapa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=p0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=tapx}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
C {asap7/pfet.sym} 200 400 0 0 {name=N14 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l53 lab=tapa}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 lab=p0n}
C {devices/lab_pin.sym} 220 430 0 1 {name=l55 lab=tapx}
C {devices/lab_pin.sym} 220 400 0 1 {name=l56 lab=vdd}
C {asap7/nfet.sym} 400 400 0 0 {name=N15 model=nmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 420 370 0 1 {name=l57 lab=tapa}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=p0n}
C {devices/lab_pin.sym} 420 430 0 1 {name=l59 lab=tapb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=N16 model=pmos_lvt nfin=1 reason="feedback has a whole pin period"}
C {devices/lab_pin.sym} 620 370 0 1 {name=l61 lab=tapa}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 lab=p0}
C {devices/lab_pin.sym} 620 430 0 1 {name=l63 lab=tapb}
C {devices/lab_pin.sym} 620 400 0 1 {name=l64 lab=vdd}
T {counter stage 1} 0 520 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N17 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=c1_m}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=mark}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
C {asap7/pfet.sym} 200 600 0 0 {name=N18 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 220 570 0 1 {name=l69 lab=c1_c}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=tapa}
C {devices/lab_pin.sym} 220 630 0 1 {name=l71 lab=c1_m}
C {devices/lab_pin.sym} 220 600 0 1 {name=l72 lab=vdd}
C {asap7/pfet.sym} 400 600 0 0 {name=N19 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=c1_c}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=tapb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l75 lab=c1_m}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 lab=vdd}
C {asap7/pfet.sym} 600 600 0 0 {name=N20 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 620 570 0 1 {name=l77 lab=c1_k}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=y3}
C {devices/lab_pin.sym} 620 630 0 1 {name=l79 lab=c1_m}
C {devices/lab_pin.sym} 620 600 0 1 {name=l80 lab=vdd}
C {asap7/pfet.sym} 800 600 0 0 {name=N21 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 820 570 0 1 {name=l81 lab=c1_c}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=y5}
C {devices/lab_pin.sym} 820 630 0 1 {name=l83 lab=c1_k}
C {devices/lab_pin.sym} 820 600 0 1 {name=l84 lab=vdd}
C {asap7/pfet.sym} 1000 600 0 0 {name=N22 model=pmos_lvt nfin=2 reason="four in series at worst"}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l85 lab=c1_s1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 lab=pin}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l87 lab=c1_c}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l88 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=N23 model=nmos_lvt nfin=1 reason="three in series, pin rate only"}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l89 lab=c1_s1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 lab=tapa}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l91 lab=c1_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 1400 600 0 0 {name=N24 model=nmos_lvt nfin=1 reason="three in series, pin rate only"}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l93 lab=c1_n}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=tapb}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l95 lab=c1_o}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 0 760 0 0 {name=N25 model=nmos_lvt nfin=1 reason="three in series, pin rate only"}
C {devices/lab_pin.sym} 20 730 0 1 {name=l97 lab=c1_o}
C {devices/lab_pin.sym} -20 760 0 0 {name=l98 lab=y3}
C {devices/lab_pin.sym} 20 790 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 200 760 0 0 {name=N26 model=nmos_lvt nfin=1 reason="three in series, pin rate only"}
C {devices/lab_pin.sym} 220 730 0 1 {name=l101 lab=c1_o}
C {devices/lab_pin.sym} 180 760 0 0 {name=l102 lab=y5}
C {devices/lab_pin.sym} 220 790 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 220 760 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 400 760 0 0 {name=N27 model=nmos_lvt nfin=1 reason="single pull-down"}
C {devices/lab_pin.sym} 420 730 0 1 {name=l105 lab=c1_s1}
C {devices/lab_pin.sym} 380 760 0 0 {name=l106 lab=mark}
C {devices/lab_pin.sym} 420 790 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 760 0 1 {name=l108 lab=vss}
C {asap7/pfet.sym} 600 760 0 0 {name=N28 model=pmos_lvt nfin=1 reason="precharge, pin rate only"}
C {devices/lab_pin.sym} 620 730 0 1 {name=l109 lab=c1_s2}
C {devices/lab_pin.sym} 580 760 0 0 {name=l110 lab=pin}
C {devices/lab_pin.sym} 620 790 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 620 760 0 1 {name=l112 lab=vdd}
C {asap7/nfet.sym} 800 760 0 0 {name=N29 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 820 730 0 1 {name=l113 lab=c1_s2}
C {devices/lab_pin.sym} 780 760 0 0 {name=l114 lab=c1_s1}
C {devices/lab_pin.sym} 820 790 0 1 {name=l115 lab=c1_t2}
C {devices/lab_pin.sym} 820 760 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 1000 760 0 0 {name=N30 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l117 lab=c1_t2}
C {devices/lab_pin.sym} 980 760 0 0 {name=l118 lab=pin}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l120 lab=vss}
C {asap7/pfet.sym} 1200 760 0 0 {name=N31 model=pmos_lvt nfin=2 reason="drives four loads and the retimer"}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l121 lab=y1}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l122 lab=c1_s2}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l124 lab=vdd}
C {asap7/nfet.sym} 1400 760 0 0 {name=N32 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l125 lab=y1}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l126 lab=pin}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l127 lab=c1_t3}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} 0 920 0 0 {name=N33 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 890 0 1 {name=l129 lab=c1_t3}
C {devices/lab_pin.sym} -20 920 0 0 {name=l130 lab=c1_s2}
C {devices/lab_pin.sym} 20 950 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 920 0 1 {name=l132 lab=vss}
T {counter stage 2} 0 1040 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=N34 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l133 lab=c2_p}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l134 lab=y1}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l136 lab=vdd}
C {asap7/pfet.sym} 200 1120 0 0 {name=N35 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l137 lab=c2_s1}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l138 lab=pin}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l139 lab=c2_p}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l140 lab=vdd}
C {asap7/nfet.sym} 400 1120 0 0 {name=N36 model=nmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l141 lab=c2_s1}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l142 lab=y1}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l144 lab=vss}
C {asap7/pfet.sym} 600 1120 0 0 {name=N37 model=pmos_lvt nfin=1 reason="precharge, pin rate only"}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l145 lab=c2_s2}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l146 lab=pin}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l148 lab=vdd}
C {asap7/nfet.sym} 800 1120 0 0 {name=N38 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l149 lab=c2_s2}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l150 lab=c2_s1}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l151 lab=c2_t2}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l152 lab=vss}
C {asap7/nfet.sym} 1000 1120 0 0 {name=N39 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l153 lab=c2_t2}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l154 lab=pin}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l156 lab=vss}
C {asap7/pfet.sym} 1200 1120 0 0 {name=N40 model=pmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l157 lab=y2}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l158 lab=c2_s2}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l160 lab=vdd}
C {asap7/nfet.sym} 1400 1120 0 0 {name=N41 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l161 lab=y2}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l162 lab=pin}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l163 lab=c2_t3}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l164 lab=vss}
C {asap7/nfet.sym} 0 1280 0 0 {name=N42 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l165 lab=c2_t3}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l166 lab=c2_s2}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l168 lab=vss}
T {counter stage 3} 0 1400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1480 0 0 {name=N43 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l169 lab=c3_p}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l170 lab=y2}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l172 lab=vdd}
C {asap7/pfet.sym} 200 1480 0 0 {name=N44 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l173 lab=c3_s1}
C {devices/lab_pin.sym} 180 1480 0 0 {name=l174 lab=pin}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l175 lab=c3_p}
C {devices/lab_pin.sym} 220 1480 0 1 {name=l176 lab=vdd}
C {asap7/nfet.sym} 400 1480 0 0 {name=N45 model=nmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l177 lab=c3_s1}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l178 lab=y2}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l180 lab=vss}
C {asap7/pfet.sym} 600 1480 0 0 {name=N46 model=pmos_lvt nfin=1 reason="precharge, pin rate only"}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l181 lab=c3_s2}
C {devices/lab_pin.sym} 580 1480 0 0 {name=l182 lab=pin}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 620 1480 0 1 {name=l184 lab=vdd}
C {asap7/nfet.sym} 800 1480 0 0 {name=N47 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l185 lab=c3_s2}
C {devices/lab_pin.sym} 780 1480 0 0 {name=l186 lab=c3_s1}
C {devices/lab_pin.sym} 820 1510 0 1 {name=l187 lab=c3_t2}
C {devices/lab_pin.sym} 820 1480 0 1 {name=l188 lab=vss}
C {asap7/nfet.sym} 1000 1480 0 0 {name=N48 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l189 lab=c3_t2}
C {devices/lab_pin.sym} 980 1480 0 0 {name=l190 lab=pin}
C {devices/lab_pin.sym} 1020 1510 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=l192 lab=vss}
C {asap7/pfet.sym} 1200 1480 0 0 {name=N49 model=pmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l193 lab=y3}
C {devices/lab_pin.sym} 1180 1480 0 0 {name=l194 lab=c3_s2}
C {devices/lab_pin.sym} 1220 1510 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l196 lab=vdd}
C {asap7/nfet.sym} 1400 1480 0 0 {name=N50 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1420 1450 0 1 {name=l197 lab=y3}
C {devices/lab_pin.sym} 1380 1480 0 0 {name=l198 lab=pin}
C {devices/lab_pin.sym} 1420 1510 0 1 {name=l199 lab=c3_t3}
C {devices/lab_pin.sym} 1420 1480 0 1 {name=l200 lab=vss}
C {asap7/nfet.sym} 0 1640 0 0 {name=N51 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l201 lab=c3_t3}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l202 lab=c3_s2}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l204 lab=vss}
T {counter stage 4} 0 1760 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1840 0 0 {name=N52 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l205 lab=c4_p}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l206 lab=y3}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l208 lab=vdd}
C {asap7/pfet.sym} 200 1840 0 0 {name=N53 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 220 1810 0 1 {name=l209 lab=c4_s1}
C {devices/lab_pin.sym} 180 1840 0 0 {name=l210 lab=pin}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l211 lab=c4_p}
C {devices/lab_pin.sym} 220 1840 0 1 {name=l212 lab=vdd}
C {asap7/nfet.sym} 400 1840 0 0 {name=N54 model=nmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 420 1810 0 1 {name=l213 lab=c4_s1}
C {devices/lab_pin.sym} 380 1840 0 0 {name=l214 lab=y3}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l216 lab=vss}
C {asap7/pfet.sym} 600 1840 0 0 {name=N55 model=pmos_lvt nfin=1 reason="precharge, pin rate only"}
C {devices/lab_pin.sym} 620 1810 0 1 {name=l217 lab=c4_s2}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l218 lab=pin}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 620 1840 0 1 {name=l220 lab=vdd}
C {asap7/nfet.sym} 800 1840 0 0 {name=N56 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 820 1810 0 1 {name=l221 lab=c4_s2}
C {devices/lab_pin.sym} 780 1840 0 0 {name=l222 lab=c4_s1}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l223 lab=c4_t2}
C {devices/lab_pin.sym} 820 1840 0 1 {name=l224 lab=vss}
C {asap7/nfet.sym} 1000 1840 0 0 {name=N57 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1020 1810 0 1 {name=l225 lab=c4_t2}
C {devices/lab_pin.sym} 980 1840 0 0 {name=l226 lab=pin}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1020 1840 0 1 {name=l228 lab=vss}
C {asap7/pfet.sym} 1200 1840 0 0 {name=N58 model=pmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 1220 1810 0 1 {name=l229 lab=y4}
C {devices/lab_pin.sym} 1180 1840 0 0 {name=l230 lab=c4_s2}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1220 1840 0 1 {name=l232 lab=vdd}
C {asap7/nfet.sym} 1400 1840 0 0 {name=N59 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1420 1810 0 1 {name=l233 lab=y4}
C {devices/lab_pin.sym} 1380 1840 0 0 {name=l234 lab=pin}
C {devices/lab_pin.sym} 1420 1870 0 1 {name=l235 lab=c4_t3}
C {devices/lab_pin.sym} 1420 1840 0 1 {name=l236 lab=vss}
C {asap7/nfet.sym} 0 2000 0 0 {name=N60 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l237 lab=c4_t3}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l238 lab=c4_s2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l240 lab=vss}
T {counter stage 5} 0 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=N61 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l241 lab=c5_p}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l242 lab=y4}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l244 lab=vdd}
C {asap7/pfet.sym} 200 2200 0 0 {name=N62 model=pmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l245 lab=c5_s1}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l246 lab=pin}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l247 lab=c5_p}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l248 lab=vdd}
C {asap7/nfet.sym} 400 2200 0 0 {name=N63 model=nmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l249 lab=c5_s1}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l250 lab=y4}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l252 lab=vss}
C {asap7/pfet.sym} 600 2200 0 0 {name=N64 model=pmos_lvt nfin=1 reason="precharge, pin rate only"}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l253 lab=c5_s2}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l254 lab=pin}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l256 lab=vdd}
C {asap7/nfet.sym} 800 2200 0 0 {name=N65 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l257 lab=c5_s2}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l258 lab=c5_s1}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l259 lab=c5_t2}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l260 lab=vss}
C {asap7/nfet.sym} 1000 2200 0 0 {name=N66 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l261 lab=c5_t2}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l262 lab=pin}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l264 lab=vss}
C {asap7/pfet.sym} 1200 2200 0 0 {name=N67 model=pmos_lvt nfin=1 reason="minimum, pin rate only"}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l265 lab=y5}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l266 lab=c5_s2}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l268 lab=vdd}
C {asap7/nfet.sym} 1400 2200 0 0 {name=N68 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l269 lab=y5}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l270 lab=pin}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l271 lab=c5_t3}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l272 lab=vss}
C {asap7/nfet.sym} 0 2360 0 0 {name=N69 model=nmos_lvt nfin=1 reason="series pair, pin rate only"}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l273 lab=c5_t3}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l274 lab=c5_s2}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 20 2360 0 1 {name=l276 lab=vss}
T {mark and modulus control} 0 2480 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2560 0 0 {name=N70 model=pmos_lvt nfin=1 reason="tap drive only"}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l277 lab=q4}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l278 lab=y4}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l280 lab=vdd}
C {asap7/nfet.sym} 200 2560 0 0 {name=N71 model=nmos_lvt nfin=1 reason="tap drive only"}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l281 lab=q4}
C {devices/lab_pin.sym} 180 2560 0 0 {name=l282 lab=y4}
C {devices/lab_pin.sym} 220 2590 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 220 2560 0 1 {name=l284 lab=vss}
C {asap7/pfet.sym} 400 2560 0 0 {name=N72 model=pmos_lvt nfin=1 reason="pin rate only"}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l285 lab=mark_p}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l286 lab=y1}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 420 2560 0 1 {name=l288 lab=vdd}
C {asap7/pfet.sym} 600 2560 0 0 {name=N73 model=pmos_lvt nfin=1 reason="pin rate only"}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l289 lab=mark}
C {devices/lab_pin.sym} 580 2560 0 0 {name=l290 lab=y2}
C {devices/lab_pin.sym} 620 2590 0 1 {name=l291 lab=mark_p}
C {devices/lab_pin.sym} 620 2560 0 1 {name=l292 lab=vdd}
C {asap7/nfet.sym} 800 2560 0 0 {name=N74 model=nmos_lvt nfin=1 reason="pin rate only"}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l293 lab=mark}
C {devices/lab_pin.sym} 780 2560 0 0 {name=l294 lab=y1}
C {devices/lab_pin.sym} 820 2590 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 820 2560 0 1 {name=l296 lab=vss}
C {asap7/nfet.sym} 1000 2560 0 0 {name=N75 model=nmos_lvt nfin=1 reason="pin rate only"}
C {devices/lab_pin.sym} 1020 2530 0 1 {name=l297 lab=mark}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l298 lab=y2}
C {devices/lab_pin.sym} 1020 2590 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 1020 2560 0 1 {name=l300 lab=vss}
C {asap7/pfet.sym} 1200 2560 0 0 {name=N76 model=pmos_lvt nfin=1 reason="mc settles within a pin period"}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l301 lab=mcn}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l302 lab=s}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l304 lab=vdd}
C {asap7/pfet.sym} 1400 2560 0 0 {name=N77 model=pmos_lvt nfin=1 reason="mc settles within a pin period"}
C {devices/lab_pin.sym} 1420 2530 0 1 {name=l305 lab=mcn}
C {devices/lab_pin.sym} 1380 2560 0 0 {name=l306 lab=mark}
C {devices/lab_pin.sym} 1420 2590 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1420 2560 0 1 {name=l308 lab=vdd}
C {asap7/nfet.sym} 0 2720 0 0 {name=N78 model=nmos_lvt nfin=1 reason="mc settles within a pin period"}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l309 lab=mcn}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l310 lab=s}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l311 lab=mc_n}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l312 lab=vss}
C {asap7/nfet.sym} 200 2720 0 0 {name=N79 model=nmos_lvt nfin=1 reason="mc settles within a pin period"}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l313 lab=mc_n}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l314 lab=mark}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l316 lab=vss}
C {asap7/pfet.sym} 400 2720 0 0 {name=N80 model=pmos_lvt nfin=1 reason="one prescaler gate pair"}
C {devices/lab_pin.sym} 420 2690 0 1 {name=l317 lab=mc}
C {devices/lab_pin.sym} 380 2720 0 0 {name=l318 lab=mcn}
C {devices/lab_pin.sym} 420 2750 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 420 2720 0 1 {name=l320 lab=vdd}
C {asap7/nfet.sym} 600 2720 0 0 {name=N81 model=nmos_lvt nfin=1 reason="one prescaler gate pair"}
C {devices/lab_pin.sym} 620 2690 0 1 {name=l321 lab=mc}
C {devices/lab_pin.sym} 580 2720 0 0 {name=l322 lab=mcn}
C {devices/lab_pin.sym} 620 2750 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 620 2720 0 1 {name=l324 lab=vss}
T {retimer} 0 2840 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2920 0 0 {name=N82 model=pmos_slvt nfin=2 reason="drives four retimer gates"}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l325 lab=clkn}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l326 lab=clk}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l328 lab=vdd}
C {asap7/nfet.sym} 200 2920 0 0 {name=N83 model=nmos_slvt nfin=2 reason="drives four retimer gates"}
C {devices/lab_pin.sym} 220 2890 0 1 {name=l329 lab=clkn}
C {devices/lab_pin.sym} 180 2920 0 0 {name=l330 lab=clk}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 220 2920 0 1 {name=l332 lab=vss}
C {asap7/pfet.sym} 400 2920 0 0 {name=N84 model=pmos_slvt nfin=2 reason="half-period setup at 5 GHz ss"}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l333 lab=r_p}
C {devices/lab_pin.sym} 380 2920 0 0 {name=l334 lab=y1}
C {devices/lab_pin.sym} 420 2950 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 420 2920 0 1 {name=l336 lab=vdd}
C {asap7/pfet.sym} 600 2920 0 0 {name=N85 model=pmos_slvt nfin=2 reason="half-period setup at 5 GHz ss"}
C {devices/lab_pin.sym} 620 2890 0 1 {name=l337 lab=r_s1}
C {devices/lab_pin.sym} 580 2920 0 0 {name=l338 lab=clkn}
C {devices/lab_pin.sym} 620 2950 0 1 {name=l339 lab=r_p}
C {devices/lab_pin.sym} 620 2920 0 1 {name=l340 lab=vdd}
C {asap7/nfet.sym} 800 2920 0 0 {name=N86 model=nmos_slvt nfin=2 reason="half-period setup at 5 GHz ss"}
C {devices/lab_pin.sym} 820 2890 0 1 {name=l341 lab=r_s1}
C {devices/lab_pin.sym} 780 2920 0 0 {name=l342 lab=y1}
C {devices/lab_pin.sym} 820 2950 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 820 2920 0 1 {name=l344 lab=vss}
C {asap7/pfet.sym} 1000 2920 0 0 {name=N87 model=pmos_slvt nfin=2 reason="precharge within half a period"}
C {devices/lab_pin.sym} 1020 2890 0 1 {name=l345 lab=r_s2}
C {devices/lab_pin.sym} 980 2920 0 0 {name=l346 lab=clkn}
C {devices/lab_pin.sym} 1020 2950 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1020 2920 0 1 {name=l348 lab=vdd}
C {asap7/nfet.sym} 1200 2920 0 0 {name=N88 model=nmos_slvt nfin=2 reason="series pair at clock rate"}
C {devices/lab_pin.sym} 1220 2890 0 1 {name=l349 lab=r_s2}
C {devices/lab_pin.sym} 1180 2920 0 0 {name=l350 lab=r_s1}
C {devices/lab_pin.sym} 1220 2950 0 1 {name=l351 lab=r_t2}
C {devices/lab_pin.sym} 1220 2920 0 1 {name=l352 lab=vss}
C {asap7/nfet.sym} 1400 2920 0 0 {name=N89 model=nmos_slvt nfin=2 reason="series pair at clock rate"}
C {devices/lab_pin.sym} 1420 2890 0 1 {name=l353 lab=r_t2}
C {devices/lab_pin.sym} 1380 2920 0 0 {name=l354 lab=clkn}
C {devices/lab_pin.sym} 1420 2950 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1420 2920 0 1 {name=l356 lab=vss}
C {asap7/pfet.sym} 0 3080 0 0 {name=N90 model=pmos_slvt nfin=2 reason="drives the output inverter"}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l357 lab=divn}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l358 lab=r_s2}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l360 lab=vdd}
C {asap7/nfet.sym} 200 3080 0 0 {name=N91 model=nmos_slvt nfin=2 reason="series pair at clock rate"}
C {devices/lab_pin.sym} 220 3050 0 1 {name=l361 lab=divn}
C {devices/lab_pin.sym} 180 3080 0 0 {name=l362 lab=clkn}
C {devices/lab_pin.sym} 220 3110 0 1 {name=l363 lab=r_t3}
C {devices/lab_pin.sym} 220 3080 0 1 {name=l364 lab=vss}
C {asap7/nfet.sym} 400 3080 0 0 {name=N92 model=nmos_slvt nfin=2 reason="series pair at clock rate"}
C {devices/lab_pin.sym} 420 3050 0 1 {name=l365 lab=r_t3}
C {devices/lab_pin.sym} 380 3080 0 0 {name=l366 lab=r_s2}
C {devices/lab_pin.sym} 420 3110 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 420 3080 0 1 {name=l368 lab=vss}
C {asap7/pfet.sym} 600 3080 0 0 {name=N93 model=pmos_slvt nfin=3 reason="drives detector and logic buffer"}
C {devices/lab_pin.sym} 620 3050 0 1 {name=l369 lab=div}
C {devices/lab_pin.sym} 580 3080 0 0 {name=l370 lab=divn}
C {devices/lab_pin.sym} 620 3110 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 620 3080 0 1 {name=l372 lab=vdd}
C {asap7/nfet.sym} 800 3080 0 0 {name=N94 model=nmos_slvt nfin=3 reason="drives detector and logic buffer"}
C {devices/lab_pin.sym} 820 3050 0 1 {name=l373 lab=div}
C {devices/lab_pin.sym} 780 3080 0 0 {name=l374 lab=divn}
C {devices/lab_pin.sym} 820 3110 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 820 3080 0 1 {name=l376 lab=vss}
T {wire load} 0 3200 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 3280 0 0 {name=C1 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 3250 0 1 {name=l377 lab=c1_c}
C {devices/lab_pin.sym} 0 3310 0 1 {name=l378 lab=vss}
C {asap7/cap.sym} 200 3280 0 0 {name=C2 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 3250 0 1 {name=l379 lab=c1_k}
C {devices/lab_pin.sym} 200 3310 0 1 {name=l380 lab=vss}
C {asap7/cap.sym} 400 3280 0 0 {name=C3 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 3250 0 1 {name=l381 lab=c1_m}
C {devices/lab_pin.sym} 400 3310 0 1 {name=l382 lab=vss}
C {asap7/cap.sym} 600 3280 0 0 {name=C4 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 3250 0 1 {name=l383 lab=c1_n}
C {devices/lab_pin.sym} 600 3310 0 1 {name=l384 lab=vss}
C {asap7/cap.sym} 800 3280 0 0 {name=C5 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 3250 0 1 {name=l385 lab=c1_o}
C {devices/lab_pin.sym} 800 3310 0 1 {name=l386 lab=vss}
C {asap7/cap.sym} 1000 3280 0 0 {name=C6 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 3250 0 1 {name=l387 lab=c1_s1}
C {devices/lab_pin.sym} 1000 3310 0 1 {name=l388 lab=vss}
C {asap7/cap.sym} 1200 3280 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 3250 0 1 {name=l389 lab=c1_s2}
C {devices/lab_pin.sym} 1200 3310 0 1 {name=l390 lab=vss}
C {asap7/cap.sym} 1400 3280 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 3250 0 1 {name=l391 lab=c1_t2}
C {devices/lab_pin.sym} 1400 3310 0 1 {name=l392 lab=vss}
C {asap7/cap.sym} 0 3440 0 0 {name=C9 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 3410 0 1 {name=l393 lab=c1_t3}
C {devices/lab_pin.sym} 0 3470 0 1 {name=l394 lab=vss}
C {asap7/cap.sym} 200 3440 0 0 {name=C10 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 3410 0 1 {name=l395 lab=c2_p}
C {devices/lab_pin.sym} 200 3470 0 1 {name=l396 lab=vss}
C {asap7/cap.sym} 400 3440 0 0 {name=C11 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 3410 0 1 {name=l397 lab=c2_s1}
C {devices/lab_pin.sym} 400 3470 0 1 {name=l398 lab=vss}
C {asap7/cap.sym} 600 3440 0 0 {name=C12 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 3410 0 1 {name=l399 lab=c2_s2}
C {devices/lab_pin.sym} 600 3470 0 1 {name=l400 lab=vss}
C {asap7/cap.sym} 800 3440 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 3410 0 1 {name=l401 lab=c2_t2}
C {devices/lab_pin.sym} 800 3470 0 1 {name=l402 lab=vss}
C {asap7/cap.sym} 1000 3440 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 3410 0 1 {name=l403 lab=c2_t3}
C {devices/lab_pin.sym} 1000 3470 0 1 {name=l404 lab=vss}
C {asap7/cap.sym} 1200 3440 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 3410 0 1 {name=l405 lab=c3_p}
C {devices/lab_pin.sym} 1200 3470 0 1 {name=l406 lab=vss}
C {asap7/cap.sym} 1400 3440 0 0 {name=C16 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 3410 0 1 {name=l407 lab=c3_s1}
C {devices/lab_pin.sym} 1400 3470 0 1 {name=l408 lab=vss}
C {asap7/cap.sym} 0 3600 0 0 {name=C17 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l409 lab=c3_s2}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l410 lab=vss}
C {asap7/cap.sym} 200 3600 0 0 {name=C18 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 3570 0 1 {name=l411 lab=c3_t2}
C {devices/lab_pin.sym} 200 3630 0 1 {name=l412 lab=vss}
C {asap7/cap.sym} 400 3600 0 0 {name=C19 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 3570 0 1 {name=l413 lab=c3_t3}
C {devices/lab_pin.sym} 400 3630 0 1 {name=l414 lab=vss}
C {asap7/cap.sym} 600 3600 0 0 {name=C20 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 3570 0 1 {name=l415 lab=c4_p}
C {devices/lab_pin.sym} 600 3630 0 1 {name=l416 lab=vss}
C {asap7/cap.sym} 800 3600 0 0 {name=C21 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 3570 0 1 {name=l417 lab=c4_s1}
C {devices/lab_pin.sym} 800 3630 0 1 {name=l418 lab=vss}
C {asap7/cap.sym} 1000 3600 0 0 {name=C22 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 3570 0 1 {name=l419 lab=c4_s2}
C {devices/lab_pin.sym} 1000 3630 0 1 {name=l420 lab=vss}
C {asap7/cap.sym} 1200 3600 0 0 {name=C23 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 3570 0 1 {name=l421 lab=c4_t2}
C {devices/lab_pin.sym} 1200 3630 0 1 {name=l422 lab=vss}
C {asap7/cap.sym} 1400 3600 0 0 {name=C24 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 3570 0 1 {name=l423 lab=c4_t3}
C {devices/lab_pin.sym} 1400 3630 0 1 {name=l424 lab=vss}
C {asap7/cap.sym} 0 3760 0 0 {name=C25 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 3730 0 1 {name=l425 lab=c5_p}
C {devices/lab_pin.sym} 0 3790 0 1 {name=l426 lab=vss}
C {asap7/cap.sym} 200 3760 0 0 {name=C26 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 3730 0 1 {name=l427 lab=c5_s1}
C {devices/lab_pin.sym} 200 3790 0 1 {name=l428 lab=vss}
C {asap7/cap.sym} 400 3760 0 0 {name=C27 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 3730 0 1 {name=l429 lab=c5_s2}
C {devices/lab_pin.sym} 400 3790 0 1 {name=l430 lab=vss}
C {asap7/cap.sym} 600 3760 0 0 {name=C28 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 3730 0 1 {name=l431 lab=c5_t2}
C {devices/lab_pin.sym} 600 3790 0 1 {name=l432 lab=vss}
C {asap7/cap.sym} 800 3760 0 0 {name=C29 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 3730 0 1 {name=l433 lab=c5_t3}
C {devices/lab_pin.sym} 800 3790 0 1 {name=l434 lab=vss}
C {asap7/cap.sym} 1000 3760 0 0 {name=C30 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 3730 0 1 {name=l435 lab=clkn}
C {devices/lab_pin.sym} 1000 3790 0 1 {name=l436 lab=vss}
C {asap7/cap.sym} 1200 3760 0 0 {name=C31 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 3730 0 1 {name=l437 lab=divn}
C {devices/lab_pin.sym} 1200 3790 0 1 {name=l438 lab=vss}
C {asap7/cap.sym} 1400 3760 0 0 {name=C32 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 3730 0 1 {name=l439 lab=mark}
C {devices/lab_pin.sym} 1400 3790 0 1 {name=l440 lab=vss}
C {asap7/cap.sym} 0 3920 0 0 {name=C33 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 3890 0 1 {name=l441 lab=mark_p}
C {devices/lab_pin.sym} 0 3950 0 1 {name=l442 lab=vss}
C {asap7/cap.sym} 200 3920 0 0 {name=C34 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 3890 0 1 {name=l443 lab=mc_n}
C {devices/lab_pin.sym} 200 3950 0 1 {name=l444 lab=vss}
C {asap7/cap.sym} 400 3920 0 0 {name=C35 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 3890 0 1 {name=l445 lab=mcn}
C {devices/lab_pin.sym} 400 3950 0 1 {name=l446 lab=vss}
C {asap7/cap.sym} 600 3920 0 0 {name=C36 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 3890 0 1 {name=l447 lab=p0n}
C {devices/lab_pin.sym} 600 3950 0 1 {name=l448 lab=vss}
C {asap7/cap.sym} 800 3920 0 0 {name=C37 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 3890 0 1 {name=l449 lab=p3n}
C {devices/lab_pin.sym} 800 3950 0 1 {name=l450 lab=vss}
C {asap7/cap.sym} 1000 3920 0 0 {name=C38 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 3890 0 1 {name=l451 lab=q4}
C {devices/lab_pin.sym} 1000 3950 0 1 {name=l452 lab=vss}
C {asap7/cap.sym} 1200 3920 0 0 {name=C39 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 3890 0 1 {name=l453 lab=r_p}
C {devices/lab_pin.sym} 1200 3950 0 1 {name=l454 lab=vss}
C {asap7/cap.sym} 1400 3920 0 0 {name=C40 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 3890 0 1 {name=l455 lab=r_s1}
C {devices/lab_pin.sym} 1400 3950 0 1 {name=l456 lab=vss}
C {asap7/cap.sym} 0 4080 0 0 {name=C41 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 4050 0 1 {name=l457 lab=r_s2}
C {devices/lab_pin.sym} 0 4110 0 1 {name=l458 lab=vss}
C {asap7/cap.sym} 200 4080 0 0 {name=C42 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 4050 0 1 {name=l459 lab=r_t2}
C {devices/lab_pin.sym} 200 4110 0 1 {name=l460 lab=vss}
C {asap7/cap.sym} 400 4080 0 0 {name=C43 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 4050 0 1 {name=l461 lab=r_t3}
C {devices/lab_pin.sym} 400 4110 0 1 {name=l462 lab=vss}
C {asap7/cap.sym} 600 4080 0 0 {name=C44 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 4050 0 1 {name=l463 lab=tapa}
C {devices/lab_pin.sym} 600 4110 0 1 {name=l464 lab=vss}
C {asap7/cap.sym} 800 4080 0 0 {name=C45 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 4050 0 1 {name=l465 lab=tapb}
C {devices/lab_pin.sym} 800 4110 0 1 {name=l466 lab=vss}
C {asap7/cap.sym} 1000 4080 0 0 {name=C46 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 4050 0 1 {name=l467 lab=tapx}
C {devices/lab_pin.sym} 1000 4110 0 1 {name=l468 lab=vss}
C {asap7/cap.sym} 1200 4080 0 0 {name=C47 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 4050 0 1 {name=l469 lab=y1}
C {devices/lab_pin.sym} 1200 4110 0 1 {name=l470 lab=vss}
C {asap7/cap.sym} 1400 4080 0 0 {name=C48 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 4050 0 1 {name=l471 lab=y2}
C {devices/lab_pin.sym} 1400 4110 0 1 {name=l472 lab=vss}
C {asap7/cap.sym} 0 4240 0 0 {name=C49 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 4210 0 1 {name=l473 lab=y3}
C {devices/lab_pin.sym} 0 4270 0 1 {name=l474 lab=vss}
C {asap7/cap.sym} 200 4240 0 0 {name=C50 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 4210 0 1 {name=l475 lab=y4}
C {devices/lab_pin.sym} 200 4270 0 1 {name=l476 lab=vss}
C {asap7/cap.sym} 400 4240 0 0 {name=C51 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 4210 0 1 {name=l477 lab=y5}
C {devices/lab_pin.sym} 400 4270 0 1 {name=l478 lab=vss}
