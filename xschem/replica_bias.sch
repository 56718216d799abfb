v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=nbias}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=t0}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=fallback}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=pbias}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=rep}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=swref}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=nbias_fb}
C {devices/opin.sym} -200 480 0 0 {name=p13 lab=pbias_fb}
T {quarter-size replica cell} 0 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=32 reason="quarter of a cell load"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rep}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=96 reason="quarter of the pair and cross devices that are on"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=rep}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=replica_tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=32 reason="quarter of a cell tail"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=replica_tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {fallback segments and their gate line} 0 -600 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -500 0 0 {name=N18 model=nmos_lvt nfin=18 reason="quarter of a cell's tail segment"}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l121 lab=replica_tail}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l122 lab=nbias_fb}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l124 lab=vss}
C {asap7/pfet.sym} 200 -500 0 0 {name=N19 model=pmos_slvt nfin=12 reason="quarter of a cell's load segment"}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l125 lab=rep}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l126 lab=pbias_fb}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l128 lab=vdd}
C {asap7/nfet.sym} 400 -500 0 0 {name=N20 model=nmos_slvt nfin=8 reason="passes pbias to the segments, about 0.1 ns with their load"}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l129 lab=pbias_fb}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l130 lab=fallback}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l131 lab=pbias}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l132 lab=vss}
C {asap7/pfet.sym} 600 -500 0 0 {name=N21 model=pmos_slvt nfin=8 reason="matches N20 where pbias is high"}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l133 lab=pbias_fb}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l134 lab=rs_on}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l135 lab=pbias}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l136 lab=vdd}
C {asap7/pfet.sym} 800 -500 0 0 {name=N22 model=pmos_lvt nfin=2 reason="holds the load segments off in reduced swing"}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l137 lab=pbias_fb}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l138 lab=fallback}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l140 lab=vdd}
C {asap7/pfet.sym} 1000 -500 0 0 {name=N23 model=pmos_lvt nfin=1 reason="inverter, minimum, static in use"}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l141 lab=rs_on}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l142 lab=fallback}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l144 lab=vdd}
C {asap7/nfet.sym} 1200 -500 0 0 {name=N24 model=nmos_lvt nfin=1 reason="inverter, minimum, static in use"}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l145 lab=rs_on}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l146 lab=fallback}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l148 lab=vss}
C {asap7/cap.sym} 1600 -500 0 0 {name=C18 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l151 lab=rs_on}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l152 lab=vss}
T {swing reference ladder} 0 120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N4 model=pmos_lvt nfin=160 reason="2 mV drop at the ladder's 50 uA"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=ladder_top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=fallback}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
C {asap7/res.sym} 200 200 0 0 {name=R1 value="\{9.333k*rscale\}" reason="adds 200 mV in fallback"}
C {devices/lab_pin.sym} 200 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 200 230 0 1 {name=l18 lab=ladder_top}
C {asap7/res.sym} 400 200 0 0 {name=R2 value="\{4k*rscale\}" reason="200 mV below vdd, 50 uA for low noise"}
C {devices/lab_pin.sym} 400 170 0 1 {name=l19 lab=ladder_top}
C {devices/lab_pin.sym} 400 230 0 1 {name=l20 lab=swref}
C {asap7/res.sym} 600 200 0 0 {name=R3 value="\{5k*rscale\}" reason="halves swref"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l21 lab=swref}
C {devices/lab_pin.sym} 600 230 0 1 {name=l22 lab=target}
C {asap7/res.sym} 800 200 0 0 {name=R4 value="\{5k*rscale\}" reason="halves swref"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l23 lab=target}
C {devices/lab_pin.sym} 800 230 0 1 {name=l24 lab=vss}
C {asap7/cap.sym} 1000 200 0 0 {name=C1 value="\{50f*cscale\}" reason="absorbs comparator kickback, 0.2 ns"}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l25 lab=swref}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l26 lab=vss}
C {asap7/cap.sym} 1200 200 0 0 {name=C2 value="\{50f*cscale\}" reason="absorbs amplifier input kick"}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l27 lab=target}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l28 lab=vss}
T {trimmed sense divider} 0 320 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 400 0 0 {name=R5 value="\{6.64k*rscale\}" reason="upper half at code 8"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l29 lab=rep}
C {devices/lab_pin.sym} 0 430 0 1 {name=l30 lab=trim3}
C {asap7/res.sym} 200 400 0 0 {name=R6 value="\{3.84k*rscale\}" reason="8 trim steps"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l31 lab=trim3}
C {devices/lab_pin.sym} 200 430 0 1 {name=l32 lab=trim2}
C {asap7/nfet.sym} 400 400 0 0 {name=N5 model=nmos_slvt nfin=320 reason="on resistance under 10 % of its resistor"}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=trim3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=t3}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=trim2}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
C {asap7/res.sym} 600 400 0 0 {name=R7 value="\{1.92k*rscale\}" reason="4 trim steps"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l37 lab=trim2}
C {devices/lab_pin.sym} 600 430 0 1 {name=l38 lab=trim1}
C {asap7/nfet.sym} 800 400 0 0 {name=N6 model=nmos_slvt nfin=320 reason="on resistance under 10 % of its resistor"}
C {devices/lab_pin.sym} 820 370 0 1 {name=l39 lab=trim2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l40 lab=t2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l41 lab=trim1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l42 lab=vss}
C {asap7/res.sym} 1000 400 0 0 {name=R8 value="\{0.96k*rscale\}" reason="2 trim steps"}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l43 lab=trim1}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l44 lab=trim0}
C {asap7/nfet.sym} 1200 400 0 0 {name=N7 model=nmos_slvt nfin=160 reason="on resistance under 10 % of its resistor"}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=trim1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=t1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=trim0}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=vss}
C {asap7/res.sym} 1400 400 0 0 {name=R9 value="\{0.48k*rscale\}" reason="one trim step, about 11 mV"}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l49 lab=trim0}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l50 lab=sense}
C {asap7/nfet.sym} 0 560 0 0 {name=N8 model=nmos_slvt nfin=160 reason="on resistance under 10 % of its resistor"}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=trim0}
C {devices/lab_pin.sym} -20 560 0 0 {name=l52 lab=t0}
C {devices/lab_pin.sym} 20 590 0 1 {name=l53 lab=sense}
C {devices/lab_pin.sym} 20 560 0 1 {name=l54 lab=vss}
C {asap7/res.sym} 200 560 0 0 {name=R10 value="\{10k*rscale\}" reason="25 uA for low noise, returned by R11 and R12"}
C {devices/lab_pin.sym} 200 530 0 1 {name=l55 lab=sense}
C {devices/lab_pin.sym} 200 590 0 1 {name=l56 lab=vss}
T {sense current return} 2000 320 0 0 0.3 0.3 {}
C {asap7/res.sym} 2000 400 0 0 {name=R11 value="\{26.67k*rscale\}" reason="returns the divider's current in fallback, 4/3 of the divider"}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l154 lab=rep}
C {asap7/pfet.sym} 2200 400 0 0 {name=N25 model=pmos_lvt nfin=64 reason="on resistance about 1.5 % of R12"}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l155 lab=return_rs}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l156 lab=fallback}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l158 lab=vdd}
C {asap7/res.sym} 2400 400 0 0 {name=R12 value="\{11.43k*rscale\}" reason="with R11 returns it in reduced swing, 0.4 of the divider"}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l159 lab=return_rs}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l160 lab=rep}
C {asap7/cap.sym} 2600 400 0 0 {name=C19 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l161 lab=return_rs}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l162 lab=vss}
T {error amplifier} 0 680 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 760 0 0 {name=N9 model=nmos_lvt nfin=6 reason="60 uA copied from nbias, for a fast replica loop"}
C {devices/lab_pin.sym} 20 730 0 1 {name=l57 lab=amp_bias}
C {devices/lab_pin.sym} -20 760 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 20 790 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 200 760 0 0 {name=N10 model=pmos_lvt nfin=4 reason="diode for the amplifier tail"}
C {devices/lab_pin.sym} 220 730 0 1 {name=l61 lab=amp_bias}
C {devices/lab_pin.sym} 180 760 0 0 {name=l62 lab=amp_bias}
C {devices/lab_pin.sym} 220 790 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 220 760 0 1 {name=l64 lab=vdd}
C {asap7/pfet.sym} 400 760 0 0 {name=N11 model=pmos_lvt nfin=4 reason="copies N10"}
C {devices/lab_pin.sym} 420 730 0 1 {name=l65 lab=amp_tail}
C {devices/lab_pin.sym} 380 760 0 0 {name=l66 lab=amp_bias}
C {devices/lab_pin.sym} 420 790 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 420 760 0 1 {name=l68 lab=vdd}
C {asap7/pfet.sym} 600 760 0 0 {name=N12 model=pmos_rvt nfin=32 reason="wide for low noise, rvt holds amp_tail near the 8-fin lvt pair"}
C {devices/lab_pin.sym} 620 730 0 1 {name=l69 lab=amp_mirror}
C {devices/lab_pin.sym} 580 760 0 0 {name=l70 lab=sense}
C {devices/lab_pin.sym} 620 790 0 1 {name=l71 lab=amp_tail}
C {devices/lab_pin.sym} 620 760 0 1 {name=l72 lab=vdd}
C {asap7/pfet.sym} 800 760 0 0 {name=N13 model=pmos_rvt nfin=32 reason="matches N12, its current turns through the source mirror"}
C {devices/lab_pin.sym} 820 730 0 1 {name=l73 lab=amp_right}
C {devices/lab_pin.sym} 780 760 0 0 {name=l74 lab=target}
C {devices/lab_pin.sym} 820 790 0 1 {name=l75 lab=amp_tail}
C {devices/lab_pin.sym} 820 760 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1000 760 0 0 {name=N14 model=nmos_slvt nfin=8 reason="low Vgs keeps N12 saturated at 0.13 V input"}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l77 lab=amp_mirror}
C {devices/lab_pin.sym} 980 760 0 0 {name=l78 lab=amp_mirror}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l79 lab=mirror_left}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 1200 760 0 0 {name=N15 model=nmos_slvt nfin=8 reason="matches N14, sinks N12's current from pbias"}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l81 lab=pbias}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l82 lab=amp_mirror}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l83 lab=mirror_right}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 1600 760 0 0 {name=N16 model=nmos_slvt nfin=8 reason="stacked under N14, holds the mirror ratio over the pbias range"}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l109 lab=mirror_left}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l110 lab=amp_mirror}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 1800 760 0 0 {name=N17 model=nmos_slvt nfin=8 reason="matches N16"}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l113 lab=mirror_right}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l114 lab=amp_mirror}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l116 lab=vss}
C {asap7/cap.sym} 1400 760 0 0 {name=C3 value="\{150f*cscale\}" reason="dominant pole, 2.3 ns at ss, to vdd so the loads ride supply steps"}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 1400 790 0 1 {name=l86 lab=pbias_zero}
C {asap7/res.sym} 2000 760 0 0 {name=R13 value="\{1k*rscale\}" reason="zero near 1 GHz, overshoot at ff, -40 C from 19 to 14 %"}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l163 lab=pbias_zero}
C {devices/lab_pin.sym} 2000 790 0 1 {name=l164 lab=vdd}
C {asap7/cap.sym} 2200 760 0 0 {name=C20 value="\{50f*cscale\}" reason="holds pbias against ring ripple above the zero"}
C {devices/lab_pin.sym} 2200 730 0 1 {name=l165 lab=pbias}
C {devices/lab_pin.sym} 2200 790 0 1 {name=l166 lab=vdd}
C {asap7/cap.sym} 2400 760 0 0 {name=C21 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l167 lab=pbias_zero}
C {devices/lab_pin.sym} 2400 790 0 1 {name=l168 lab=vss}
T {source mirror: N13's current sourced into pbias, so pbias reaches within about 0.15 V of vdd} 2600 680 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2600 760 0 0 {name=N29 model=nmos_slvt nfin=8 reason="diode for N13's current, as N14"}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l169 lab=amp_right}
C {devices/lab_pin.sym} 2580 760 0 0 {name=l170 lab=amp_right}
C {devices/lab_pin.sym} 2620 790 0 1 {name=l171 lab=right_mid}
C {devices/lab_pin.sym} 2620 760 0 1 {name=l172 lab=vss}
C {asap7/nfet.sym} 2800 760 0 0 {name=N30 model=nmos_slvt nfin=8 reason="stacked under N29, as N16"}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l173 lab=right_mid}
C {devices/lab_pin.sym} 2780 760 0 0 {name=l174 lab=amp_right}
C {devices/lab_pin.sym} 2820 790 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2820 760 0 1 {name=l176 lab=vss}
C {asap7/nfet.sym} 3000 760 0 0 {name=N31 model=nmos_slvt nfin=8 reason="copies N29 into the PMOS diode"}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l177 lab=source_mirror}
C {devices/lab_pin.sym} 2980 760 0 0 {name=l178 lab=amp_right}
C {devices/lab_pin.sym} 3020 790 0 1 {name=l179 lab=copy_mid}
C {devices/lab_pin.sym} 3020 760 0 1 {name=l180 lab=vss}
C {asap7/nfet.sym} 3200 760 0 0 {name=N32 model=nmos_slvt nfin=8 reason="matches N30"}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l181 lab=copy_mid}
C {devices/lab_pin.sym} 3180 760 0 0 {name=l182 lab=amp_right}
C {devices/lab_pin.sym} 3220 790 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 3220 760 0 1 {name=l184 lab=vss}
C {asap7/pfet.sym} 3400 760 0 0 {name=N33 model=pmos_lvt nfin=4 reason="source mirror diode, 30 uA, 4 fins as N10"}
C {devices/lab_pin.sym} 3420 730 0 1 {name=l185 lab=source_mid}
C {devices/lab_pin.sym} 3380 760 0 0 {name=l186 lab=source_mirror}
C {devices/lab_pin.sym} 3420 790 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 3420 760 0 1 {name=l188 lab=vdd}
C {asap7/pfet.sym} 3600 760 0 0 {name=N34 model=pmos_lvt nfin=4 reason="stacked under N33, holds the ratio as pbias rises"}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l189 lab=source_mirror}
C {devices/lab_pin.sym} 3580 760 0 0 {name=l190 lab=source_mirror}
C {devices/lab_pin.sym} 3620 790 0 1 {name=l191 lab=source_mid}
C {devices/lab_pin.sym} 3620 760 0 1 {name=l192 lab=vdd}
C {asap7/pfet.sym} 3800 760 0 0 {name=N35 model=pmos_lvt nfin=4 reason="copies N33, sources N13's current into pbias"}
C {devices/lab_pin.sym} 3820 730 0 1 {name=l193 lab=out_mid}
C {devices/lab_pin.sym} 3780 760 0 0 {name=l194 lab=source_mirror}
C {devices/lab_pin.sym} 3820 790 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3820 760 0 1 {name=l196 lab=vdd}
C {asap7/pfet.sym} 4000 760 0 0 {name=N36 model=pmos_lvt nfin=4 reason="matches N34, bounds the current into pbias by the tail's"}
C {devices/lab_pin.sym} 4020 730 0 1 {name=l197 lab=pbias}
C {devices/lab_pin.sym} 3980 760 0 0 {name=l198 lab=source_mirror}
C {devices/lab_pin.sym} 4020 790 0 1 {name=l199 lab=out_mid}
C {devices/lab_pin.sym} 4020 760 0 1 {name=l200 lab=vdd}
T {wire load} 0 880 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 960 0 0 {name=C4 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 930 0 1 {name=l87 lab=replica_tail}
C {devices/lab_pin.sym} 0 990 0 1 {name=l88 lab=vss}
C {asap7/cap.sym} 200 960 0 0 {name=C5 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 930 0 1 {name=l89 lab=ladder_top}
C {devices/lab_pin.sym} 200 990 0 1 {name=l90 lab=vss}
C {asap7/cap.sym} 400 960 0 0 {name=C6 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 930 0 1 {name=l91 lab=target}
C {devices/lab_pin.sym} 400 990 0 1 {name=l92 lab=vss}
C {asap7/cap.sym} 600 960 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 930 0 1 {name=l93 lab=trim3}
C {devices/lab_pin.sym} 600 990 0 1 {name=l94 lab=vss}
C {asap7/cap.sym} 800 960 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 930 0 1 {name=l95 lab=trim2}
C {devices/lab_pin.sym} 800 990 0 1 {name=l96 lab=vss}
C {asap7/cap.sym} 1000 960 0 0 {name=C9 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l97 lab=trim1}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l98 lab=vss}
C {asap7/cap.sym} 1200 960 0 0 {name=C10 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l99 lab=trim0}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l100 lab=vss}
C {asap7/cap.sym} 1400 960 0 0 {name=C11 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l101 lab=sense}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l102 lab=vss}
C {asap7/cap.sym} 0 1120 0 0 {name=C12 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l103 lab=amp_tail}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l104 lab=vss}
C {asap7/cap.sym} 200 1120 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1090 0 1 {name=l105 lab=amp_mirror}
C {devices/lab_pin.sym} 200 1150 0 1 {name=l106 lab=vss}
C {asap7/cap.sym} 400 1120 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1090 0 1 {name=l107 lab=amp_bias}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l108 lab=vss}
C {asap7/cap.sym} 600 1120 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1090 0 1 {name=l117 lab=mirror_left}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l118 lab=vss}
C {asap7/cap.sym} 800 1120 0 0 {name=C16 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l119 lab=mirror_right}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l120 lab=vss}
C {asap7/cap.sym} 1000 1120 0 0 {name=C22 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1090 0 1 {name=l201 lab=amp_right}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=l202 lab=vss}
C {asap7/cap.sym} 1200 1120 0 0 {name=C23 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l203 lab=right_mid}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l204 lab=vss}
C {asap7/cap.sym} 1400 1120 0 0 {name=C24 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 1090 0 1 {name=l205 lab=copy_mid}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l206 lab=vss}
C {asap7/cap.sym} 1600 1120 0 0 {name=C25 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1600 1090 0 1 {name=l207 lab=source_mirror}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l208 lab=vss}
C {asap7/cap.sym} 1800 1120 0 0 {name=C26 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1800 1090 0 1 {name=l209 lab=source_mid}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l210 lab=vss}
C {asap7/cap.sym} 2000 1120 0 0 {name=C27 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 2000 1090 0 1 {name=l211 lab=out_mid}
C {devices/lab_pin.sym} 2000 1150 0 1 {name=l212 lab=vss}
