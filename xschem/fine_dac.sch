v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine current DAC} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=un0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=un1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=un2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=un3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=un4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=un5}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=un6}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=un7}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=un8}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=un9}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=un10}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=un11}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=un12}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=un13}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=un14}
C {devices/ipin.sym} -200 600 0 0 {name=p16 lab=ln0}
C {devices/ipin.sym} -200 640 0 0 {name=p17 lab=ln1}
C {devices/ipin.sym} -200 680 0 0 {name=p18 lab=ln2}
C {devices/ipin.sym} -200 720 0 0 {name=p19 lab=ln3}
C {devices/ipin.sym} -200 760 0 0 {name=p20 lab=ln4}
C {devices/ipin.sym} -200 800 0 0 {name=p21 lab=ln5}
C {devices/ipin.sym} -200 840 0 0 {name=p22 lab=pref}
C {devices/ipin.sym} -200 880 0 0 {name=p23 lab=en}
C {devices/ipin.sym} -200 900 0 0 {name=p27 lab=fallback}
C {devices/opin.sym} -200 920 0 0 {name=p24 lab=nbias}
C {devices/opin.sym} -200 940 0 0 {name=p28 lab=nbias_fb}
C {devices/iopin.sym} -200 960 0 0 {name=p25 lab=vdd}
C {devices/iopin.sym} -200 1000 0 0 {name=p26 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=24 reason="6 Iref, 120 uA into the nbias diode"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt nfin=12 reason="mirror input, 1/10.7 of a cell tail in both modes"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt nfin=1 reason="Iref / 4 for the scaled reference"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=scale}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt nfin=480 reason="one fin of it sets the LSB, 9 % fine range"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=scale}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=scale}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt nfin=1 reason="inverter, minimum"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=enable_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt nfin=1 reason="inverter, minimum"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=enable_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt nfin=16 reason="holds nbias under 50 mV even if N1 stays on"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=enable_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=un0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=unary0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 0 160 0 0 {name=N9 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 lab=unary0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=scale}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 200 160 0 0 {name=N10 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 220 130 0 1 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=un1}
C {devices/lab_pin.sym} 220 190 0 1 {name=l39 lab=unary1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 400 160 0 0 {name=N11 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 420 130 0 1 {name=l41 lab=unary1}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=scale}
C {devices/lab_pin.sym} 420 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l44 lab=vss}
C {asap7/nfet.sym} 600 160 0 0 {name=N12 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 620 130 0 1 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=un2}
C {devices/lab_pin.sym} 620 190 0 1 {name=l47 lab=unary2}
C {devices/lab_pin.sym} 620 160 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 800 160 0 0 {name=N13 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 820 130 0 1 {name=l49 lab=unary2}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 lab=scale}
C {devices/lab_pin.sym} 820 190 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 160 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 1000 160 0 0 {name=N14 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 980 160 0 0 {name=l54 lab=un3}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l55 lab=unary3}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 1200 160 0 0 {name=N15 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l57 lab=unary3}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 lab=scale}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 1400 160 0 0 {name=N16 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l61 lab=nbias}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l62 lab=un4}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l63 lab=unary4}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l64 lab=vss}
C {asap7/nfet.sym} 0 320 0 0 {name=N17 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 20 290 0 1 {name=l65 lab=unary4}
C {devices/lab_pin.sym} -20 320 0 0 {name=l66 lab=scale}
C {devices/lab_pin.sym} 20 350 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 200 320 0 0 {name=N18 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 220 290 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 180 320 0 0 {name=l70 lab=un5}
C {devices/lab_pin.sym} 220 350 0 1 {name=l71 lab=unary5}
C {devices/lab_pin.sym} 220 320 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 400 320 0 0 {name=N19 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 420 290 0 1 {name=l73 lab=unary5}
C {devices/lab_pin.sym} 380 320 0 0 {name=l74 lab=scale}
C {devices/lab_pin.sym} 420 350 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 320 0 1 {name=l76 lab=vss}
C {asap7/nfet.sym} 600 320 0 0 {name=N20 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 620 290 0 1 {name=l77 lab=nbias}
C {devices/lab_pin.sym} 580 320 0 0 {name=l78 lab=un6}
C {devices/lab_pin.sym} 620 350 0 1 {name=l79 lab=unary6}
C {devices/lab_pin.sym} 620 320 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 800 320 0 0 {name=N21 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 820 290 0 1 {name=l81 lab=unary6}
C {devices/lab_pin.sym} 780 320 0 0 {name=l82 lab=scale}
C {devices/lab_pin.sym} 820 350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 320 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 1000 320 0 0 {name=N22 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l85 lab=nbias}
C {devices/lab_pin.sym} 980 320 0 0 {name=l86 lab=un7}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l87 lab=unary7}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 1200 320 0 0 {name=N23 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l89 lab=unary7}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l90 lab=scale}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 1400 320 0 0 {name=N24 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l93 lab=nbias}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l94 lab=un8}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l95 lab=unary8}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 0 480 0 0 {name=N25 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 20 450 0 1 {name=l97 lab=unary8}
C {devices/lab_pin.sym} -20 480 0 0 {name=l98 lab=scale}
C {devices/lab_pin.sym} 20 510 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 200 480 0 0 {name=N26 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 220 450 0 1 {name=l101 lab=nbias}
C {devices/lab_pin.sym} 180 480 0 0 {name=l102 lab=un9}
C {devices/lab_pin.sym} 220 510 0 1 {name=l103 lab=unary9}
C {devices/lab_pin.sym} 220 480 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 400 480 0 0 {name=N27 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 420 450 0 1 {name=l105 lab=unary9}
C {devices/lab_pin.sym} 380 480 0 0 {name=l106 lab=scale}
C {devices/lab_pin.sym} 420 510 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 480 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 600 480 0 0 {name=N28 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 620 450 0 1 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 580 480 0 0 {name=l110 lab=un10}
C {devices/lab_pin.sym} 620 510 0 1 {name=l111 lab=unary10}
C {devices/lab_pin.sym} 620 480 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 800 480 0 0 {name=N29 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 820 450 0 1 {name=l113 lab=unary10}
C {devices/lab_pin.sym} 780 480 0 0 {name=l114 lab=scale}
C {devices/lab_pin.sym} 820 510 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 1000 480 0 0 {name=N30 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l117 lab=nbias}
C {devices/lab_pin.sym} 980 480 0 0 {name=l118 lab=un11}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l119 lab=unary11}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 1200 480 0 0 {name=N31 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l121 lab=unary11}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l122 lab=scale}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l124 lab=vss}
C {asap7/nfet.sym} 1400 480 0 0 {name=N32 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l125 lab=nbias}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l126 lab=un12}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l127 lab=unary12}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} 0 640 0 0 {name=N33 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 20 610 0 1 {name=l129 lab=unary12}
C {devices/lab_pin.sym} -20 640 0 0 {name=l130 lab=scale}
C {devices/lab_pin.sym} 20 670 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 200 640 0 0 {name=N34 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 220 610 0 1 {name=l133 lab=nbias}
C {devices/lab_pin.sym} 180 640 0 0 {name=l134 lab=un13}
C {devices/lab_pin.sym} 220 670 0 1 {name=l135 lab=unary13}
C {devices/lab_pin.sym} 220 640 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 400 640 0 0 {name=N35 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 420 610 0 1 {name=l137 lab=unary13}
C {devices/lab_pin.sym} 380 640 0 0 {name=l138 lab=scale}
C {devices/lab_pin.sym} 420 670 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 420 640 0 1 {name=l140 lab=vss}
C {asap7/nfet.sym} 600 640 0 0 {name=N36 model=nmos_rvt nfin=4 reason="rvt for low leakage, 4 fins for a small drop"}
C {devices/lab_pin.sym} 620 610 0 1 {name=l141 lab=nbias}
C {devices/lab_pin.sym} 580 640 0 0 {name=l142 lab=un14}
C {devices/lab_pin.sym} 620 670 0 1 {name=l143 lab=unary14}
C {devices/lab_pin.sym} 620 640 0 1 {name=l144 lab=vss}
C {asap7/nfet.sym} 800 640 0 0 {name=N37 model=nmos_lvt nfin=64 reason="64 LSB"}
C {devices/lab_pin.sym} 820 610 0 1 {name=l145 lab=unary14}
C {devices/lab_pin.sym} 780 640 0 0 {name=l146 lab=scale}
C {devices/lab_pin.sym} 820 670 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l148 lab=vss}
C {asap7/nfet.sym} 1000 640 0 0 {name=N38 model=nmos_rvt nfin=1 reason="rvt for low leakage"}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 980 640 0 0 {name=l150 lab=ln0}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l151 lab=binary0}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l152 lab=vss}
C {asap7/nfet.sym} 1200 640 0 0 {name=N39 model=nmos_lvt nfin=1 reason="1 LSB"}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l153 lab=binary0}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l154 lab=scale}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l156 lab=vss}
C {asap7/nfet.sym} 1400 640 0 0 {name=N40 model=nmos_rvt nfin=1 reason="rvt for low leakage"}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l157 lab=nbias}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l158 lab=ln1}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l159 lab=binary1}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l160 lab=vss}
C {asap7/nfet.sym} 0 800 0 0 {name=N41 model=nmos_lvt nfin=2 reason="2 LSB"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l161 lab=binary1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 lab=scale}
C {devices/lab_pin.sym} 20 830 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l164 lab=vss}
C {asap7/nfet.sym} 200 800 0 0 {name=N42 model=nmos_rvt nfin=1 reason="rvt for low leakage"}
C {devices/lab_pin.sym} 220 770 0 1 {name=l165 lab=nbias}
C {devices/lab_pin.sym} 180 800 0 0 {name=l166 lab=ln2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l167 lab=binary2}
C {devices/lab_pin.sym} 220 800 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 400 800 0 0 {name=N43 model=nmos_lvt nfin=4 reason="4 LSB"}
C {devices/lab_pin.sym} 420 770 0 1 {name=l169 lab=binary2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l170 lab=scale}
C {devices/lab_pin.sym} 420 830 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l172 lab=vss}
C {asap7/nfet.sym} 600 800 0 0 {name=N44 model=nmos_rvt nfin=1 reason="rvt for low leakage"}
C {devices/lab_pin.sym} 620 770 0 1 {name=l173 lab=nbias}
C {devices/lab_pin.sym} 580 800 0 0 {name=l174 lab=ln3}
C {devices/lab_pin.sym} 620 830 0 1 {name=l175 lab=binary3}
C {devices/lab_pin.sym} 620 800 0 1 {name=l176 lab=vss}
C {asap7/nfet.sym} 800 800 0 0 {name=N45 model=nmos_lvt nfin=8 reason="8 LSB"}
C {devices/lab_pin.sym} 820 770 0 1 {name=l177 lab=binary3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l178 lab=scale}
C {devices/lab_pin.sym} 820 830 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l180 lab=vss}
C {asap7/nfet.sym} 1000 800 0 0 {name=N46 model=nmos_rvt nfin=1 reason="rvt for low leakage"}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l181 lab=nbias}
C {devices/lab_pin.sym} 980 800 0 0 {name=l182 lab=ln4}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l183 lab=binary4}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l184 lab=vss}
C {asap7/nfet.sym} 1200 800 0 0 {name=N47 model=nmos_lvt nfin=16 reason="16 LSB"}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l185 lab=binary4}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l186 lab=scale}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l188 lab=vss}
C {asap7/nfet.sym} 1400 800 0 0 {name=N48 model=nmos_rvt nfin=2 reason="rvt for low leakage, drop matched to the unary switch"}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l189 lab=nbias}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l190 lab=ln5}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l191 lab=binary5}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l192 lab=vss}
C {asap7/nfet.sym} 0 960 0 0 {name=N49 model=nmos_lvt nfin=32 reason="32 LSB"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l193 lab=binary5}
C {devices/lab_pin.sym} -20 960 0 0 {name=l194 lab=scale}
C {devices/lab_pin.sym} 20 990 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l196 lab=vss}
C {asap7/cap.sym} 200 960 0 0 {name=C1 value="\{500f*cscale\}" reason="holds nbias against ring kickback"}
C {devices/lab_pin.sym} 200 930 0 1 {name=l197 lab=nbias}
C {devices/lab_pin.sym} 200 990 0 1 {name=l198 lab=vss}
T {mode: the tail segments' gate line} 0 -400 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -300 0 0 {name=N50 model=nmos_lvt nfin=8 reason="passes nbias to the segments' gates, about 0.1 ns with their load"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l245 lab=nbias_fb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l246 lab=fallback}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l247 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l248 lab=vss}
C {asap7/nfet.sym} 200 -300 0 0 {name=N51 model=nmos_lvt nfin=2 reason="holds the segments off in reduced swing"}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l249 lab=nbias_fb}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l250 lab=rs_on}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l252 lab=vss}
C {asap7/pfet.sym} 400 -300 0 0 {name=N52 model=pmos_lvt nfin=1 reason="inverter, minimum, static in use"}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l253 lab=rs_on}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l254 lab=fallback}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l256 lab=vdd}
C {asap7/nfet.sym} 600 -300 0 0 {name=N53 model=nmos_lvt nfin=1 reason="inverter, minimum, static in use"}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l257 lab=rs_on}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l258 lab=fallback}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l260 lab=vss}
C {asap7/cap.sym} 1000 -300 0 0 {name=C26 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l263 lab=rs_on}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l264 lab=vss}
T {wire load} 0 1080 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 1160 0 0 {name=C2 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l199 lab=scale}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l200 lab=vss}
C {asap7/cap.sym} 200 1160 0 0 {name=C3 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l201 lab=enable_n}
C {devices/lab_pin.sym} 200 1190 0 1 {name=l202 lab=vss}
C {asap7/cap.sym} 400 1160 0 0 {name=C4 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l203 lab=unary0}
C {devices/lab_pin.sym} 400 1190 0 1 {name=l204 lab=vss}
C {asap7/cap.sym} 600 1160 0 0 {name=C5 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l205 lab=unary1}
C {devices/lab_pin.sym} 600 1190 0 1 {name=l206 lab=vss}
C {asap7/cap.sym} 800 1160 0 0 {name=C6 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l207 lab=unary2}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l208 lab=vss}
C {asap7/cap.sym} 1000 1160 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l209 lab=unary3}
C {devices/lab_pin.sym} 1000 1190 0 1 {name=l210 lab=vss}
C {asap7/cap.sym} 1200 1160 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l211 lab=unary4}
C {devices/lab_pin.sym} 1200 1190 0 1 {name=l212 lab=vss}
C {asap7/cap.sym} 1400 1160 0 0 {name=C9 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l213 lab=unary5}
C {devices/lab_pin.sym} 1400 1190 0 1 {name=l214 lab=vss}
C {asap7/cap.sym} 0 1320 0 0 {name=C10 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l215 lab=unary6}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l216 lab=vss}
C {asap7/cap.sym} 200 1320 0 0 {name=C11 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1290 0 1 {name=l217 lab=unary7}
C {devices/lab_pin.sym} 200 1350 0 1 {name=l218 lab=vss}
C {asap7/cap.sym} 400 1320 0 0 {name=C12 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1290 0 1 {name=l219 lab=unary8}
C {devices/lab_pin.sym} 400 1350 0 1 {name=l220 lab=vss}
C {asap7/cap.sym} 600 1320 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1290 0 1 {name=l221 lab=unary9}
C {devices/lab_pin.sym} 600 1350 0 1 {name=l222 lab=vss}
C {asap7/cap.sym} 800 1320 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l223 lab=unary10}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l224 lab=vss}
C {asap7/cap.sym} 1000 1320 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1290 0 1 {name=l225 lab=unary11}
C {devices/lab_pin.sym} 1000 1350 0 1 {name=l226 lab=vss}
C {asap7/cap.sym} 1200 1320 0 0 {name=C16 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1290 0 1 {name=l227 lab=unary12}
C {devices/lab_pin.sym} 1200 1350 0 1 {name=l228 lab=vss}
C {asap7/cap.sym} 1400 1320 0 0 {name=C17 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 1290 0 1 {name=l229 lab=unary13}
C {devices/lab_pin.sym} 1400 1350 0 1 {name=l230 lab=vss}
C {asap7/cap.sym} 0 1480 0 0 {name=C18 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l231 lab=unary14}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l232 lab=vss}
C {asap7/cap.sym} 200 1480 0 0 {name=C19 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1450 0 1 {name=l233 lab=binary0}
C {devices/lab_pin.sym} 200 1510 0 1 {name=l234 lab=vss}
C {asap7/cap.sym} 400 1480 0 0 {name=C20 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1450 0 1 {name=l235 lab=binary1}
C {devices/lab_pin.sym} 400 1510 0 1 {name=l236 lab=vss}
C {asap7/cap.sym} 600 1480 0 0 {name=C21 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l237 lab=binary2}
C {devices/lab_pin.sym} 600 1510 0 1 {name=l238 lab=vss}
C {asap7/cap.sym} 800 1480 0 0 {name=C22 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1450 0 1 {name=l239 lab=binary3}
C {devices/lab_pin.sym} 800 1510 0 1 {name=l240 lab=vss}
C {asap7/cap.sym} 1000 1480 0 0 {name=C23 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l241 lab=binary4}
C {devices/lab_pin.sym} 1000 1510 0 1 {name=l242 lab=vss}
C {asap7/cap.sym} 1200 1480 0 0 {name=C24 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1450 0 1 {name=l243 lab=binary5}
C {devices/lab_pin.sym} 1200 1510 0 1 {name=l244 lab=vss}
