v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2/3 prescaler} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=mc}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {state a, next a = NOR(a, b)} 0 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=3 reason="three in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt nfin=3 reason="three in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=a_q}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=a_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt nfin=3 reason="three in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=a_s1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=a_q}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_slvt nfin=2 reason="parallel pull-down, fast enough"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=a_s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_slvt nfin=2 reason="parallel pull-down, fast enough"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=a_s1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt nfin=2 reason="precharge within half a period"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=a_s2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt nfin=2 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=a_s2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=a_s1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=a_t2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_slvt nfin=2 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=a_t2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 160 0 0 {name=N9 model=pmos_slvt nfin=3 reason="drives three gates"}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 lab=a}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=a_s2}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 200 160 0 0 {name=N10 model=nmos_slvt nfin=2 reason="two in series, holds a low"}
C {devices/lab_pin.sym} 220 130 0 1 {name=l37 lab=a}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 220 190 0 1 {name=l39 lab=a_t3}
C {devices/lab_pin.sym} 220 160 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 400 160 0 0 {name=N11 model=nmos_slvt nfin=2 reason="two in series, holds a low"}
C {devices/lab_pin.sym} 420 130 0 1 {name=l41 lab=a_t3}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=a_s2}
C {devices/lab_pin.sym} 420 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l44 lab=vss}
T {state b, next b = a and mc} 0 280 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 360 0 0 {name=N12 model=pmos_slvt nfin=2 reason="parallel pull-up"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l45 lab=b_p}
C {devices/lab_pin.sym} -20 360 0 0 {name=l46 lab=a}
C {devices/lab_pin.sym} 20 390 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l48 lab=vdd}
C {asap7/pfet.sym} 200 360 0 0 {name=N13 model=pmos_slvt nfin=2 reason="parallel pull-up"}
C {devices/lab_pin.sym} 220 330 0 1 {name=l49 lab=b_p}
C {devices/lab_pin.sym} 180 360 0 0 {name=l50 lab=mc}
C {devices/lab_pin.sym} 220 390 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 360 0 1 {name=l52 lab=vdd}
C {asap7/pfet.sym} 400 360 0 0 {name=N14 model=pmos_slvt nfin=2 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 420 330 0 1 {name=l53 lab=b_s1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 420 390 0 1 {name=l55 lab=b_p}
C {devices/lab_pin.sym} 420 360 0 1 {name=l56 lab=vdd}
C {asap7/nfet.sym} 600 360 0 0 {name=N15 model=nmos_slvt nfin=3 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 620 330 0 1 {name=l57 lab=b_s1}
C {devices/lab_pin.sym} 580 360 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 620 390 0 1 {name=l59 lab=b_n}
C {devices/lab_pin.sym} 620 360 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 800 360 0 0 {name=N16 model=nmos_slvt nfin=3 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 820 330 0 1 {name=l61 lab=b_n}
C {devices/lab_pin.sym} 780 360 0 0 {name=l62 lab=mc}
C {devices/lab_pin.sym} 820 390 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l64 lab=vss}
C {asap7/pfet.sym} 1000 360 0 0 {name=N17 model=pmos_slvt nfin=2 reason="precharge within half a period"}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l65 lab=b_s2}
C {devices/lab_pin.sym} 980 360 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1200 360 0 0 {name=N18 model=nmos_slvt nfin=2 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l69 lab=b_s2}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l70 lab=b_s1}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l71 lab=b_t2}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 1400 360 0 0 {name=N19 model=nmos_slvt nfin=2 reason="two in series, 5 GHz at ss"}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l73 lab=b_t2}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l76 lab=vss}
C {asap7/pfet.sym} 0 520 0 0 {name=N20 model=pmos_slvt nfin=2 reason="light load, one inverter"}
C {devices/lab_pin.sym} 20 490 0 1 {name=l77 lab=bn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l78 lab=b_s2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l80 lab=vdd}
C {asap7/nfet.sym} 200 520 0 0 {name=N21 model=nmos_slvt nfin=2 reason="two in series, light load"}
C {devices/lab_pin.sym} 220 490 0 1 {name=l81 lab=bn}
C {devices/lab_pin.sym} 180 520 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 220 550 0 1 {name=l83 lab=b_t3}
C {devices/lab_pin.sym} 220 520 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 400 520 0 0 {name=N22 model=nmos_slvt nfin=2 reason="two in series, light load"}
C {devices/lab_pin.sym} 420 490 0 1 {name=l85 lab=b_t3}
C {devices/lab_pin.sym} 380 520 0 0 {name=l86 lab=b_s2}
C {devices/lab_pin.sym} 420 550 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 520 0 1 {name=l88 lab=vss}
T {inversion and output} 0 640 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 720 0 0 {name=N23 model=pmos_slvt nfin=2 reason="drives one gate pair"}
C {devices/lab_pin.sym} 20 690 0 1 {name=l89 lab=b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l90 lab=bn}
C {devices/lab_pin.sym} 20 750 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l92 lab=vdd}
C {asap7/nfet.sym} 200 720 0 0 {name=N24 model=nmos_slvt nfin=2 reason="drives one gate pair"}
C {devices/lab_pin.sym} 220 690 0 1 {name=l93 lab=b}
C {devices/lab_pin.sym} 180 720 0 0 {name=l94 lab=bn}
C {devices/lab_pin.sym} 220 750 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 220 720 0 1 {name=l96 lab=vss}
C {asap7/pfet.sym} 400 720 0 0 {name=N25 model=pmos_slvt nfin=4 reason="drives five counter flops"}
C {devices/lab_pin.sym} 420 690 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 380 720 0 0 {name=l98 lab=a}
C {devices/lab_pin.sym} 420 750 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 420 720 0 1 {name=l100 lab=vdd}
C {asap7/nfet.sym} 600 720 0 0 {name=N26 model=nmos_slvt nfin=4 reason="drives five counter flops"}
C {devices/lab_pin.sym} 620 690 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 580 720 0 0 {name=l102 lab=a}
C {devices/lab_pin.sym} 620 750 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 720 0 1 {name=l104 lab=vss}
T {wire load} 0 840 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 920 0 0 {name=C1 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 890 0 1 {name=l105 lab=a}
C {devices/lab_pin.sym} 0 950 0 1 {name=l106 lab=vss}
C {asap7/cap.sym} 200 920 0 0 {name=C2 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 890 0 1 {name=l107 lab=a_s1}
C {devices/lab_pin.sym} 200 950 0 1 {name=l108 lab=vss}
C {asap7/cap.sym} 400 920 0 0 {name=C3 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 890 0 1 {name=l109 lab=a_p}
C {devices/lab_pin.sym} 400 950 0 1 {name=l110 lab=vss}
C {asap7/cap.sym} 600 920 0 0 {name=C4 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 890 0 1 {name=l111 lab=a_q}
C {devices/lab_pin.sym} 600 950 0 1 {name=l112 lab=vss}
C {asap7/cap.sym} 800 920 0 0 {name=C5 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 890 0 1 {name=l113 lab=a_s2}
C {devices/lab_pin.sym} 800 950 0 1 {name=l114 lab=vss}
C {asap7/cap.sym} 1000 920 0 0 {name=C6 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 890 0 1 {name=l115 lab=a_t2}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l116 lab=vss}
C {asap7/cap.sym} 1200 920 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l117 lab=a_t3}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l118 lab=vss}
C {asap7/cap.sym} 1400 920 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 890 0 1 {name=l119 lab=b}
C {devices/lab_pin.sym} 1400 950 0 1 {name=l120 lab=vss}
C {asap7/cap.sym} 0 1080 0 0 {name=C9 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l121 lab=bn}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l122 lab=vss}
C {asap7/cap.sym} 200 1080 0 0 {name=C10 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l123 lab=b_s1}
C {devices/lab_pin.sym} 200 1110 0 1 {name=l124 lab=vss}
C {asap7/cap.sym} 400 1080 0 0 {name=C11 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1050 0 1 {name=l125 lab=b_p}
C {devices/lab_pin.sym} 400 1110 0 1 {name=l126 lab=vss}
C {asap7/cap.sym} 600 1080 0 0 {name=C12 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l127 lab=b_n}
C {devices/lab_pin.sym} 600 1110 0 1 {name=l128 lab=vss}
C {asap7/cap.sym} 800 1080 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l129 lab=b_s2}
C {devices/lab_pin.sym} 800 1110 0 1 {name=l130 lab=vss}
C {asap7/cap.sym} 1000 1080 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1050 0 1 {name=l131 lab=b_t2}
C {devices/lab_pin.sym} 1000 1110 0 1 {name=l132 lab=vss}
C {asap7/cap.sym} 1200 1080 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1050 0 1 {name=l133 lab=b_t3}
C {devices/lab_pin.sym} 1200 1110 0 1 {name=l134 lab=vss}
