v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bang-bang phase detector} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=div}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=early}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {divider buffer, one stacked inverter: the sampler takes divb against vref} 0 -80 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1 reason="stacked rvt: its delay meets the sampler lag within 2.1 ps at every corner"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=divb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=div}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=stackn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N3 model=nmos_rvt nfin=1 reason="second of the stack, as N1"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=stackn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=div}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_rvt nfin=1 reason="stacked rvt: its delay meets the sampler lag within 2.1 ps at every corner"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=divb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=div}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=stackp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_rvt nfin=1 reason="second of the stack, as N2"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=stackp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=div}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {sampler} 0 120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_slvt nfin=8 reason="strong tail shortens the aperture"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 200 200 0 0 {name=N6 model=nmos_slvt nfin=4 reason="4 fins shorten integration; vref here, so xdiv wins when div is high"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 lab=xdiv}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 400 200 0 0 {name=N7 model=nmos_slvt nfin=4 reason="equal to N6 for zero offset; the inverted divider"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=xref}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=divb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 600 200 0 0 {name=N8 model=nmos_slvt nfin=2 reason="two fins regenerate in a few ps"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=sdiv}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=sref}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=xdiv}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 800 200 0 0 {name=N9 model=nmos_slvt nfin=2 reason="two fins regenerate in a few ps"}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 lab=sref}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=sdiv}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 lab=xref}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
C {asap7/pfet.sym} 1000 200 0 0 {name=N10 model=pmos_slvt nfin=2 reason="two fins regenerate in a few ps"}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 lab=sdiv}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=sref}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 lab=vdd}
C {asap7/pfet.sym} 1200 200 0 0 {name=N11 model=pmos_slvt nfin=2 reason="two fins regenerate in a few ps"}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=sref}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=sdiv}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=vdd}
C {asap7/pfet.sym} 1400 200 0 0 {name=N12 model=pmos_lvt nfin=1 reason="one fin resets in far under 2 ns"}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 lab=sdiv}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=ref}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 lab=vdd}
C {asap7/pfet.sym} 0 360 0 0 {name=N13 model=pmos_lvt nfin=1 reason="one fin resets in far under 2 ns"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l49 lab=sref}
C {devices/lab_pin.sym} -20 360 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 20 390 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l52 lab=vdd}
C {asap7/pfet.sym} 200 360 0 0 {name=N14 model=pmos_lvt nfin=1 reason="one fin clears drain memory each cycle"}
C {devices/lab_pin.sym} 220 330 0 1 {name=l53 lab=xdiv}
C {devices/lab_pin.sym} 180 360 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 220 390 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 220 360 0 1 {name=l56 lab=vdd}
C {asap7/pfet.sym} 400 360 0 0 {name=N15 model=pmos_lvt nfin=1 reason="one fin clears drain memory each cycle"}
C {devices/lab_pin.sym} 420 330 0 1 {name=l57 lab=xref}
C {devices/lab_pin.sym} 380 360 0 0 {name=l58 lab=ref}
C {devices/lab_pin.sym} 420 390 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 360 0 1 {name=l60 lab=vdd}
C {asap7/pfet.sym} 600 360 0 0 {name=N16 model=pmos_rvt nfin=1 reason="one rvt fin, mid-rail reference at 1 uA"}
C {devices/lab_pin.sym} 620 330 0 1 {name=l61 lab=vref}
C {devices/lab_pin.sym} 580 360 0 0 {name=l62 lab=vref}
C {devices/lab_pin.sym} 620 390 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 800 360 0 0 {name=N17 model=nmos_rvt nfin=1 reason="one rvt fin, mid-rail reference at 1 uA"}
C {devices/lab_pin.sym} 820 330 0 1 {name=l65 lab=vref}
C {devices/lab_pin.sym} 780 360 0 0 {name=l66 lab=vref}
C {devices/lab_pin.sym} 820 390 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l68 lab=vss}
T {set-reset latch} 0 480 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 560 0 0 {name=N18 model=pmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 20 530 0 1 {name=l69 lab=decision}
C {devices/lab_pin.sym} -20 560 0 0 {name=l70 lab=sdiv}
C {devices/lab_pin.sym} 20 590 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=l72 lab=vdd}
C {asap7/pfet.sym} 200 560 0 0 {name=N19 model=pmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 220 530 0 1 {name=l73 lab=decision}
C {devices/lab_pin.sym} 180 560 0 0 {name=l74 lab=hold}
C {devices/lab_pin.sym} 220 590 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 560 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 400 560 0 0 {name=N20 model=nmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 420 530 0 1 {name=l77 lab=decision}
C {devices/lab_pin.sym} 380 560 0 0 {name=l78 lab=sdiv}
C {devices/lab_pin.sym} 420 590 0 1 {name=l79 lab=stackdiv}
C {devices/lab_pin.sym} 420 560 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 600 560 0 0 {name=N21 model=nmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 620 530 0 1 {name=l81 lab=stackdiv}
C {devices/lab_pin.sym} 580 560 0 0 {name=l82 lab=hold}
C {devices/lab_pin.sym} 620 590 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 560 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 800 560 0 0 {name=N22 model=pmos_lvt nfin=1 reason="minimum, same load on sref as sdiv"}
C {devices/lab_pin.sym} 820 530 0 1 {name=l85 lab=hold}
C {devices/lab_pin.sym} 780 560 0 0 {name=l86 lab=sref}
C {devices/lab_pin.sym} 820 590 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 820 560 0 1 {name=l88 lab=vdd}
C {asap7/pfet.sym} 1000 560 0 0 {name=N23 model=pmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l89 lab=hold}
C {devices/lab_pin.sym} 980 560 0 0 {name=l90 lab=decision}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l92 lab=vdd}
C {asap7/nfet.sym} 1200 560 0 0 {name=N24 model=nmos_lvt nfin=1 reason="minimum, same load on sref as sdiv"}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l93 lab=hold}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l94 lab=sref}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l95 lab=stackref}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 1400 560 0 0 {name=N25 model=nmos_lvt nfin=1 reason="minimum, the SR latch only holds"}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l97 lab=stackref}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l98 lab=decision}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l100 lab=vss}
T {delay and output} 0 680 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 760 0 0 {name=N26 model=nmos_rvt nfin=20 reason="20 fins with Rdelay give about 1 ns"}
C {devices/lab_pin.sym} 20 730 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l102 lab=delayed}
C {devices/lab_pin.sym} 20 790 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l104 lab=vss}
C {asap7/pfet.sym} 200 760 0 0 {name=N27 model=pmos_rvt nfin=20 reason="20 fins with Rdelay give about 1 ns"}
C {devices/lab_pin.sym} 220 730 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 180 760 0 0 {name=l106 lab=delayed}
C {devices/lab_pin.sym} 220 790 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 220 760 0 1 {name=l108 lab=vdd}
C {asap7/nfet.sym} 400 760 0 0 {name=N28 model=nmos_lvt nfin=1 reason="minimum, input edge is slow anyway"}
C {devices/lab_pin.sym} 420 730 0 1 {name=l109 lab=delayedb}
C {devices/lab_pin.sym} 380 760 0 0 {name=l110 lab=delayed}
C {devices/lab_pin.sym} 420 790 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 420 760 0 1 {name=l112 lab=vss}
C {asap7/pfet.sym} 600 760 0 0 {name=N29 model=pmos_lvt nfin=1 reason="minimum, input edge is slow anyway"}
C {devices/lab_pin.sym} 620 730 0 1 {name=l113 lab=delayedb}
C {devices/lab_pin.sym} 580 760 0 0 {name=l114 lab=delayed}
C {devices/lab_pin.sym} 620 790 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 620 760 0 1 {name=l116 lab=vdd}
C {asap7/nfet.sym} 800 760 0 0 {name=N30 model=nmos_lvt nfin=2 reason="drives one INVx1 and wire"}
C {devices/lab_pin.sym} 820 730 0 1 {name=l117 lab=early}
C {devices/lab_pin.sym} 780 760 0 0 {name=l118 lab=delayedb}
C {devices/lab_pin.sym} 820 790 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 760 0 1 {name=l120 lab=vss}
C {asap7/pfet.sym} 1000 760 0 0 {name=N31 model=pmos_lvt nfin=2 reason="drives one INVx1 and wire"}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l121 lab=early}
C {devices/lab_pin.sym} 980 760 0 0 {name=l122 lab=delayedb}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l124 lab=vdd}
C {asap7/cap.sym} 1200 760 0 0 {name=Cvref value="\{4f*cscale\}" reason="holds vref against kickback"}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l125 lab=vref}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l126 lab=vss}
C {asap7/res.sym} 1400 760 0 0 {name=Rdelay value="\{650k*rscale\}" reason="puts the early change about 1 ns after ref"}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l127 lab=decision}
C {devices/lab_pin.sym} 1400 790 0 1 {name=l128 lab=delayed}
C {asap7/cap.sym} 1600 960 0 0 {name=C17 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l157 lab=stackp}
C {devices/lab_pin.sym} 1600 990 0 1 {name=l158 lab=vss}
T {wire load} 0 880 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 960 0 0 {name=C3 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 0 930 0 1 {name=l129 lab=decision}
C {devices/lab_pin.sym} 0 990 0 1 {name=l130 lab=vss}
C {asap7/cap.sym} 200 960 0 0 {name=C4 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 200 930 0 1 {name=l131 lab=delayed}
C {devices/lab_pin.sym} 200 990 0 1 {name=l132 lab=vss}
C {asap7/cap.sym} 400 960 0 0 {name=C5 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 400 930 0 1 {name=l133 lab=delayedb}
C {devices/lab_pin.sym} 400 990 0 1 {name=l134 lab=vss}
C {asap7/cap.sym} 600 960 0 0 {name=C6 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 600 930 0 1 {name=l135 lab=divb}
C {devices/lab_pin.sym} 600 990 0 1 {name=l136 lab=vss}
C {asap7/cap.sym} 800 960 0 0 {name=C7 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 800 930 0 1 {name=l137 lab=stackn}
C {devices/lab_pin.sym} 800 990 0 1 {name=l138 lab=vss}
C {asap7/cap.sym} 1000 960 0 0 {name=C8 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l139 lab=hold}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l140 lab=vss}
C {asap7/cap.sym} 1200 960 0 0 {name=C9 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l141 lab=sdiv}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l142 lab=vss}
C {asap7/cap.sym} 1400 960 0 0 {name=C10 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l143 lab=sref}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l144 lab=vss}
C {asap7/cap.sym} 0 1120 0 0 {name=C11 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l145 lab=stackdiv}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l146 lab=vss}
C {asap7/cap.sym} 200 1120 0 0 {name=C12 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 200 1090 0 1 {name=l147 lab=stackref}
C {devices/lab_pin.sym} 200 1150 0 1 {name=l148 lab=vss}
C {asap7/cap.sym} 400 1120 0 0 {name=C13 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 400 1090 0 1 {name=l149 lab=tail}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l150 lab=vss}
C {asap7/cap.sym} 600 1120 0 0 {name=C14 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 600 1090 0 1 {name=l151 lab=vref}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l152 lab=vss}
C {asap7/cap.sym} 800 1120 0 0 {name=C15 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l153 lab=xdiv}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l154 lab=vss}
C {asap7/cap.sym} 1000 1120 0 0 {name=C16 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1000 1090 0 1 {name=l155 lab=xref}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=l156 lab=vss}
