v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=refo}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=divb}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=early}
T {bbpd: StrongARM sampler on the rising refo edge, NAND SR latch, retimed on the falling edge} -400 -360 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=da}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=div}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l4 lab=vdd}
T {two inverters delay div by the sampler's own aperture delay} 60 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=da}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=div}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 40 60 0 0 {name=l8 lab=vss}
T {3 fins: thresholds +0.45 and +0.48 ps after an early and a late call (tt), +0.69 and +0.72 (ss), +0.10 and +0.06 (ff) (detector cell bench, schematic); with 2.9 ps steps through the edges 1 fin gave -2.2 ps, 2 fins -0.55 ps and 3 fins -0.01 ps at tt} 60 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l9 lab=di}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=da}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l12 lab=vdd}
T {2 fins into the input pair: 3 fins moved tt by -0.16 ps, and 1 fin by +0.16 ps with a 2-fin first stage (2.9 ps steps through the edges, detector cell bench)} 460 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=di}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 60 0 0 {name=l16 lab=vss}
T {matches the PMOS} 460 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 300 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=dba}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=divb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 40 300 0 0 {name=l20 lab=vdd}
T {same as the div side} 60 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 420 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 390 0 0 {name=l21 lab=dba}
C {devices/lab_pin.sym} -20 420 0 0 {name=l22 lab=divb}
C {devices/lab_pin.sym} 20 450 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 40 420 0 0 {name=l24 lab=vss}
T {same as the div side} 60 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 300 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=dib}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=dba}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 440 300 0 0 {name=l28 lab=vdd}
T {same as the div side} 460 290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 420 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 390 0 0 {name=l29 lab=dib}
C {devices/lab_pin.sym} 380 420 0 0 {name=l30 lab=dba}
C {devices/lab_pin.sym} 420 450 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 440 420 0 0 {name=l32 lab=vss}
T {same as the div side} 460 410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 600 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 570 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l34 lab=refo}
C {devices/lab_pin.sym} 920 630 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l36 lab=vss}
T {tail: fast turn-on from the refo edge} 960 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 420 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 390 0 0 {name=l37 lab=xd}
C {devices/lab_pin.sym} 880 420 0 0 {name=l38 lab=di}
C {devices/lab_pin.sym} 920 450 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 940 420 0 0 {name=l40 lab=vss}
T {input pair, 4 fins for gain over the short aperture} 960 410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 420 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l41 lab=xb}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l42 lab=dib}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l44 lab=vss}
T {input pair} 1360 410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 240 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 210 0 0 {name=l45 lab=od}
C {devices/lab_pin.sym} 880 240 0 0 {name=l46 lab=ob}
C {devices/lab_pin.sym} 920 270 0 0 {name=l47 lab=xd}
C {devices/lab_pin.sym} 940 240 0 0 {name=l48 lab=vss}
T {latch NMOS: od falls when div was high} 960 230 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 240 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l49 lab=ob}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l50 lab=od}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l52 lab=vss}
T {latch NMOS} 1360 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 60 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l53 lab=od}
C {devices/lab_pin.sym} 880 60 0 0 {name=l54 lab=ob}
C {devices/lab_pin.sym} 920 90 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 940 60 0 0 {name=l56 lab=vdd}
T {latch PMOS} 960 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 60 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l57 lab=ob}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l58 lab=od}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l60 lab=vdd}
T {latch PMOS} 1360 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 -120 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l61 lab=od}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l62 lab=refo}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l64 lab=vdd}
T {precharge while refo is low} 960 -130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 -120 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l65 lab=ob}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l66 lab=refo}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l68 lab=vdd}
T {precharge} 1360 -130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 -300 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l69 lab=xd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l70 lab=refo}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l72 lab=vdd}
T {precharge of the inner node clears memory} 960 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 -300 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l73 lab=xb}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l74 lab=refo}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l76 lab=vdd}
T {precharge of the inner node} 1360 -310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 520 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1120 490 0 0 {name=lh1 lab=xd}
C {devices/lab_pin.sym} 1080 520 0 0 {name=lh2 lab=vdd}
C {devices/lab_pin.sym} 1120 550 0 0 {name=lh3 lab=xb}
C {devices/lab_pin.sym} 1140 520 0 0 {name=lh4 lab=vss}
T {always on across the tail nodes, so the winning side keeps its path to the tail and the call holds: 1 fin resolves within 52 ps (tt), 67 (ss) and 49 (ff) at 0.1 ps from the threshold, and the latch at 300 ps agrees with the flop (detector cell bench, schematic)} 1160 510 0 0 0.2 0.2 {}
C {sym/NAND2xp5_ASAP7_75t_R.sym} 1900 0 0 0 {name=X1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1860 -10 0 0 {name=l79 lab=od}
C {devices/lab_pin.sym} 1860 10 0 0 {name=l80 lab=qb}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l81 lab=q}
T {SR latch holds the decision while the sampler precharges} 1960 -10 0 0 0.2 0.2 {}
C {sym/NAND2xp5_ASAP7_75t_R.sym} 1900 200 0 0 {name=X2}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1860 190 0 0 {name=l84 lab=ob}
C {devices/lab_pin.sym} 1860 210 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l86 lab=qb}
T {both outputs load the sampler alike} 1960 190 0 0 0.2 0.2 {}
C {sym/DFFLQNx1_ASAP7_75t_R.sym} 2300 100 0 0 {name=X3}
C {devices/lab_pin.sym} 2300 140 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 2260 110 0 0 {name=l89 lab=refo}
C {devices/lab_pin.sym} 2260 90 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l91 lab=early}
T {falling-edge kit flop: QN of qb gives early = q, half a cycle before the logic samples} 2360 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=C1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l92 lab=da}
C {devices/lab_pin.sym} 0 830 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 80 800 0 0 {name=C2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 80 770 0 0 {name=l94 lab=dba}
C {devices/lab_pin.sym} 80 830 0 0 {name=l95 lab=vss}
C {devices/capa.sym} 160 800 0 0 {name=C3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 160 770 0 0 {name=l96 lab=di}
C {devices/lab_pin.sym} 160 830 0 0 {name=l97 lab=vss}
C {devices/capa.sym} 240 800 0 0 {name=C4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l98 lab=dib}
C {devices/lab_pin.sym} 240 830 0 0 {name=l99 lab=vss}
C {devices/capa.sym} 320 800 0 0 {name=C5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l100 lab=tail}
C {devices/lab_pin.sym} 320 830 0 0 {name=l101 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=C6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l102 lab=xd}
C {devices/lab_pin.sym} 400 830 0 0 {name=l103 lab=vss}
C {devices/capa.sym} 480 800 0 0 {name=C7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l104 lab=xb}
C {devices/lab_pin.sym} 480 830 0 0 {name=l105 lab=vss}
C {devices/capa.sym} 560 800 0 0 {name=C8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 560 770 0 0 {name=l106 lab=od}
C {devices/lab_pin.sym} 560 830 0 0 {name=l107 lab=vss}
C {devices/capa.sym} 640 800 0 0 {name=C9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l108 lab=ob}
C {devices/lab_pin.sym} 640 830 0 0 {name=l109 lab=vss}
C {devices/capa.sym} 720 800 0 0 {name=C10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 720 830 0 0 {name=l111 lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=C11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l112 lab=qb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l113 lab=vss}
C {devices/capa.sym} 880 800 0 0 {name=C12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 880 770 0 0 {name=l114 lab=early}
C {devices/lab_pin.sym} 880 830 0 0 {name=l115 lab=vss}
T {wire load on every net} 0 850 0 0 0.2 0.2 {}
