v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential to CMOS converter} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt nfin=2 reason="few fins to keep ring load low"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=2 reason="equal to the inp side"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=amp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=4 reason="gate on the mirror, centres the output level"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt nfin=1 reason="one fin keeps the mirror near vdd/2"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {asap7/pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt nfin=1 reason="equal to the diode for a centred output"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=amp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt nfin=1 reason="small gate load on the amplifier"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=ampb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=amp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_lvt nfin=1 reason="threshold set for 50 % duty"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=ampb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=amp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_lvt nfin=2 reason="drives a few fins of next stage"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=ampb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 160 0 0 {name=N9 model=pmos_lvt nfin=2 reason="equal to the NMOS for 50 % duty"}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=ampb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vdd}
T {wire load} 0 280 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 360 0 0 {name=C1 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 0 330 0 1 {name=l37 lab=amp}
C {devices/lab_pin.sym} 0 390 0 1 {name=l38 lab=vss}
C {asap7/cap.sym} 200 360 0 0 {name=C2 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 200 330 0 1 {name=l39 lab=ampb}
C {devices/lab_pin.sym} 200 390 0 1 {name=l40 lab=vss}
C {asap7/cap.sym} 400 360 0 0 {name=C3 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 400 330 0 1 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 400 390 0 1 {name=l42 lab=vss}
C {asap7/cap.sym} 600 360 0 0 {name=C4 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 600 330 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 600 390 0 1 {name=l44 lab=vss}
