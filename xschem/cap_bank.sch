v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring node capacitor bank} -200 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=b4}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {asap7/cap.sym} 0 0 0 0 {name=C1 value="\{85f*cscale\}" reason="85 fF lifts band 0 at ss, 125 C to 4.73 GHz"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {asap7/cap.sym} 200 0 0 0 {name=C2 value="\{85f*cscale\}" reason="matches C1"}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 lab=n}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
C {asap7/cap.sym} 400 0 0 0 {name=C3 value="\{6f*cscale\}" reason="bit 0, one unit of 6 fF"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=p}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=plate_p0}
C {asap7/cap.sym} 600 0 0 0 {name=C4 value="\{6f*cscale\}" reason="bit 0, one unit of 6 fF"}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 lab=n}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=plate_n0}
C {asap7/nfet.sym} 800 0 0 0 {name=N1 model=nmos_slvt nfin=2 reason="about 6 ps with its capacitors"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=plate_p0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=b0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=plate_n0}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {asap7/cap.sym} 1000 0 0 0 {name=C5 value="\{12f*cscale\}" reason="bit 1, 2 units"}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 lab=p}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l14 lab=plate_p1}
C {asap7/cap.sym} 1200 0 0 0 {name=C6 value="\{12f*cscale\}" reason="bit 1, 2 units"}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l15 lab=n}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l16 lab=plate_n1}
C {asap7/nfet.sym} 1400 0 0 0 {name=N2 model=nmos_slvt nfin=4 reason="2 times bit 0 for equal RC"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l17 lab=plate_p1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=b1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l19 lab=plate_n1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l20 lab=vss}
C {asap7/cap.sym} 0 160 0 0 {name=C7 value="\{24f*cscale\}" reason="bit 2, 4 units"}
C {devices/lab_pin.sym} 0 130 0 1 {name=l21 lab=p}
C {devices/lab_pin.sym} 0 190 0 1 {name=l22 lab=plate_p2}
C {asap7/cap.sym} 200 160 0 0 {name=C8 value="\{24f*cscale\}" reason="bit 2, 4 units"}
C {devices/lab_pin.sym} 200 130 0 1 {name=l23 lab=n}
C {devices/lab_pin.sym} 200 190 0 1 {name=l24 lab=plate_n2}
C {asap7/nfet.sym} 400 160 0 0 {name=N3 model=nmos_slvt nfin=8 reason="4 times bit 0 for equal RC"}
C {devices/lab_pin.sym} 420 130 0 1 {name=l25 lab=plate_p2}
C {devices/lab_pin.sym} 380 160 0 0 {name=l26 lab=b2}
C {devices/lab_pin.sym} 420 190 0 1 {name=l27 lab=plate_n2}
C {devices/lab_pin.sym} 420 160 0 1 {name=l28 lab=vss}
C {asap7/cap.sym} 600 160 0 0 {name=C9 value="\{48f*cscale\}" reason="bit 3, 8 units"}
C {devices/lab_pin.sym} 600 130 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 600 190 0 1 {name=l30 lab=plate_p3}
C {asap7/cap.sym} 800 160 0 0 {name=C10 value="\{48f*cscale\}" reason="bit 3, 8 units"}
C {devices/lab_pin.sym} 800 130 0 1 {name=l31 lab=n}
C {devices/lab_pin.sym} 800 190 0 1 {name=l32 lab=plate_n3}
C {asap7/nfet.sym} 1000 160 0 0 {name=N4 model=nmos_slvt nfin=16 reason="8 times bit 0 for equal RC"}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l33 lab=plate_p3}
C {devices/lab_pin.sym} 980 160 0 0 {name=l34 lab=b3}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l35 lab=plate_n3}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l36 lab=vss}
C {asap7/cap.sym} 1200 160 0 0 {name=C11 value="\{96f*cscale\}" reason="bit 4, 16 units"}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l37 lab=p}
C {devices/lab_pin.sym} 1200 190 0 1 {name=l38 lab=plate_p4}
C {asap7/cap.sym} 1400 160 0 0 {name=C12 value="\{96f*cscale\}" reason="bit 4, 16 units"}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l39 lab=n}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l40 lab=plate_n4}
C {asap7/nfet.sym} 0 320 0 0 {name=N5 model=nmos_slvt nfin=32 reason="16 times bit 0 for equal RC"}
C {devices/lab_pin.sym} 20 290 0 1 {name=l41 lab=plate_p4}
C {devices/lab_pin.sym} -20 320 0 0 {name=l42 lab=b4}
C {devices/lab_pin.sym} 20 350 0 1 {name=l43 lab=plate_n4}
C {devices/lab_pin.sym} 20 320 0 1 {name=l44 lab=vss}
C {asap7/res.sym} 200 320 0 0 {name=R1 value="\{15k*rscale\}" reason="DC level for the plate, 1.4 ns at bit 4 so a band change settles fast"}
C {devices/lab_pin.sym} 200 290 0 1 {name=l45 lab=plate_p0}
C {devices/lab_pin.sym} 200 350 0 1 {name=l46 lab=vss}
C {asap7/res.sym} 400 320 0 0 {name=R2 value="\{15k*rscale\}" reason="matches R1"}
C {devices/lab_pin.sym} 400 290 0 1 {name=l47 lab=plate_n0}
C {devices/lab_pin.sym} 400 350 0 1 {name=l48 lab=vss}
C {asap7/res.sym} 600 320 0 0 {name=R3 value="\{15k*rscale\}" reason="DC level for the plate, 1.4 ns at bit 4 so a band change settles fast"}
C {devices/lab_pin.sym} 600 290 0 1 {name=l49 lab=plate_p1}
C {devices/lab_pin.sym} 600 350 0 1 {name=l50 lab=vss}
C {asap7/res.sym} 800 320 0 0 {name=R4 value="\{15k*rscale\}" reason="matches R3"}
C {devices/lab_pin.sym} 800 290 0 1 {name=l51 lab=plate_n1}
C {devices/lab_pin.sym} 800 350 0 1 {name=l52 lab=vss}
C {asap7/res.sym} 1000 320 0 0 {name=R5 value="\{15k*rscale\}" reason="DC level for the plate, 1.4 ns at bit 4 so a band change settles fast"}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l53 lab=plate_p2}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l54 lab=vss}
C {asap7/res.sym} 1200 320 0 0 {name=R6 value="\{15k*rscale\}" reason="matches R5"}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l55 lab=plate_n2}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l56 lab=vss}
C {asap7/res.sym} 1400 320 0 0 {name=R7 value="\{15k*rscale\}" reason="DC level for the plate, 1.4 ns at bit 4 so a band change settles fast"}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l57 lab=plate_p3}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l58 lab=vss}
C {asap7/res.sym} 0 480 0 0 {name=R8 value="\{15k*rscale\}" reason="matches R7"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l59 lab=plate_n3}
C {devices/lab_pin.sym} 0 510 0 1 {name=l60 lab=vss}
C {asap7/res.sym} 200 480 0 0 {name=R9 value="\{15k*rscale\}" reason="DC level for the plate, 1.4 ns at bit 4 so a band change settles fast"}
C {devices/lab_pin.sym} 200 450 0 1 {name=l61 lab=plate_p4}
C {devices/lab_pin.sym} 200 510 0 1 {name=l62 lab=vss}
C {asap7/res.sym} 400 480 0 0 {name=R10 value="\{15k*rscale\}" reason="matches R9"}
C {devices/lab_pin.sym} 400 450 0 1 {name=l63 lab=plate_n4}
C {devices/lab_pin.sym} 400 510 0 1 {name=l64 lab=vss}
T {wire load} 0 600 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 680 0 0 {name=C13 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 650 0 1 {name=l65 lab=plate_p0}
C {devices/lab_pin.sym} 0 710 0 1 {name=l66 lab=vss}
C {asap7/cap.sym} 200 680 0 0 {name=C14 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 650 0 1 {name=l67 lab=plate_n0}
C {devices/lab_pin.sym} 200 710 0 1 {name=l68 lab=vss}
C {asap7/cap.sym} 400 680 0 0 {name=C15 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 400 650 0 1 {name=l69 lab=plate_p1}
C {devices/lab_pin.sym} 400 710 0 1 {name=l70 lab=vss}
C {asap7/cap.sym} 600 680 0 0 {name=C16 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 600 650 0 1 {name=l71 lab=plate_n1}
C {devices/lab_pin.sym} 600 710 0 1 {name=l72 lab=vss}
C {asap7/cap.sym} 800 680 0 0 {name=C17 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 800 650 0 1 {name=l73 lab=plate_p2}
C {devices/lab_pin.sym} 800 710 0 1 {name=l74 lab=vss}
C {asap7/cap.sym} 1000 680 0 0 {name=C18 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l75 lab=plate_n2}
C {devices/lab_pin.sym} 1000 710 0 1 {name=l76 lab=vss}
C {asap7/cap.sym} 1200 680 0 0 {name=C19 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l77 lab=plate_p3}
C {devices/lab_pin.sym} 1200 710 0 1 {name=l78 lab=vss}
C {asap7/cap.sym} 1400 680 0 0 {name=C20 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 1400 650 0 1 {name=l79 lab=plate_n3}
C {devices/lab_pin.sym} 1400 710 0 1 {name=l80 lab=vss}
C {asap7/cap.sym} 0 840 0 0 {name=C21 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 0 810 0 1 {name=l81 lab=plate_p4}
C {devices/lab_pin.sym} 0 870 0 1 {name=l82 lab=vss}
C {asap7/cap.sym} 200 840 0 0 {name=C22 value="\{cwire\}" reason="wire load"}
C {devices/lab_pin.sym} 200 810 0 1 {name=l83 lab=plate_n4}
C {devices/lab_pin.sym} 200 870 0 1 {name=l84 lab=vss}
