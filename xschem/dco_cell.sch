v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring delay cell} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=pbias}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=nbias_fb}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=pbias_fb}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt nfin=256 reason="weak inversion, gm/I near 23 per volt"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=256 reason="matches N1"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt nfin=128 reason="keeps pbias off the replica amplifier's floor at ss, 125 C"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt nfin=128 reason="matches N3"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt nfin=128 reason="1.2 mA, 10.7 times the nbias diode"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_slvt nfin=128 reason="half the pair, lifts the cell gain from 2.1 to 3.4"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt nfin=128 reason="matches N6"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {fallback segments} 0 -300 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -200 0 0 {name=N8 model=nmos_lvt nfin=72 reason="fallback ran 11 % fast at 96 fins, ss and ff"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l32 lab=nbias_fb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l34 lab=vss}
C {asap7/pfet.sym} 200 -200 0 0 {name=N9 model=pmos_slvt nfin=48 reason="lifts fallback pbias at ss, 125 C from 0.16 to 0.19 V"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l36 lab=pbias_fb}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l38 lab=vdd}
C {asap7/pfet.sym} 400 -200 0 0 {name=N10 model=pmos_slvt nfin=48 reason="matches N9"}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l40 lab=pbias_fb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l42 lab=vdd}
T {wire load} 0 120 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 200 0 0 {name=C1 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 0 230 0 1 {name=l30 lab=vss}
