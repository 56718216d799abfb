v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor bias} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=pref}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {clock phases} 0 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=4 reason="drives both phase inverters"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt nfin=4 reason="drives both phase inverters"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt nfin=8 reason="fast rise opens the charge switch first"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=charge}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt nfin=1 reason="slow fall closes the charge switch late"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=charge}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt nfin=1 reason="slow rise closes the reset switch late"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=reset}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt nfin=4 reason="fast fall opens the reset switch first"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=reset}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=clkb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {switched capacitor} 0 120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt nfin=64 reason="tau 0.25 ns on 550 fF at ss with 0.33 V of drive"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=charge}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 200 200 0 0 {name=N8 model=nmos_slvt nfin=16 reason="tau 0.2 ns on 550 fF at ss"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l29 lab=top}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l32 lab=vss}
C {asap7/cap.sym} 600 200 0 0 {name=C1 value="\{221f*cscale\}" reason="20 uA at 0.35 V and 250 MHz with switch parasitics"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l37 lab=top}
C {devices/lab_pin.sym} 600 230 0 1 {name=l38 lab=vss}
T {reference ladder} 0 320 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 400 0 0 {name=R1 value="\{350k*rscale\}" reason="vref at half vdd, 1 uA"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 0 430 0 1 {name=l42 lab=vref}
C {asap7/res.sym} 200 400 0 0 {name=R2 value="\{350k*rscale\}" reason="vref at half vdd, 1 uA"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l43 lab=vref}
C {devices/lab_pin.sym} 200 430 0 1 {name=l44 lab=vss}
C {asap7/cap.sym} 400 400 0 0 {name=C3 value="\{200f*cscale\}" reason="holds vref against gate kickback"}
C {devices/lab_pin.sym} 400 370 0 1 {name=l45 lab=vref}
C {devices/lab_pin.sym} 400 430 0 1 {name=l46 lab=vss}
T {error amplifier} 0 520 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N10 model=pmos_slvt nfin=2 reason="slvt leaves tail headroom at 0.665 V"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l47 lab=mirror}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=x}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=pairleft}
C {devices/lab_pin.sym} 20 600 0 1 {name=l50 lab=vdd}
C {asap7/pfet.sym} 200 600 0 0 {name=N20 model=pmos_slvt nfin=2 reason="stacked for gain, ratio error below 1 %"}
C {devices/lab_pin.sym} 220 570 0 1 {name=l51 lab=pairleft}
C {devices/lab_pin.sym} 180 600 0 0 {name=l52 lab=x}
C {devices/lab_pin.sym} 220 630 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 220 600 0 1 {name=l54 lab=vdd}
C {asap7/pfet.sym} 400 600 0 0 {name=N11 model=pmos_slvt nfin=2 reason="slvt leaves tail headroom at 0.665 V"}
C {devices/lab_pin.sym} 420 570 0 1 {name=l55 lab=gate}
C {devices/lab_pin.sym} 380 600 0 0 {name=l56 lab=vref}
C {devices/lab_pin.sym} 420 630 0 1 {name=l57 lab=pairright}
C {devices/lab_pin.sym} 420 600 0 1 {name=l58 lab=vdd}
C {asap7/pfet.sym} 600 600 0 0 {name=N21 model=pmos_slvt nfin=2 reason="stacked for gain, ratio error below 1 %"}
C {devices/lab_pin.sym} 620 570 0 1 {name=l59 lab=pairright}
C {devices/lab_pin.sym} 580 600 0 0 {name=l60 lab=vref}
C {devices/lab_pin.sym} 620 630 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 620 600 0 1 {name=l62 lab=vdd}
C {asap7/nfet.sym} 800 600 0 0 {name=N12 model=nmos_slvt nfin=4 reason="mirror sits mid-range of the gate"}
C {devices/lab_pin.sym} 820 570 0 1 {name=l63 lab=mirror}
C {devices/lab_pin.sym} 780 600 0 0 {name=l64 lab=mirror}
C {devices/lab_pin.sym} 820 630 0 1 {name=l65 lab=loadleft}
C {devices/lab_pin.sym} 820 600 0 1 {name=l66 lab=vss}
C {asap7/nfet.sym} 1000 600 0 0 {name=N22 model=nmos_slvt nfin=4 reason="stacked for gain"}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l67 lab=loadleft}
C {devices/lab_pin.sym} 980 600 0 0 {name=l68 lab=mirror}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l70 lab=vss}
C {asap7/nfet.sym} 1200 600 0 0 {name=N13 model=nmos_slvt nfin=4 reason="mirror sits mid-range of the gate"}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 lab=gate}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l72 lab=mirror}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l73 lab=loadright}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l74 lab=vss}
C {asap7/nfet.sym} 1400 600 0 0 {name=N23 model=nmos_slvt nfin=4 reason="stacked for gain"}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l75 lab=loadright}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 lab=mirror}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l78 lab=vss}
C {asap7/pfet.sym} 0 760 0 0 {name=N14 model=pmos_lvt nfin=1 reason="a few uA from 0.1 V of headroom"}
C {devices/lab_pin.sym} 20 730 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} -20 760 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 20 790 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 760 0 1 {name=l82 lab=vdd}
C {asap7/pfet.sym} 200 760 0 0 {name=N15 model=pmos_lvt nfin=1 reason="static enable inverter"}
C {devices/lab_pin.sym} 220 730 0 1 {name=l83 lab=enb}
C {devices/lab_pin.sym} 180 760 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 220 790 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 220 760 0 1 {name=l86 lab=vdd}
C {asap7/nfet.sym} 400 760 0 0 {name=N19 model=nmos_lvt nfin=1 reason="static enable inverter"}
C {devices/lab_pin.sym} 420 730 0 1 {name=l87 lab=enb}
C {devices/lab_pin.sym} 380 760 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 420 790 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 420 760 0 1 {name=l90 lab=vss}
T {current source and hold} 0 880 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 960 0 0 {name=N16 model=pmos_lvt nfin=4 reason="same device as the 4-fin mirror"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l91 lab=x}
C {devices/lab_pin.sym} -20 960 0 0 {name=l92 lab=gate}
C {devices/lab_pin.sym} 20 990 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l94 lab=vdd}
C {asap7/cap.sym} 200 960 0 0 {name=C4 value="\{10p*cscale\}" reason="dominant pole, 7 mV of ripple"}
C {devices/lab_pin.sym} 200 930 0 1 {name=l95 lab=x}
C {devices/lab_pin.sym} 200 990 0 1 {name=l96 lab=vss}
T {disable} 0 1080 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1160 0 0 {name=N17 model=pmos_lvt nfin=1 reason="pulls the gate off when disabled"}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l97 lab=gate}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l100 lab=vdd}
C {asap7/pfet.sym} 200 1160 0 0 {name=N18 model=pmos_lvt nfin=2 reason="pulls pref off when disabled"}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l101 lab=pref}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l104 lab=vdd}
T {output filter} 0 1280 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 1360 0 0 {name=R3 value="\{60k*rscale\}" reason="15 ns first section"}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l105 lab=gate}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l106 lab=filter}
C {asap7/cap.sym} 200 1360 0 0 {name=C5 value="\{250f*cscale\}" reason="15 ns first section"}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l107 lab=filter}
C {devices/lab_pin.sym} 200 1390 0 1 {name=l108 lab=vdd}
C {asap7/res.sym} 400 1360 0 0 {name=R4 value="\{60k*rscale\}" reason="15 ns second section"}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l109 lab=filter}
C {devices/lab_pin.sym} 400 1390 0 1 {name=l110 lab=pref}
C {asap7/cap.sym} 600 1360 0 0 {name=C6 value="\{250f*cscale\}" reason="15 ns second section, swamps mirror gates"}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l111 lab=pref}
C {devices/lab_pin.sym} 600 1390 0 1 {name=l112 lab=vdd}
T {wire load} 0 1480 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 1560 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l113 lab=clkb}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l114 lab=vss}
C {asap7/cap.sym} 200 1560 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l115 lab=charge}
C {devices/lab_pin.sym} 200 1590 0 1 {name=l116 lab=vss}
C {asap7/cap.sym} 400 1560 0 0 {name=C9 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l117 lab=reset}
C {devices/lab_pin.sym} 400 1590 0 1 {name=l118 lab=vss}
C {asap7/cap.sym} 600 1560 0 0 {name=C10 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l119 lab=top}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l120 lab=vss}
C {asap7/cap.sym} 1000 1560 0 0 {name=C12 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l123 lab=vref}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l124 lab=vss}
C {asap7/cap.sym} 1200 1560 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l125 lab=x}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l126 lab=vss}
C {asap7/cap.sym} 1400 1560 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l127 lab=mirror}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l128 lab=vss}
C {asap7/cap.sym} 0 1720 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 1690 0 1 {name=l129 lab=gate}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l130 lab=vss}
C {asap7/cap.sym} 200 1720 0 0 {name=C16 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 1690 0 1 {name=l131 lab=tail}
C {devices/lab_pin.sym} 200 1750 0 1 {name=l132 lab=vss}
C {asap7/cap.sym} 400 1720 0 0 {name=C17 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 1690 0 1 {name=l133 lab=enb}
C {devices/lab_pin.sym} 400 1750 0 1 {name=l134 lab=vss}
C {asap7/cap.sym} 600 1720 0 0 {name=C18 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 1690 0 1 {name=l135 lab=filter}
C {devices/lab_pin.sym} 600 1750 0 1 {name=l136 lab=vss}
C {asap7/cap.sym} 800 1720 0 0 {name=C19 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 1690 0 1 {name=l137 lab=pairleft}
C {devices/lab_pin.sym} 800 1750 0 1 {name=l138 lab=vss}
C {asap7/cap.sym} 1000 1720 0 0 {name=C20 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 1690 0 1 {name=l139 lab=pairright}
C {devices/lab_pin.sym} 1000 1750 0 1 {name=l140 lab=vss}
C {asap7/cap.sym} 1200 1720 0 0 {name=C21 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 1690 0 1 {name=l141 lab=loadleft}
C {devices/lab_pin.sym} 1200 1750 0 1 {name=l142 lab=vss}
C {asap7/cap.sym} 1400 1720 0 0 {name=C22 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 1690 0 1 {name=l143 lab=loadright}
C {devices/lab_pin.sym} 1400 1750 0 1 {name=l144 lab=vss}
