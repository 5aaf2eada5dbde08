v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=n0}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=n1}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=n2}
C {sym/pfet.sym} -1200 -260 0 0 {name=N4 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} -1180 -290 0 0 {name=l100 lab=gate}
C {devices/lab_pin.sym} -1220 -260 0 0 {name=l101 lab=sel}
C {devices/lab_pin.sym} -1180 -230 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -1160 -260 0 0 {name=l103 lab=vdd}
T {3 fins each, the kit inverter's own devices drawn here so the unit brings no extracted network; sel high turns the switches off, so a higher code raises the frequency} -1140 -300 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1200 -140 0 0 {name=N5 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} -1180 -170 0 0 {name=l104 lab=gate}
C {devices/lab_pin.sym} -1220 -140 0 0 {name=l105 lab=sel}
C {devices/lab_pin.sym} -1180 -110 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} -1160 -140 0 0 {name=l107 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=C1 value=\{9.8f*weight*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=n0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=bottom0}
T {9.8f per unit weight: one coarse step is 0.6 to 0.7 of the fine range} 20 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=\{10*weight\}}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=bottom0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=gate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l10 lab=vss}
T {10 fins per unit weight: about 5 ps with the capacitor against a stage delay of 13 to 50 ps} 60 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=C2 value=\{9.8f*weight*cap_scale\} m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=bottom1}
T {9.8f per unit weight: one coarse step is 0.6 to 0.7 of the fine range} 420 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=\{10*weight\}}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=bottom1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 200 0 0 {name=l16 lab=vss}
T {10 fins per unit weight: about 5 ps with the capacitor against a stage delay of 13 to 50 ps} 460 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C3 value=\{9.8f*weight*cap_scale\} m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=bottom2}
T {9.8f per unit weight: one coarse step is 0.6 to 0.7 of the fine range} 820 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=\{10*weight\}}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 lab=bottom2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 820 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 840 200 0 0 {name=l22 lab=vss}
T {10 fins per unit weight: about 5 ps with the capacitor against a stage delay of 13 to 50 ps} 860 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l23 lab=sel}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 1520 0 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 1640 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l27 lab=bottom0}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 1760 0 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l29 lab=bottom1}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 1880 0 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l31 lab=bottom2}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l33 lab=n0}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 2120 0 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 2240 0 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l37 lab=n2}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l38 lab=vss}
T {weight scales the fins and the capacitors of one binary bit (1 to 32)} -400 -80 0 0 0.2 0.2 {}
