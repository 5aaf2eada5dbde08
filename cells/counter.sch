v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=nsel1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=nsel0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=rst_n}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=q3}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=latch0_up}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=latch0}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=latch0_up}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 lab=vdd}
T {1 fin} 480 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=latch0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=d0}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {1 fin} 900 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=eval0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l16 lab=vdd}
T {1 fin} 1320 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=eval0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=latch0}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=eval0_down}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l20 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=eval0_down}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l24 lab=vss}
T {2 fins, as the stack} 2160 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 lab=q0}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=eval0}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l28 lab=vdd}
T {1 fin} 2580 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 lab=q0}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=eval0}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l31 lab=q0_down}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l32 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l33 lab=q0_down}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3400 0 0 0 {name=l36 lab=vss}
T {1 fin} 3420 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l37 lab=latch1_up}
C {devices/lab_pin.sym} -20 200 0 0 {name=l38 lab=q0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 40 200 0 0 {name=l40 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l41 lab=latch1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 440 230 0 0 {name=l43 lab=latch1_up}
C {devices/lab_pin.sym} 460 200 0 0 {name=l44 lab=vdd}
T {1 fin} 480 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 170 0 0 {name=l45 lab=latch1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l46 lab=q0}
C {devices/lab_pin.sym} 860 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l48 lab=vss}
T {1 fin} 900 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 200 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l49 lab=eval1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l52 lab=vdd}
T {1 fin} 1320 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l53 lab=eval1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l54 lab=latch1}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l55 lab=eval1_down}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l56 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l57 lab=eval1_down}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l60 lab=vss}
T {2 fins, as the stack} 2160 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 170 0 0 {name=l61 lab=q1}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l62 lab=eval1}
C {devices/lab_pin.sym} 2540 230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2560 200 0 0 {name=l64 lab=vdd}
T {1 fin} 2580 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 200 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 170 0 0 {name=l65 lab=q1}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l66 lab=eval1}
C {devices/lab_pin.sym} 2960 230 0 0 {name=l67 lab=q1_down}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l68 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 200 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 170 0 0 {name=l69 lab=q1_down}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 3380 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3400 200 0 0 {name=l72 lab=vss}
T {1 fin} 3420 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l73 lab=latch2_up}
C {devices/lab_pin.sym} -20 400 0 0 {name=l74 lab=q1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 40 400 0 0 {name=l76 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 400 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l77 lab=latch2}
C {devices/lab_pin.sym} 400 400 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 440 430 0 0 {name=l79 lab=latch2_up}
C {devices/lab_pin.sym} 460 400 0 0 {name=l80 lab=vdd}
T {1 fin} 480 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 370 0 0 {name=l81 lab=latch2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l82 lab=q1}
C {devices/lab_pin.sym} 860 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l84 lab=vss}
T {1 fin} 900 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l85 lab=eval2}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l88 lab=vdd}
T {1 fin} 1320 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l89 lab=eval2}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l90 lab=latch2}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l91 lab=eval2_down}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l92 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 400 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l93 lab=eval2_down}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l96 lab=vss}
T {2 fins, as the stack} 2160 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 400 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 370 0 0 {name=l97 lab=q2}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l98 lab=eval2}
C {devices/lab_pin.sym} 2540 430 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l100 lab=vdd}
T {1 fin} 2580 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 400 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 370 0 0 {name=l101 lab=q2}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l102 lab=eval2}
C {devices/lab_pin.sym} 2960 430 0 0 {name=l103 lab=q2_down}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l104 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 400 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 370 0 0 {name=l105 lab=q2_down}
C {devices/lab_pin.sym} 3340 400 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 3380 430 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3400 400 0 0 {name=l108 lab=vss}
T {1 fin} 3420 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l109 lab=latch3_up}
C {devices/lab_pin.sym} -20 600 0 0 {name=l110 lab=q2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 40 600 0 0 {name=l112 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 600 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l113 lab=latch3}
C {devices/lab_pin.sym} 400 600 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 440 630 0 0 {name=l115 lab=latch3_up}
C {devices/lab_pin.sym} 460 600 0 0 {name=l116 lab=vdd}
T {1 fin} 480 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 600 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 570 0 0 {name=l117 lab=latch3}
C {devices/lab_pin.sym} 820 600 0 0 {name=l118 lab=q2}
C {devices/lab_pin.sym} 860 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 880 600 0 0 {name=l120 lab=vss}
T {1 fin} 900 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 600 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l121 lab=eval3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l124 lab=vdd}
T {1 fin} 1320 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 600 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l125 lab=eval3}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l126 lab=latch3}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l127 lab=eval3_down}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l128 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 600 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l129 lab=eval3_down}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l130 lab=clk}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l132 lab=vss}
T {2 fins, as the stack} 2160 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 600 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l133 lab=q3}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l134 lab=eval3}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2560 600 0 0 {name=l136 lab=vdd}
T {1 fin} 2580 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 600 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 570 0 0 {name=l137 lab=q3}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l138 lab=eval3}
C {devices/lab_pin.sym} 2960 630 0 0 {name=l139 lab=q3_down}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l140 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 600 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 570 0 0 {name=l141 lab=q3_down}
C {devices/lab_pin.sym} 3340 600 0 0 {name=l142 lab=clk}
C {devices/lab_pin.sym} 3380 630 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3400 600 0 0 {name=l144 lab=vss}
T {1 fin} 3420 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 800 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l145 lab=latch4_up}
C {devices/lab_pin.sym} -20 800 0 0 {name=l146 lab=q3}
C {devices/lab_pin.sym} 20 830 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 40 800 0 0 {name=l148 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 800 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 770 0 0 {name=l149 lab=latch4}
C {devices/lab_pin.sym} 400 800 0 0 {name=l150 lab=clk}
C {devices/lab_pin.sym} 440 830 0 0 {name=l151 lab=latch4_up}
C {devices/lab_pin.sym} 460 800 0 0 {name=l152 lab=vdd}
T {1 fin} 480 790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 800 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 770 0 0 {name=l153 lab=latch4}
C {devices/lab_pin.sym} 820 800 0 0 {name=l154 lab=q3}
C {devices/lab_pin.sym} 860 830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l156 lab=vss}
T {1 fin} 900 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 800 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l157 lab=eval4}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l158 lab=clk}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l160 lab=vdd}
T {1 fin} 1320 790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 800 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l161 lab=eval4}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l162 lab=latch4}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l163 lab=eval4_down}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l164 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 800 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l165 lab=eval4_down}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l166 lab=clk}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l168 lab=vss}
T {2 fins, as the stack} 2160 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 800 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 770 0 0 {name=l169 lab=q4}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l170 lab=eval4}
C {devices/lab_pin.sym} 2540 830 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l172 lab=vdd}
T {1 fin} 2580 790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 800 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 770 0 0 {name=l173 lab=q4}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l174 lab=eval4}
C {devices/lab_pin.sym} 2960 830 0 0 {name=l175 lab=q4_down}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l176 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 800 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 770 0 0 {name=l177 lab=q4_down}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l178 lab=clk}
C {devices/lab_pin.sym} 3380 830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 3400 800 0 0 {name=l180 lab=vss}
T {1 fin} 3420 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1000 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l181 lab=latch5_up}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l182 lab=q4}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l184 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 990 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 1000 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 970 0 0 {name=l185 lab=latch5}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l186 lab=clk}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l187 lab=latch5_up}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l188 lab=vdd}
T {1 fin} 480 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1000 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 970 0 0 {name=l189 lab=latch5}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l190 lab=q4}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l192 lab=vss}
T {1 fin} 900 990 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 1000 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l193 lab=eval5}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l194 lab=clk}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l196 lab=vdd}
T {1 fin} 1320 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 1000 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l197 lab=eval5}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l198 lab=latch5}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l199 lab=eval5_down}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l200 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1000 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l201 lab=eval5_down}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l202 lab=clk}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l204 lab=vss}
T {2 fins, as the stack} 2160 990 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 1000 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 970 0 0 {name=l205 lab=q5}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l206 lab=eval5}
C {devices/lab_pin.sym} 2540 1030 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2560 1000 0 0 {name=l208 lab=vdd}
T {1 fin} 2580 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 1000 0 0 {name=N53 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 970 0 0 {name=l209 lab=q5}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l210 lab=eval5}
C {devices/lab_pin.sym} 2960 1030 0 0 {name=l211 lab=q5_down}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l212 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 1000 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 970 0 0 {name=l213 lab=q5_down}
C {devices/lab_pin.sym} 3340 1000 0 0 {name=l214 lab=clk}
C {devices/lab_pin.sym} 3380 1030 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3400 1000 0 0 {name=l216 lab=vss}
T {1 fin} 3420 990 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l217 lab=latch6_up}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l218 lab=q5}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l220 lab=vdd}
T {1 fin: 3.4 GHz leaves a wide margin, and the clock load stays small} 60 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 1200 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l221 lab=latch6}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l222 lab=clk}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l223 lab=latch6_up}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l224 lab=vdd}
T {1 fin} 480 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1200 0 0 {name=N57 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l225 lab=latch6}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l226 lab=q5}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l228 lab=vss}
T {1 fin} 900 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 1200 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l229 lab=eval6}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l230 lab=clk}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l232 lab=vdd}
T {1 fin} 1320 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 1200 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l233 lab=eval6}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l234 lab=latch6}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l235 lab=eval6_down}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l236 lab=vss}
T {2 fins: the dynamic node falls ahead of the output stack} 1740 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1200 0 0 {name=N60 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l237 lab=eval6_down}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l238 lab=clk}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l240 lab=vss}
T {2 fins, as the stack} 2160 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 1200 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l241 lab=q6}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l242 lab=eval6}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2560 1200 0 0 {name=l244 lab=vdd}
T {1 fin} 2580 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 1200 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 1170 0 0 {name=l245 lab=q6}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l246 lab=eval6}
C {devices/lab_pin.sym} 2960 1230 0 0 {name=l247 lab=q6_down}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l248 lab=vss}
T {1 fin: on the output side, so no discharged node shares charge with q} 3000 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 1200 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 1170 0 0 {name=l249 lab=q6_down}
C {devices/lab_pin.sym} 3340 1200 0 0 {name=l250 lab=clk}
C {devices/lab_pin.sym} 3380 1230 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 3400 1200 0 0 {name=l252 lab=vss}
T {1 fin} 3420 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1500 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l253 lab=eval4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l254 lab=rst}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l255 lab=eval4_down}
C {devices/lab_pin.sym} 40 1500 0 0 {name=l256 lab=vss}
T {1 fin: in reset it empties eval4 in every high clock phase, so q4 is held high and the feedback settles q0 to q3 at 0, 1, 0, 1, the state just after a rising edge of q3: the first div edge after a release comes a whole period later at every N. Reset lasts 7 clocks or more, so one fin is ample} 60 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 1500 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l257 lab=d0}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l258 lab=q3}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l259 lab=fb_a}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l260 lab=vss}
T {1 fin: ends the low run of q0} 480 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 840 1500 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l261 lab=fb_a}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l262 lab=q5}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l264 lab=vss}
T {1 fin} 900 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1260 1500 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l265 lab=d0}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l266 lab=q0}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l267 lab=fb_b}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l268 lab=vss}
T {2 fins: shared by the three branches below} 1320 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1680 1500 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l269 lab=fb_b}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l270 lab=q4b}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l272 lab=vss}
T {1 fin: holds q0 high for five clocks} 1740 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2100 1500 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l273 lab=fb_b}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l274 lab=sel12}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l275 lab=fb_c}
C {devices/lab_pin.sym} 2140 1500 0 0 {name=l276 lab=vss}
T {1 fin, static select} 2160 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2520 1500 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1470 0 0 {name=l277 lab=fb_c}
C {devices/lab_pin.sym} 2500 1500 0 0 {name=l278 lab=q5}
C {devices/lab_pin.sym} 2540 1530 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2560 1500 0 0 {name=l280 lab=vss}
T {1 fin: sixth clock at N = 24} 2580 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2940 1500 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2960 1470 0 0 {name=l281 lab=fb_b}
C {devices/lab_pin.sym} 2920 1500 0 0 {name=l282 lab=sel13}
C {devices/lab_pin.sym} 2960 1530 0 0 {name=l283 lab=fb_d}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l284 lab=vss}
T {1 fin, static select} 3000 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3360 1500 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 1470 0 0 {name=l285 lab=fb_d}
C {devices/lab_pin.sym} 3340 1500 0 0 {name=l286 lab=q6b}
C {devices/lab_pin.sym} 3380 1530 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 3400 1500 0 0 {name=l288 lab=vss}
T {1 fin: seventh clock at N = 26} 3420 1490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 1700 0 0 {name=N74 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l293 lab=fb_up2}
C {devices/lab_pin.sym} 400 1700 0 0 {name=l294 lab=q3}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l296 lab=vdd}
T {2 fins: four in series still settle within a period at ss} 480 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 1700 0 0 {name=N75 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 1670 0 0 {name=l297 lab=fb_up2}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l298 lab=q5}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l300 lab=vdd}
T {2 fins, as the stack} 900 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1260 1700 0 0 {name=N76 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 1670 0 0 {name=l301 lab=d0}
C {devices/lab_pin.sym} 1240 1700 0 0 {name=l302 lab=q0}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=l303 lab=fb_up2}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l304 lab=vdd}
T {2 fins, as the stack} 1320 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1680 1700 0 0 {name=N77 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l305 lab=fb_up3}
C {devices/lab_pin.sym} 1660 1700 0 0 {name=l306 lab=q4b}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l307 lab=fb_up2}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l308 lab=vdd}
T {2 fins, as the stack} 1740 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 1700 0 0 {name=N78 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l309 lab=fb_up4}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l310 lab=sel12}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l311 lab=fb_up3}
C {devices/lab_pin.sym} 2140 1700 0 0 {name=l312 lab=vdd}
T {2 fins, as the stack} 2160 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 1700 0 0 {name=N79 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2540 1670 0 0 {name=l313 lab=fb_up4}
C {devices/lab_pin.sym} 2500 1700 0 0 {name=l314 lab=q5}
C {devices/lab_pin.sym} 2540 1730 0 0 {name=l315 lab=fb_up3}
C {devices/lab_pin.sym} 2560 1700 0 0 {name=l316 lab=vdd}
T {2 fins, as the stack} 2580 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2940 1700 0 0 {name=N80 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2960 1670 0 0 {name=l317 lab=d0}
C {devices/lab_pin.sym} 2920 1700 0 0 {name=l318 lab=sel13}
C {devices/lab_pin.sym} 2960 1730 0 0 {name=l319 lab=fb_up4}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l320 lab=vdd}
T {2 fins, as the stack} 3000 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3360 1700 0 0 {name=N81 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3380 1670 0 0 {name=l321 lab=d0}
C {devices/lab_pin.sym} 3340 1700 0 0 {name=l322 lab=q6b}
C {devices/lab_pin.sym} 3380 1730 0 0 {name=l323 lab=fb_up4}
C {devices/lab_pin.sym} 3400 1700 0 0 {name=l324 lab=vdd}
T {2 fins, as the stack} 3420 1690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1900 0 0 {name=N82 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l325 lab=q4b}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l326 lab=q4}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 40 1900 0 0 {name=l328 lab=vdd}
T {1 fin: the flops invert, so this tap needs the other polarity} 60 1890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 1900 0 0 {name=N83 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1870 0 0 {name=l329 lab=q4b}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l330 lab=q4}
C {devices/lab_pin.sym} 440 1930 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l332 lab=vss}
T {1 fin} 480 1890 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 1900 0 0 {name=N84 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1870 0 0 {name=l333 lab=q6b}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l334 lab=q6}
C {devices/lab_pin.sym} 860 1930 0 0 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l336 lab=vdd}
T {1 fin: the flops invert, so this tap needs the other polarity} 900 1890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1260 1900 0 0 {name=N85 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1870 0 0 {name=l337 lab=q6b}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l338 lab=q6}
C {devices/lab_pin.sym} 1280 1930 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=l340 lab=vss}
T {1 fin} 1320 1890 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 2250 0 0 {name=X1}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l357 lab=vss}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l358 lab=vdd}
C {devices/lab_pin.sym} -40 2250 0 0 {name=l359 lab=nsel1}
C {devices/lab_pin.sym} 40 2250 0 0 {name=l360 lab=nsel1b}
T {kit inverter at the input} -40 2295 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 300 2250 0 0 {name=X2}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l361 lab=vss}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 260 2250 0 0 {name=l363 lab=nsel0}
C {devices/lab_pin.sym} 340 2250 0 0 {name=l364 lab=nsel0b}
T {kit inverter at the input} 260 2295 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 600 2250 0 0 {name=X3}
C {devices/lab_pin.sym} 600 2280 0 0 {name=l365 lab=vss}
C {devices/lab_pin.sym} 600 2220 0 0 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 560 2250 0 0 {name=l367 lab=rst_n}
C {devices/lab_pin.sym} 640 2250 0 0 {name=l368 lab=rst}
T {kit inverter at the input} 560 2295 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 900 2250 0 0 {name=X4}
C {devices/lab_pin.sym} 900 2280 0 0 {name=l369 lab=vss}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 860 2250 0 0 {name=l371 lab=nsel1b}
C {devices/lab_pin.sym} 940 2250 0 0 {name=l372 lab=sel13}
T {true select for divide by 13} 860 2295 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1200 2250 0 0 {name=X5}
C {devices/lab_pin.sym} 1200 2280 0 0 {name=l373 lab=vss}
C {devices/lab_pin.sym} 1200 2220 0 0 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 1160 2250 0 0 {name=l375 lab=nsel0b}
C {devices/lab_pin.sym} 1240 2250 0 0 {name=l376 lab=sel12}
T {true select for divide by 12} 1160 2295 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2500 0 0 {name=C1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l377 lab=latch0_up}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 120 2500 0 0 {name=C2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 2470 0 0 {name=l379 lab=d0}
C {devices/lab_pin.sym} 120 2530 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 240 2500 0 0 {name=C3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 2470 0 0 {name=l381 lab=latch0}
C {devices/lab_pin.sym} 240 2530 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 360 2500 0 0 {name=C4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 2470 0 0 {name=l383 lab=clk}
C {devices/lab_pin.sym} 360 2530 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 480 2500 0 0 {name=C5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 2470 0 0 {name=l385 lab=eval0}
C {devices/lab_pin.sym} 480 2530 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 600 2500 0 0 {name=C6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l387 lab=eval0_down}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 720 2500 0 0 {name=C7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l389 lab=q0}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l390 lab=vss}
C {devices/capa.sym} 840 2500 0 0 {name=C8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 2470 0 0 {name=l391 lab=q0_down}
C {devices/lab_pin.sym} 840 2530 0 0 {name=l392 lab=vss}
C {devices/capa.sym} 960 2500 0 0 {name=C9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 2470 0 0 {name=l393 lab=latch1_up}
C {devices/lab_pin.sym} 960 2530 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 1080 2500 0 0 {name=C10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1080 2470 0 0 {name=l395 lab=latch1}
C {devices/lab_pin.sym} 1080 2530 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 0 2620 0 0 {name=C11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l397 lab=eval1}
C {devices/lab_pin.sym} 0 2650 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 120 2620 0 0 {name=C12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 2590 0 0 {name=l399 lab=eval1_down}
C {devices/lab_pin.sym} 120 2650 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 240 2620 0 0 {name=C13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 2590 0 0 {name=l401 lab=q1}
C {devices/lab_pin.sym} 240 2650 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 360 2620 0 0 {name=C14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 2590 0 0 {name=l403 lab=q1_down}
C {devices/lab_pin.sym} 360 2650 0 0 {name=l404 lab=vss}
C {devices/capa.sym} 480 2620 0 0 {name=C15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 2590 0 0 {name=l405 lab=latch2_up}
C {devices/lab_pin.sym} 480 2650 0 0 {name=l406 lab=vss}
C {devices/capa.sym} 600 2620 0 0 {name=C16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 2590 0 0 {name=l407 lab=latch2}
C {devices/lab_pin.sym} 600 2650 0 0 {name=l408 lab=vss}
C {devices/capa.sym} 720 2620 0 0 {name=C17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 2590 0 0 {name=l409 lab=eval2}
C {devices/lab_pin.sym} 720 2650 0 0 {name=l410 lab=vss}
C {devices/capa.sym} 840 2620 0 0 {name=C18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 2590 0 0 {name=l411 lab=eval2_down}
C {devices/lab_pin.sym} 840 2650 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 960 2620 0 0 {name=C19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 2590 0 0 {name=l413 lab=q2}
C {devices/lab_pin.sym} 960 2650 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 1080 2620 0 0 {name=C20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1080 2590 0 0 {name=l415 lab=q2_down}
C {devices/lab_pin.sym} 1080 2650 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 0 2740 0 0 {name=C21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 2710 0 0 {name=l417 lab=latch3_up}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 120 2740 0 0 {name=C22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 2710 0 0 {name=l419 lab=latch3}
C {devices/lab_pin.sym} 120 2770 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 240 2740 0 0 {name=C23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 2710 0 0 {name=l421 lab=eval3}
C {devices/lab_pin.sym} 240 2770 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 360 2740 0 0 {name=C24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 2710 0 0 {name=l423 lab=eval3_down}
C {devices/lab_pin.sym} 360 2770 0 0 {name=l424 lab=vss}
C {devices/capa.sym} 480 2740 0 0 {name=C25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 2710 0 0 {name=l425 lab=q3}
C {devices/lab_pin.sym} 480 2770 0 0 {name=l426 lab=vss}
C {devices/capa.sym} 600 2740 0 0 {name=C26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 2710 0 0 {name=l427 lab=q3_down}
C {devices/lab_pin.sym} 600 2770 0 0 {name=l428 lab=vss}
C {devices/capa.sym} 720 2740 0 0 {name=C27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 2710 0 0 {name=l429 lab=latch4_up}
C {devices/lab_pin.sym} 720 2770 0 0 {name=l430 lab=vss}
C {devices/capa.sym} 840 2740 0 0 {name=C28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 2710 0 0 {name=l431 lab=latch4}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l432 lab=vss}
C {devices/capa.sym} 960 2740 0 0 {name=C29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 2710 0 0 {name=l433 lab=eval4}
C {devices/lab_pin.sym} 960 2770 0 0 {name=l434 lab=vss}
C {devices/capa.sym} 1080 2740 0 0 {name=C30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1080 2710 0 0 {name=l435 lab=eval4_down}
C {devices/lab_pin.sym} 1080 2770 0 0 {name=l436 lab=vss}
C {devices/capa.sym} 0 2860 0 0 {name=C31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l437 lab=q4}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l438 lab=vss}
C {devices/capa.sym} 120 2860 0 0 {name=C32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 2830 0 0 {name=l439 lab=q4_down}
C {devices/lab_pin.sym} 120 2890 0 0 {name=l440 lab=vss}
C {devices/capa.sym} 240 2860 0 0 {name=C33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 2830 0 0 {name=l441 lab=latch5_up}
C {devices/lab_pin.sym} 240 2890 0 0 {name=l442 lab=vss}
C {devices/capa.sym} 360 2860 0 0 {name=C34 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 2830 0 0 {name=l443 lab=latch5}
C {devices/lab_pin.sym} 360 2890 0 0 {name=l444 lab=vss}
C {devices/capa.sym} 480 2860 0 0 {name=C35 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 2830 0 0 {name=l445 lab=eval5}
C {devices/lab_pin.sym} 480 2890 0 0 {name=l446 lab=vss}
C {devices/capa.sym} 600 2860 0 0 {name=C36 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l447 lab=eval5_down}
C {devices/lab_pin.sym} 600 2890 0 0 {name=l448 lab=vss}
C {devices/capa.sym} 720 2860 0 0 {name=C37 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l449 lab=q5}
C {devices/lab_pin.sym} 720 2890 0 0 {name=l450 lab=vss}
C {devices/capa.sym} 840 2860 0 0 {name=C38 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 2830 0 0 {name=l451 lab=q5_down}
C {devices/lab_pin.sym} 840 2890 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 960 2860 0 0 {name=C39 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 2830 0 0 {name=l453 lab=latch6_up}
C {devices/lab_pin.sym} 960 2890 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 1080 2860 0 0 {name=C40 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1080 2830 0 0 {name=l455 lab=latch6}
C {devices/lab_pin.sym} 1080 2890 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 0 2980 0 0 {name=C41 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l457 lab=eval6}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 120 2980 0 0 {name=C42 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 2950 0 0 {name=l459 lab=eval6_down}
C {devices/lab_pin.sym} 120 3010 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 240 2980 0 0 {name=C43 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 2950 0 0 {name=l461 lab=q6}
C {devices/lab_pin.sym} 240 3010 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 360 2980 0 0 {name=C44 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 2950 0 0 {name=l463 lab=q6_down}
C {devices/lab_pin.sym} 360 3010 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 480 2980 0 0 {name=C45 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 2950 0 0 {name=l465 lab=rst}
C {devices/lab_pin.sym} 480 3010 0 0 {name=l466 lab=vss}
C {devices/capa.sym} 600 2980 0 0 {name=C46 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 2950 0 0 {name=l467 lab=q4b}
C {devices/lab_pin.sym} 600 3010 0 0 {name=l468 lab=vss}
C {devices/capa.sym} 720 2980 0 0 {name=C47 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 2950 0 0 {name=l469 lab=q6b}
C {devices/lab_pin.sym} 720 3010 0 0 {name=l470 lab=vss}
C {devices/capa.sym} 840 2980 0 0 {name=C48 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 2950 0 0 {name=l471 lab=nsel1b}
C {devices/lab_pin.sym} 840 3010 0 0 {name=l472 lab=vss}
C {devices/capa.sym} 960 2980 0 0 {name=C49 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 2950 0 0 {name=l473 lab=nsel0b}
C {devices/lab_pin.sym} 960 3010 0 0 {name=l474 lab=vss}
C {devices/capa.sym} 1080 2980 0 0 {name=C50 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1080 2950 0 0 {name=l475 lab=sel12}
C {devices/lab_pin.sym} 1080 3010 0 0 {name=l476 lab=vss}
C {devices/capa.sym} 0 3100 0 0 {name=C51 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l477 lab=sel13}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l478 lab=vss}
C {devices/capa.sym} 120 3100 0 0 {name=C52 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l479 lab=fb_a}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l480 lab=vss}
C {devices/capa.sym} 240 3100 0 0 {name=C53 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 3070 0 0 {name=l481 lab=fb_b}
C {devices/lab_pin.sym} 240 3130 0 0 {name=l482 lab=vss}
C {devices/capa.sym} 360 3100 0 0 {name=C54 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 3070 0 0 {name=l483 lab=fb_c}
C {devices/lab_pin.sym} 360 3130 0 0 {name=l484 lab=vss}
C {devices/capa.sym} 480 3100 0 0 {name=C55 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 480 3070 0 0 {name=l485 lab=fb_d}
C {devices/lab_pin.sym} 480 3130 0 0 {name=l486 lab=vss}
C {devices/capa.sym} 720 3100 0 0 {name=C57 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 3070 0 0 {name=l489 lab=fb_up2}
C {devices/lab_pin.sym} 720 3130 0 0 {name=l490 lab=vss}
C {devices/capa.sym} 840 3100 0 0 {name=C58 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 3070 0 0 {name=l491 lab=fb_up3}
C {devices/lab_pin.sym} 840 3130 0 0 {name=l492 lab=vss}
C {devices/capa.sym} 960 3100 0 0 {name=C59 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 3070 0 0 {name=l493 lab=fb_up4}
C {devices/lab_pin.sym} 960 3130 0 0 {name=l494 lab=vss}
C {devices/capa.sym} 120 3220 0 0 {name=C62 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 120 3190 0 0 {name=l499 lab=nsel1}
C {devices/lab_pin.sym} 120 3250 0 0 {name=l500 lab=vss}
C {devices/capa.sym} 240 3220 0 0 {name=C63 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 240 3190 0 0 {name=l501 lab=nsel0}
C {devices/lab_pin.sym} 240 3250 0 0 {name=l502 lab=vss}
C {devices/capa.sym} 360 3220 0 0 {name=C64 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 360 3190 0 0 {name=l503 lab=rst_n}
C {devices/lab_pin.sym} 360 3250 0 0 {name=l504 lab=vss}
T {wire load on every net} 0 2420 0 0 0.25 0.25 {}
T {junction geometry comes from nfin in the FinFET model, so no areas are given} -400 -480 0 0 0.25 0.25 {}
