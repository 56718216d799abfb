v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Swing comparator} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {input stage} 0 -80 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=16 reason="as wide as one side of the pair"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=16 reason="16 fins for about 5 mV offset sigma"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=left}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt nfin=16 reason="16 fins for about 5 mV offset sigma"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=right}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {regenerative latch} 0 120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N4 model=nmos_lvt nfin=8 reason="half the pair keeps the pair in control"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=left}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 200 200 0 0 {name=N5 model=nmos_lvt nfin=8 reason="half the pair keeps the pair in control"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 lab=right}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_lvt nfin=4 reason="half the NMOS latch for a fast rise"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
C {asap7/pfet.sym} 600 200 0 0 {name=N7 model=pmos_lvt nfin=4 reason="half the NMOS latch for a fast rise"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=vdd}
T {precharge} 0 320 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N8 model=pmos_lvt nfin=1 reason="precharge within half a cycle"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
C {asap7/pfet.sym} 200 400 0 0 {name=N9 model=pmos_lvt nfin=1 reason="precharge within half a cycle"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 lab=vdd}
C {asap7/pfet.sym} 400 400 0 0 {name=N10 model=pmos_lvt nfin=1 reason="precharge within half a cycle"}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=left}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vdd}
C {asap7/pfet.sym} 600 400 0 0 {name=N11 model=pmos_lvt nfin=1 reason="precharge within half a cycle"}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=right}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vdd}
T {set-reset latch} 0 520 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N12 model=pmos_lvt nfin=2 reason="drives one INVx1 input"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
C {asap7/pfet.sym} 200 600 0 0 {name=N13 model=pmos_lvt nfin=2 reason="drives one INVx1 input"}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 lab=hold}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 lab=vdd}
C {asap7/nfet.sym} 400 600 0 0 {name=N14 model=nmos_lvt nfin=2 reason="stacked pair matches the PMOS"}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=hold}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=setmid}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 600 600 0 0 {name=N15 model=nmos_lvt nfin=2 reason="at the rail, so its load on outn ignores the state"}
C {devices/lab_pin.sym} 620 570 0 1 {name=l57 lab=setmid}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 620 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 800 600 0 0 {name=N16 model=pmos_lvt nfin=2 reason="mirrors the out NAND, equal latch loads"}
C {devices/lab_pin.sym} 820 570 0 1 {name=l61 lab=hold}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 820 630 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l64 lab=vdd}
C {asap7/pfet.sym} 1000 600 0 0 {name=N17 model=pmos_lvt nfin=2 reason="mirrors the out NAND, equal latch loads"}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l65 lab=hold}
C {devices/lab_pin.sym} 980 600 0 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=N18 model=nmos_lvt nfin=2 reason="mirrors the out NAND, equal latch loads"}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l69 lab=hold}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=out}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l71 lab=holdmid}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 1400 600 0 0 {name=N19 model=nmos_lvt nfin=2 reason="at the rail, so its load on outp ignores the state"}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l73 lab=holdmid}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l76 lab=vss}
T {wire load} 0 720 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 800 0 0 {name=C1 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 770 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 0 830 0 1 {name=l78 lab=vss}
C {asap7/cap.sym} 200 800 0 0 {name=C2 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 770 0 1 {name=l79 lab=left}
C {devices/lab_pin.sym} 200 830 0 1 {name=l80 lab=vss}
C {asap7/cap.sym} 400 800 0 0 {name=C3 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 770 0 1 {name=l81 lab=right}
C {devices/lab_pin.sym} 400 830 0 1 {name=l82 lab=vss}
C {asap7/cap.sym} 600 800 0 0 {name=C4 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 770 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 600 830 0 1 {name=l84 lab=vss}
C {asap7/cap.sym} 800 800 0 0 {name=C5 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 770 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 800 830 0 1 {name=l86 lab=vss}
C {asap7/cap.sym} 1000 800 0 0 {name=C6 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l87 lab=hold}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l88 lab=vss}
C {asap7/cap.sym} 1200 800 0 0 {name=C7 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l89 lab=setmid}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l90 lab=vss}
C {asap7/cap.sym} 1400 800 0 0 {name=C8 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l91 lab=holdmid}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l92 lab=vss}
