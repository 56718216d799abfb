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
T {AC-coupled inputs} 0 -120 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 0 0 0 {name=C1 value="\{4f*cscale\}" reason="about 30 times the inverter's input"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=xp}
C {asap7/cap.sym} 200 0 0 0 {name=C2 value="\{4f*cscale\}" reason="equal to C1"}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 lab=xn}
C {asap7/res.sym} 400 0 0 0 {name=R1 value="\{500k*rscale\}" reason="holds xp at the threshold, corner under 1 GHz"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=ap}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=xp}
C {asap7/res.sym} 600 0 0 0 {name=R2 value="\{500k*rscale\}" reason="equal to R1"}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 lab=an}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=xn}
T {self-biased inverters} 0 80 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N1 model=nmos_slvt nfin=1 reason="slvt for gain at ss, one fin for ring load"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=ap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=xp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 200 200 0 0 {name=N2 model=pmos_slvt nfin=1 reason="equal to N1, threshold near vdd/2"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=xp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 400 200 0 0 {name=N3 model=nmos_slvt nfin=1 reason="equal to N1"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=an}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=N4 model=pmos_slvt nfin=1 reason="equal to N2"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=vdd}
T {output chain on the inn side, matched load on ap} 0 280 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N5 model=nmos_lvt nfin=1 reason="small gate load on an"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=ampb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=an}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 200 400 0 0 {name=N6 model=pmos_lvt nfin=1 reason="equal to N5 for 50 % duty"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l29 lab=ampb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 lab=an}
C {devices/lab_pin.sym} 220 430 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 400 400 0 0 {name=N7 model=nmos_lvt nfin=1 reason="loads ap as N5 loads an"}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=dum}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=ap}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=N8 model=pmos_lvt nfin=1 reason="loads ap as N6 loads an"}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 lab=dum}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=ap}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 800 400 0 0 {name=N9 model=nmos_lvt nfin=2 reason="drives a few fins of next stage"}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=ampb}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=vss}
C {asap7/pfet.sym} 1000 400 0 0 {name=N10 model=pmos_lvt nfin=2 reason="equal to the NMOS for 50 % duty"}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 980 400 0 0 {name=l46 lab=ampb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l48 lab=vdd}
T {wire load} 0 520 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 600 0 0 {name=C3 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l49 lab=xp}
C {devices/lab_pin.sym} 0 630 0 1 {name=l50 lab=vss}
C {asap7/cap.sym} 200 600 0 0 {name=C4 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 200 570 0 1 {name=l51 lab=xn}
C {devices/lab_pin.sym} 200 630 0 1 {name=l52 lab=vss}
C {asap7/cap.sym} 400 600 0 0 {name=C5 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 400 570 0 1 {name=l53 lab=ap}
C {devices/lab_pin.sym} 400 630 0 1 {name=l54 lab=vss}
C {asap7/cap.sym} 600 600 0 0 {name=C6 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 600 570 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 600 630 0 1 {name=l56 lab=vss}
C {asap7/cap.sym} 800 600 0 0 {name=C7 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 800 570 0 1 {name=l57 lab=ampb}
C {devices/lab_pin.sym} 800 630 0 1 {name=l58 lab=vss}
C {asap7/cap.sym} 1000 600 0 0 {name=C8 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l59 lab=dum}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l60 lab=vss}
