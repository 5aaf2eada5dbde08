v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=qb}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=first_up}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 lab=vdd}
T {2 fins: the latch node settles within half of a 6.8 GHz period at ss} 60 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=first}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=first_up}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 lab=vdd}
T {2 fins, matched to the stack above} 480 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=first}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=toggle}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {2 fins: pulls the latch node down while clk is high} 900 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=second}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 40 200 0 0 {name=l16 lab=vdd}
T {2 fins: precharges the dynamic node in the low phase} 60 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 170 0 0 {name=l17 lab=second}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=first}
C {devices/lab_pin.sym} 440 230 0 0 {name=l19 lab=second_down}
C {devices/lab_pin.sym} 460 200 0 0 {name=l20 lab=vss}
T {2 fins: evaluates within the high phase at ss} 480 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 170 0 0 {name=l21 lab=second_down}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 860 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l24 lab=vss}
T {2 fins, equal to the stack above} 900 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 lab=toggle}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=second}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 40 400 0 0 {name=l28 lab=vdd}
T {2 fins: drives the feedback and the output inverter} 60 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 370 0 0 {name=l29 lab=toggle}
C {devices/lab_pin.sym} 400 400 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 440 430 0 0 {name=l31 lab=toggle_down}
C {devices/lab_pin.sym} 460 400 0 0 {name=l32 lab=vss}
T {2 fins: clock-gated pull-down} 480 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 370 0 0 {name=l33 lab=toggle_down}
C {devices/lab_pin.sym} 820 400 0 0 {name=l34 lab=second}
C {devices/lab_pin.sym} 860 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 lab=vss}
T {2 fins, equal to the stack above} 900 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 700 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 670 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l38 lab=toggle}
C {devices/lab_pin.sym} 20 730 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 40 700 0 0 {name=l40 lab=vdd}
T {2 fins: light load on the dynamic output node} 60 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 700 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 670 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 400 700 0 0 {name=l42 lab=toggle}
C {devices/lab_pin.sym} 440 730 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 460 700 0 0 {name=l44 lab=vss}
T {2 fins, as its PMOS} 480 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 900 0 0 {name=N12 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 870 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 40 900 0 0 {name=l48 lab=vdd}
T {4 fins: drives the 35 clock fins of the counter} 60 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 900 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 440 870 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 400 900 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 440 930 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 460 900 0 0 {name=l52 lab=vss}
T {4 fins, as its PMOS} 480 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=C1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l53 lab=first_up}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 1520 0 0 0 {name=C2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l55 lab=toggle}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 1640 0 0 0 {name=C3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l57 lab=first}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1760 0 0 0 {name=C4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l59 lab=clk}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 1880 0 0 0 {name=C5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l61 lab=second}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=C6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l63 lab=second_down}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 2120 0 0 0 {name=C7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l65 lab=toggle_down}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 2240 0 0 0 {name=C8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l67 lab=qb}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 2360 0 0 0 {name=C9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l70 lab=vss}
T {wire load on every net} 1400 -80 0 0 0.25 0.25 {}
T {junction geometry comes from nfin in the FinFET model, so no areas are given} -400 -480 0 0 0.25 0.25 {}
