v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=q3}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=div}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=divb}
T {divout: the counter's last flop into div and divb through equal depths, as the reference buffer's splitter} -400 -360 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=q3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l4 lab=vdd}
T {input inverter: q3 is a dynamic node, so it drives gates alone, 2 fins as the divb inverter it drove before} 60 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=q3}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 40 60 0 0 {name=l8 lab=vss}
T {as its PMOS} 60 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l9 lab=e}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l12 lab=vdd}
T {inverting branch, 3 fins against the 2-fin pass gate as in the reference buffer's splitter} 460 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=e}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 60 0 0 {name=l16 lab=vss}
T {as its PMOS} 460 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 300 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=f}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 440 300 0 0 {name=l20 lab=vdd}
T {pass gate: the delay of one inverter, so div and divb lie three stages behind q3 each} 460 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 420 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 390 0 0 {name=l21 lab=f}
C {devices/lab_pin.sym} 380 420 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 450 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 440 420 0 0 {name=l24 lab=vss}
T {pass gate NMOS, equal to the PMOS} 460 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -60 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l25 lab=e}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l26 lab=f}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l28 lab=vdd}
T {one-fin cross-coupled pair pulls e and f together and loses to the drivers} 860 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 lab=e}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 lab=f}
C {devices/lab_pin.sym} 820 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 840 60 0 0 {name=l32 lab=vss}
T {cross-coupled pair} 860 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 300 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=f}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=e}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 840 300 0 0 {name=l36 lab=vdd}
T {cross-coupled pair} 860 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 420 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 390 0 0 {name=l37 lab=f}
C {devices/lab_pin.sym} 780 420 0 0 {name=l38 lab=e}
C {devices/lab_pin.sym} 820 450 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 840 420 0 0 {name=l40 lab=vss}
T {cross-coupled pair} 860 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -60 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l41 lab=div}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l42 lab=f}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l44 lab=vdd}
T {3 fins into the detector's 3-fin first stage: div rises as divb falls, +0.13 (tt), +0.29 (ss), +0.03 (ff) ps apart at the detector's pins (divider cell bench, --skip sweep, schematic)} 1260 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 60 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l45 lab=div}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l46 lab=f}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l48 lab=vss}
T {as its PMOS} 1260 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 300 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l49 lab=divb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=e}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l52 lab=vdd}
T {same as the div driver} 1260 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 420 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l53 lab=divb}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l54 lab=e}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l56 lab=vss}
T {as its PMOS} 1260 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 0 730 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 80 700 0 0 {name=C2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 80 670 0 0 {name=l59 lab=e}
C {devices/lab_pin.sym} 80 730 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 160 700 0 0 {name=C3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 160 670 0 0 {name=l61 lab=f}
C {devices/lab_pin.sym} 160 730 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 240 700 0 0 {name=C4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l63 lab=div}
C {devices/lab_pin.sym} 240 730 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 320 700 0 0 {name=C5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 320 670 0 0 {name=l65 lab=divb}
C {devices/lab_pin.sym} 320 730 0 0 {name=l66 lab=vss}
T {wire load on every net} 0 750 0 0 0.2 0.2 {}
