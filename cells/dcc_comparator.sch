v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=ve}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=vo}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=cal_en}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=strobe}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=dec}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=tick}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=decided}
T {clock} -20 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -200 0 0 {name=Ncgpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=ckn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=strobe}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=vdd}
T {clock gate, held in precharge while cal_en is low} 90 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -70 0 0 {name=Ncgpb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l5 lab=ckn}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l6 lab=cal_en}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l8 lab=vdd}
T {parallel pull-up as above} 90 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=Ncgna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=ckn}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=strobe}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=cg_m}
C {devices/lab_pin.sym} 40 60 0 0 {name=l12 lab=vss}
T {stacked pull-down} 90 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 190 0 0 {name=Ncgnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l13 lab=cg_m}
C {devices/lab_pin.sym} -20 190 0 0 {name=l14 lab=cal_en}
C {devices/lab_pin.sym} 20 220 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 40 190 0 0 {name=l16 lab=vss}
T {stack as above} 90 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 320 0 0 {name=Ncdp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 40 320 0 0 {name=l20 lab=vdd}
T {tail and four precharge gates} 90 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 450 0 0 {name=Ncdn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 420 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 20 480 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 40 450 0 0 {name=l24 lab=vss}
T {n side as above} 90 440 0 0 0.2 0.2 {}
T {strongarm} 500 -320 0 0 0.3 0.3 {}
C {sym/nfet.sym} 520 -200 0 0 {name=Ntail model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l28 lab=vss}
T {tail, 6 fins: decides 2 mV well inside the 50 ps before reset} 610 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 -70 0 0 {name=Nie model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l29 lab=xe}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l30 lab=ve}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l32 lab=vss}
T {input pair, 4 fins} 610 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 60 0 0 {name=Nio model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 30 0 0 {name=l33 lab=xo}
C {devices/lab_pin.sym} 500 60 0 0 {name=l34 lab=vo}
C {devices/lab_pin.sym} 540 90 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 560 60 0 0 {name=l36 lab=vss}
T {input pair, 4 fins} 610 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 190 0 0 {name=Nle model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 160 0 0 {name=l37 lab=oe}
C {devices/lab_pin.sym} 500 190 0 0 {name=l38 lab=oo}
C {devices/lab_pin.sym} 540 220 0 0 {name=l39 lab=xe}
C {devices/lab_pin.sym} 560 190 0 0 {name=l40 lab=vss}
T {cross-coupled n, 2 fins} 610 180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 320 0 0 {name=Nlo model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=oo}
C {devices/lab_pin.sym} 500 320 0 0 {name=l42 lab=oe}
C {devices/lab_pin.sym} 540 350 0 0 {name=l43 lab=xo}
C {devices/lab_pin.sym} 560 320 0 0 {name=l44 lab=vss}
T {cross-coupled n, 2 fins} 610 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 450 0 0 {name=Nle2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 420 0 0 {name=l45 lab=oe}
C {devices/lab_pin.sym} 500 450 0 0 {name=l46 lab=oo}
C {devices/lab_pin.sym} 540 480 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 560 450 0 0 {name=l48 lab=vdd}
T {cross-coupled p, 2 fins} 610 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 580 0 0 {name=Nlo2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 550 0 0 {name=l49 lab=oo}
C {devices/lab_pin.sym} 500 580 0 0 {name=l50 lab=oe}
C {devices/lab_pin.sym} 540 610 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 560 580 0 0 {name=l52 lab=vdd}
T {cross-coupled p, 2 fins} 610 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 710 0 0 {name=Npe model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 680 0 0 {name=l53 lab=oe}
C {devices/lab_pin.sym} 500 710 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 540 740 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 560 710 0 0 {name=l56 lab=vdd}
T {precharge, 1 fin} 610 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 840 0 0 {name=Npo model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 810 0 0 {name=l57 lab=oo}
C {devices/lab_pin.sym} 500 840 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 540 870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 560 840 0 0 {name=l60 lab=vdd}
T {precharge, 1 fin} 610 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 970 0 0 {name=Npxe model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 940 0 0 {name=l61 lab=xe}
C {devices/lab_pin.sym} 500 970 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 560 970 0 0 {name=l64 lab=vdd}
T {precharge of the pair drain} 610 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 -200 0 0 {name=Npxo model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l65 lab=xo}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l68 lab=vdd}
T {precharge of the pair drain} 1130 -210 0 0 0.2 0.2 {}
T {sr latch} 1540 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1560 -200 0 0 {name=Nbep model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l69 lab=se}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l70 lab=oe}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l72 lab=vdd}
T {isolates oe from the latch, whose load would depend on the last decision} 1650 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 -70 0 0 {name=Nben model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l73 lab=se}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l74 lab=oe}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l76 lab=vss}
T {n side as above} 1650 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 60 0 0 {name=Nbop model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l77 lab=so}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l78 lab=oo}
C {devices/lab_pin.sym} 1580 90 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l80 lab=vdd}
T {isolates oo, same as the other side} 1650 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 190 0 0 {name=Nbon model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l81 lab=so}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l82 lab=oo}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l84 lab=vss}
T {n side as above} 1650 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 320 0 0 {name=Nsr1pa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l85 lab=dec}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l86 lab=so}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l87 lab=sr1_m}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l88 lab=vdd}
T {latch, dec goes high when oe falls (ve higher)} 1650 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 450 0 0 {name=Nsr1pb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l89 lab=sr1_m}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l90 lab=decb}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l92 lab=vdd}
T {stack as above} 1650 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 580 0 0 {name=Nsr1na model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l93 lab=dec}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l94 lab=so}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1600 580 0 0 {name=l96 lab=vss}
T {parallel pull-down} 1650 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 710 0 0 {name=Nsr1nb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l97 lab=dec}
C {devices/lab_pin.sym} 1540 710 0 0 {name=l98 lab=decb}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1600 710 0 0 {name=l100 lab=vss}
T {parallel pull-down} 1650 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 840 0 0 {name=Nsr2pa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l101 lab=decb}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l102 lab=se}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l103 lab=sr2_m}
C {devices/lab_pin.sym} 1600 840 0 0 {name=l104 lab=vdd}
T {latch, other side} 1650 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 970 0 0 {name=Nsr2pb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 940 0 0 {name=l105 lab=sr2_m}
C {devices/lab_pin.sym} 1540 970 0 0 {name=l106 lab=dec}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l108 lab=vdd}
T {stack as above} 1650 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 -200 0 0 {name=Nsr2na model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l109 lab=decb}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l110 lab=se}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l112 lab=vss}
T {parallel pull-down} 2170 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 -70 0 0 {name=Nsr2nb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l113 lab=decb}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l114 lab=dec}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l116 lab=vss}
T {parallel pull-down} 2170 -80 0 0 0.2 0.2 {}
T {estimated wire load on every net} 2580 -320 0 0 0.3 0.3 {}
C {devices/capa.sym} 2600 -200 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l117 lab=ckn}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 2600 -100 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l119 lab=strobe}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l121 lab=cal_en}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 2600 100 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l123 lab=cg_m}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 2600 200 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l125 lab=ck}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 2600 300 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l127 lab=tail}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2600 400 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l129 lab=xe}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 2600 500 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l131 lab=ve}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 2600 600 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l133 lab=xo}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 2600 700 0 0 {name=Cw10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l135 lab=vo}
C {devices/lab_pin.sym} 2600 730 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 2600 800 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 770 0 0 {name=l137 lab=oe}
C {devices/lab_pin.sym} 2600 830 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 2600 900 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l139 lab=oo}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 2720 -200 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l141 lab=se}
C {devices/lab_pin.sym} 2720 -170 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 2720 -100 0 0 {name=Cw14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l143 lab=so}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 2720 0 0 0 {name=Cw15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l145 lab=dec}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 2720 100 0 0 {name=Cw16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l147 lab=sr1_m}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 2720 200 0 0 {name=Cw17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l149 lab=decb}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 2720 300 0 0 {name=Cw18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l151 lab=sr2_m}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l152 lab=vss}
T {clock toggle} 3000 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 3000 -200 0 0 {name=Ntcip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l1001 lab=tckn}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l1002 lab=ck}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l1003 lab=vdd}
C {devices/lab_pin.sym} 3040 -200 0 0 {name=l1004 lab=vdd}
T {local clock pair, so the toggle adds two gates to ck} 3090 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3000 -70 0 0 {name=Ntcin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l1005 lab=tckn}
C {devices/lab_pin.sym} 2980 -70 0 0 {name=l1006 lab=ck}
C {devices/lab_pin.sym} 3020 -40 0 0 {name=l1007 lab=vss}
C {devices/lab_pin.sym} 3040 -70 0 0 {name=l1008 lab=vss}
C {sym/pfet.sym} 3000 60 0 0 {name=Ntcbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l1009 lab=tck}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l1010 lab=tckn}
C {devices/lab_pin.sym} 3020 90 0 0 {name=l1011 lab=vdd}
C {devices/lab_pin.sym} 3040 60 0 0 {name=l1012 lab=vdd}
C {sym/nfet.sym} 3000 190 0 0 {name=Ntcbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 160 0 0 {name=l1013 lab=tck}
C {devices/lab_pin.sym} 2980 190 0 0 {name=l1014 lab=tckn}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l1015 lab=vss}
C {devices/lab_pin.sym} 3040 190 0 0 {name=l1016 lab=vss}
C {sym/nfet.sym} 3000 320 0 0 {name=Ntgmn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l1017 lab=tm_a}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l1018 lab=tckn}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l1019 lab=ts_a}
C {devices/lab_pin.sym} 3040 320 0 0 {name=l1020 lab=vss}
T {master, open while ck is low} 3090 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3000 450 0 0 {name=Ntgmp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l1021 lab=tm_a}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l1022 lab=tck}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l1023 lab=ts_a}
C {devices/lab_pin.sym} 3040 450 0 0 {name=l1024 lab=vdd}
C {sym/pfet.sym} 3000 580 0 0 {name=Ntmip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l1025 lab=tm_b}
C {devices/lab_pin.sym} 2980 580 0 0 {name=l1026 lab=tm_a}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l1027 lab=vdd}
C {devices/lab_pin.sym} 3040 580 0 0 {name=l1028 lab=vdd}
C {sym/nfet.sym} 3000 710 0 0 {name=Ntmin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 680 0 0 {name=l1029 lab=tm_b}
C {devices/lab_pin.sym} 2980 710 0 0 {name=l1030 lab=tm_a}
C {devices/lab_pin.sym} 3020 740 0 0 {name=l1031 lab=vss}
C {devices/lab_pin.sym} 3040 710 0 0 {name=l1032 lab=vss}
C {sym/pfet.sym} 3000 840 0 0 {name=Ntmkp1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 810 0 0 {name=l1033 lab=tmk_p}
C {devices/lab_pin.sym} 2980 840 0 0 {name=l1034 lab=tm_b}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l1035 lab=vdd}
C {devices/lab_pin.sym} 3040 840 0 0 {name=l1036 lab=vdd}
T {static keeper, so the toggle holds through a stopped clock} 3090 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3000 970 0 0 {name=Ntmkp2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 940 0 0 {name=l1037 lab=tm_a}
C {devices/lab_pin.sym} 2980 970 0 0 {name=l1038 lab=tckn}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l1039 lab=tmk_p}
C {devices/lab_pin.sym} 3040 970 0 0 {name=l1040 lab=vdd}
C {sym/nfet.sym} 3000 1100 0 0 {name=Ntmkn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 1070 0 0 {name=l1041 lab=tm_a}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l1042 lab=tck}
C {devices/lab_pin.sym} 3020 1130 0 0 {name=l1043 lab=tmk_n}
C {devices/lab_pin.sym} 3040 1100 0 0 {name=l1044 lab=vss}
C {sym/nfet.sym} 3000 1230 0 0 {name=Ntmkn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l1045 lab=tmk_n}
C {devices/lab_pin.sym} 2980 1230 0 0 {name=l1046 lab=tm_b}
C {devices/lab_pin.sym} 3020 1260 0 0 {name=l1047 lab=vss}
C {devices/lab_pin.sym} 3040 1230 0 0 {name=l1048 lab=vss}
C {sym/nfet.sym} 3600 -200 0 0 {name=Ntgsn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l1049 lab=ts_a}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l1050 lab=tck}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l1051 lab=tm_b}
C {devices/lab_pin.sym} 3640 -200 0 0 {name=l1052 lab=vss}
T {slave, open while ck is high} 3690 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 -70 0 0 {name=Ntgsp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l1053 lab=ts_a}
C {devices/lab_pin.sym} 3580 -70 0 0 {name=l1054 lab=tckn}
C {devices/lab_pin.sym} 3620 -40 0 0 {name=l1055 lab=tm_b}
C {devices/lab_pin.sym} 3640 -70 0 0 {name=l1056 lab=vdd}
C {sym/pfet.sym} 3600 60 0 0 {name=Ntsnpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l1057 lab=ts_b}
C {devices/lab_pin.sym} 3580 60 0 0 {name=l1058 lab=ts_a}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l1059 lab=vdd}
C {devices/lab_pin.sym} 3640 60 0 0 {name=l1060 lab=vdd}
T {nand with cal_en: tick is low while cal_en is low} 3690 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 190 0 0 {name=Ntsnpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l1061 lab=ts_b}
C {devices/lab_pin.sym} 3580 190 0 0 {name=l1062 lab=cal_en}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l1063 lab=vdd}
C {devices/lab_pin.sym} 3640 190 0 0 {name=l1064 lab=vdd}
C {sym/nfet.sym} 3600 320 0 0 {name=Ntsnna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l1065 lab=ts_b}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l1066 lab=ts_a}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l1067 lab=tsn_m}
C {devices/lab_pin.sym} 3640 320 0 0 {name=l1068 lab=vss}
C {sym/nfet.sym} 3600 450 0 0 {name=Ntsnnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l1069 lab=tsn_m}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l1070 lab=cal_en}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l1071 lab=vss}
C {devices/lab_pin.sym} 3640 450 0 0 {name=l1072 lab=vss}
C {sym/pfet.sym} 3600 580 0 0 {name=Ntskp1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 550 0 0 {name=l1073 lab=tsk_p}
C {devices/lab_pin.sym} 3580 580 0 0 {name=l1074 lab=ts_b}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l1075 lab=vdd}
C {devices/lab_pin.sym} 3640 580 0 0 {name=l1076 lab=vdd}
T {slave keeper} 3690 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 710 0 0 {name=Ntskp2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 680 0 0 {name=l1077 lab=ts_a}
C {devices/lab_pin.sym} 3580 710 0 0 {name=l1078 lab=tck}
C {devices/lab_pin.sym} 3620 740 0 0 {name=l1079 lab=tsk_p}
C {devices/lab_pin.sym} 3640 710 0 0 {name=l1080 lab=vdd}
C {sym/nfet.sym} 3600 840 0 0 {name=Ntskn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l1081 lab=ts_a}
C {devices/lab_pin.sym} 3580 840 0 0 {name=l1082 lab=tckn}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l1083 lab=tsk_n}
C {devices/lab_pin.sym} 3640 840 0 0 {name=l1084 lab=vss}
C {sym/nfet.sym} 3600 970 0 0 {name=Ntskn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 940 0 0 {name=l1085 lab=tsk_n}
C {devices/lab_pin.sym} 3580 970 0 0 {name=l1086 lab=ts_b}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l1087 lab=vss}
C {devices/lab_pin.sym} 3640 970 0 0 {name=l1088 lab=vss}
C {sym/pfet.sym} 3600 1100 0 0 {name=Ntkp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1070 0 0 {name=l1089 lab=tick}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l1090 lab=ts_b}
C {devices/lab_pin.sym} 3620 1130 0 0 {name=l1091 lab=vdd}
C {devices/lab_pin.sym} 3640 1100 0 0 {name=l1092 lab=vdd}
T {output to the logic} 3690 1090 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 1230 0 0 {name=Ntkn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l1093 lab=tick}
C {devices/lab_pin.sym} 3580 1230 0 0 {name=l1094 lab=ts_b}
C {devices/lab_pin.sym} 3620 1260 0 0 {name=l1095 lab=vss}
C {devices/lab_pin.sym} 3640 1230 0 0 {name=l1096 lab=vss}
C {devices/capa.sym} 4300 -200 0 0 {name=Cw19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 -230 0 0 {name=l1097 lab=tckn}
C {devices/lab_pin.sym} 4300 -170 0 0 {name=l1098 lab=vss}
C {devices/capa.sym} 4300 -100 0 0 {name=Cw20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 -130 0 0 {name=l1099 lab=tck}
C {devices/lab_pin.sym} 4300 -70 0 0 {name=l1100 lab=vss}
C {devices/capa.sym} 4300 0 0 0 {name=Cw21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l1101 lab=tm_a}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l1102 lab=vss}
C {devices/capa.sym} 4300 100 0 0 {name=Cw22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 70 0 0 {name=l1103 lab=tm_b}
C {devices/lab_pin.sym} 4300 130 0 0 {name=l1104 lab=vss}
C {devices/capa.sym} 4300 200 0 0 {name=Cw23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 170 0 0 {name=l1105 lab=tmk_p}
C {devices/lab_pin.sym} 4300 230 0 0 {name=l1106 lab=vss}
C {devices/capa.sym} 4300 300 0 0 {name=Cw24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 270 0 0 {name=l1107 lab=tmk_n}
C {devices/lab_pin.sym} 4300 330 0 0 {name=l1108 lab=vss}
C {devices/capa.sym} 4300 400 0 0 {name=Cw25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 370 0 0 {name=l1109 lab=ts_a}
C {devices/lab_pin.sym} 4300 430 0 0 {name=l1110 lab=vss}
C {devices/capa.sym} 4300 500 0 0 {name=Cw26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 470 0 0 {name=l1111 lab=ts_b}
C {devices/lab_pin.sym} 4300 530 0 0 {name=l1112 lab=vss}
C {devices/capa.sym} 4300 600 0 0 {name=Cw27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 570 0 0 {name=l1113 lab=tsn_m}
C {devices/lab_pin.sym} 4300 630 0 0 {name=l1114 lab=vss}
C {devices/capa.sym} 4300 700 0 0 {name=Cw28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 670 0 0 {name=l1115 lab=tsk_p}
C {devices/lab_pin.sym} 4300 730 0 0 {name=l1116 lab=vss}
C {devices/capa.sym} 4300 800 0 0 {name=Cw29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 770 0 0 {name=l1117 lab=tsk_n}
C {devices/lab_pin.sym} 4300 830 0 0 {name=l1118 lab=vss}
C {devices/capa.sym} 4300 900 0 0 {name=Cw30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4300 870 0 0 {name=l1119 lab=tick}
C {devices/lab_pin.sym} 4300 930 0 0 {name=l1120 lab=vss}
T {decided} 1540 1100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1560 1220 0 0 {name=Ndc1pa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 1190 0 0 {name=l1121 lab=dc_m}
C {devices/lab_pin.sym} 1540 1220 0 0 {name=l1122 lab=se}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l1123 lab=vdd}
C {devices/lab_pin.sym} 1600 1220 0 0 {name=l1124 lab=vdd}
T {NOR of se and so, low once either output has fallen; on the buffers, so the strongarm's load stays even} 1620 1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 1350 0 0 {name=Ndc1pb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l1125 lab=decidedn}
C {devices/lab_pin.sym} 1540 1350 0 0 {name=l1126 lab=so}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l1127 lab=dc_m}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l1128 lab=vdd}
C {sym/nfet.sym} 1560 1480 0 0 {name=Ndc1na model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l1129 lab=decidedn}
C {devices/lab_pin.sym} 1540 1480 0 0 {name=l1130 lab=se}
C {devices/lab_pin.sym} 1580 1510 0 0 {name=l1131 lab=vss}
C {devices/lab_pin.sym} 1600 1480 0 0 {name=l1132 lab=vss}
C {sym/nfet.sym} 1560 1610 0 0 {name=Ndc1nb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 1580 0 0 {name=l1133 lab=decidedn}
C {devices/lab_pin.sym} 1540 1610 0 0 {name=l1134 lab=so}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l1135 lab=vss}
C {devices/lab_pin.sym} 1600 1610 0 0 {name=l1136 lab=vss}
C {sym/pfet.sym} 1760 1220 0 0 {name=Ndc2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 1190 0 0 {name=l1137 lab=decided}
C {devices/lab_pin.sym} 1740 1220 0 0 {name=l1138 lab=decidedn}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l1139 lab=vdd}
C {devices/lab_pin.sym} 1800 1220 0 0 {name=l1140 lab=vdd}
T {starts the capacitor clear in the pulse generator} 1820 1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 1350 0 0 {name=Ndc2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l1141 lab=decided}
C {devices/lab_pin.sym} 1740 1350 0 0 {name=l1142 lab=decidedn}
C {devices/lab_pin.sym} 1780 1380 0 0 {name=l1143 lab=vss}
C {devices/lab_pin.sym} 1800 1350 0 0 {name=l1144 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=Cw31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l1145 lab=dc_m}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l1146 lab=vss}
C {devices/capa.sym} 2500 1200 0 0 {name=Cw32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l1147 lab=decidedn}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l1148 lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=Cw33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l1149 lab=decided}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l1150 lab=vss}
