v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=3 reason="light load on the d2c output"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt nfin=3 reason="equal to the NMOS for 50 % duty"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=10 reason="drives BUFx12f input and 1 fF"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt nfin=10 reason="equal to the NMOS for 50 % duty"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {wire load} 0 120 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 200 0 0 {name=C1 value="\{cwire\}" reason="local wire load"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 lab=vss}
