v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ref}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=refo}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=refob}
T {refbuf: AC-coupled self-biased squarer and low-skew splitter} -400 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 0 0 0 {name=C1 value=\{100f*cap_scale\} m=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 lab=a}
T {AC coupling, 6 kohm at 250 MHz against the Miller-reduced bias resistor} -280 -10 0 0 0.2 0.2 {}
C {devices/res.sym} -300 160 0 0 {name=R1 value=\{40k*res_scale\} m=1}
C {devices/lab_pin.sym} -300 130 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} -300 190 0 0 {name=l4 lab=s1}
T {bias at the trip point, settles in about 2 ns} -280 150 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l8 lab=vdd}
T {long and narrow: little class-A current, light load on the input} 60 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 40 60 0 0 {name=l12 lab=vss}
T {matches the PMOS, trip near vdd/2} 60 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=s2}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l16 lab=vdd}
T {gain stage, fan-out kept low for slope} 460 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=s1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 440 60 0 0 {name=l20 lab=vss}
T {matches the PMOS, trip near vdd/2} 460 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -60 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l21 lab=s3}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l22 lab=s2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l24 lab=vdd}
T {gain stage} 860 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l25 lab=s3}
C {devices/lab_pin.sym} 780 60 0 0 {name=l26 lab=s2}
C {devices/lab_pin.sym} 820 90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 840 60 0 0 {name=l28 lab=vss}
T {matches the PMOS, trip near vdd/2} 860 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -60 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l29 lab=s4}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l30 lab=s3}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l32 lab=vdd}
T {drives the splitter and overpowers its cross-coupled pair} 1260 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l33 lab=s4}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l34 lab=s3}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l36 lab=vss}
T {matches the PMOS, trip near vdd/2} 1260 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -60 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l37 lab=e}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l38 lab=s4}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=l40 lab=vdd}
T {3 fins against the 2-fin pass gate: least refo-refob skew} 1660 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 60 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 lab=e}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l42 lab=s4}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1640 60 0 0 {name=l44 lab=vss}
T {inverting branch} 1660 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l45 lab=f}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l47 lab=s4}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l48 lab=vdd}
T {pass gate: delay of one inverter, sized for least skew} 1660 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 420 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l49 lab=f}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l51 lab=s4}
C {devices/lab_pin.sym} 1640 420 0 0 {name=l52 lab=vss}
T {pass gate NMOS, equal to the PMOS} 1660 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 -60 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l53 lab=e}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l54 lab=f}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2040 -60 0 0 {name=l56 lab=vdd}
T {one-fin cross-coupled pair pulls e and f together and loses to the drivers} 2060 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 60 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l57 lab=e}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l58 lab=f}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l60 lab=vss}
T {cross-coupled pair} 2060 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 300 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l61 lab=f}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l62 lab=e}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l64 lab=vdd}
T {cross-coupled pair} 2060 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 420 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l65 lab=f}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l66 lab=e}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2040 420 0 0 {name=l68 lab=vss}
T {cross-coupled pair} 2060 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 -60 0 0 {name=N17 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 2420 -90 0 0 {name=l69 lab=refo}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l70 lab=e}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2440 -60 0 0 {name=l72 lab=vdd}
T {driver: edges under 15 ps into detector, logic bridge and corrector} 2460 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 60 0 0 {name=N18 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l73 lab=refo}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l74 lab=e}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2440 60 0 0 {name=l76 lab=vss}
T {4 to 5 fins balances refo rise against refob fall} 2460 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 300 0 0 {name=N19 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l77 lab=refob}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l78 lab=f}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l80 lab=vdd}
T {same as the refo driver} 2460 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 420 0 0 {name=N20 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l81 lab=refob}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l82 lab=f}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2440 420 0 0 {name=l84 lab=vss}
T {same as the refo driver} 2460 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 -60 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 -90 0 0 {name=l85 lab=refo}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l86 lab=refob}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2840 -60 0 0 {name=l88 lab=vdd}
T {weak output latch trims the last skew} 2860 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 60 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l89 lab=refo}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l90 lab=refob}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2840 60 0 0 {name=l92 lab=vss}
T {weak output latch} 2860 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 300 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l93 lab=refob}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l94 lab=refo}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l96 lab=vdd}
T {weak output latch} 2860 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 420 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l97 lab=refob}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l98 lab=refo}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2840 420 0 0 {name=l100 lab=vss}
T {weak output latch} 2860 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=C2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l101 lab=ref}
C {devices/lab_pin.sym} 0 730 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 80 700 0 0 {name=C3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 80 670 0 0 {name=l103 lab=a}
C {devices/lab_pin.sym} 80 730 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 160 700 0 0 {name=C4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 160 670 0 0 {name=l105 lab=s1}
C {devices/lab_pin.sym} 160 730 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 240 700 0 0 {name=C5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l107 lab=s2}
C {devices/lab_pin.sym} 240 730 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 320 700 0 0 {name=C6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 320 670 0 0 {name=l109 lab=s3}
C {devices/lab_pin.sym} 320 730 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=C7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l111 lab=s4}
C {devices/lab_pin.sym} 400 730 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 480 700 0 0 {name=C8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 670 0 0 {name=l113 lab=e}
C {devices/lab_pin.sym} 480 730 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 560 700 0 0 {name=C9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 560 670 0 0 {name=l115 lab=f}
C {devices/lab_pin.sym} 560 730 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 640 700 0 0 {name=C10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 640 670 0 0 {name=l117 lab=refo}
C {devices/lab_pin.sym} 640 730 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 720 700 0 0 {name=C11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l119 lab=refob}
C {devices/lab_pin.sym} 720 730 0 0 {name=l120 lab=vss}
T {wire load on every net} 0 750 0 0 0.2 0.2 {}
