v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=refo}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=cal_en}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=swap}
C {devices/ipin.sym} -400 -10 0 0 {name=p11 lab=decided}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=even}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=odd}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=strobe}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=clear}
T {clock gate} -20 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -200 0 0 {name=Nck1pa model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=ckn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=clks}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=vdd}
T {clks next to the output; p:n of 3:6 keeps the gate's rise and fall close, and swap moves it between the phases} 90 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -70 0 0 {name=Nck1pb model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l5 lab=ckn}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l6 lab=cal_en_gate}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l8 lab=vdd}
T {parallel pull-up as above} 90 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=Nck1na model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=ckn}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=clks}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=ck1_m}
C {devices/lab_pin.sym} 40 60 0 0 {name=l12 lab=vss}
T {stacked pull-down} 90 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 190 0 0 {name=Nck1nb model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 160 0 0 {name=l13 lab=ck1_m}
C {devices/lab_pin.sym} -20 190 0 0 {name=l14 lab=cal_en_gate}
C {devices/lab_pin.sym} 20 220 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 40 190 0 0 {name=l16 lab=vss}
T {stack as above} 90 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 320 0 0 {name=Nck2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=ckp}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 40 320 0 0 {name=l20 lab=vdd}
T {true phase for the latches} 90 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 450 0 0 {name=Nck2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 420 0 0 {name=l21 lab=ckp}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 20 480 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 40 450 0 0 {name=l24 lab=vss}
T {n side as above} 90 440 0 0 0.2 0.2 {}
T {window shift register} 500 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 520 -200 0 0 {name=Nsaip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l25 lab=sa_y}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l26 lab=refo}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l28 lab=vdd}
T {samples refo while clk is high, 1 fin} 610 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 -70 0 0 {name=Nsain model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l29 lab=sa_y}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l30 lab=refo}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l32 lab=vss}
T {n side as above} 610 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 60 0 0 {name=Nsatn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l33 lab=wa}
C {devices/lab_pin.sym} 500 60 0 0 {name=l34 lab=ckp}
C {devices/lab_pin.sym} 540 90 0 0 {name=l35 lab=sa_y}
C {devices/lab_pin.sym} 560 60 0 0 {name=l36 lab=vss}
T {pass gate, dynamic for half a clock period} 610 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 190 0 0 {name=Nsatp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 160 0 0 {name=l37 lab=wa}
C {devices/lab_pin.sym} 500 190 0 0 {name=l38 lab=ckn}
C {devices/lab_pin.sym} 540 220 0 0 {name=l39 lab=sa_y}
C {devices/lab_pin.sym} 560 190 0 0 {name=l40 lab=vdd}
T {p half of the pass gate} 610 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 320 0 0 {name=Nra model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=wa}
C {devices/lab_pin.sym} 500 320 0 0 {name=l42 lab=rst_n}
C {devices/lab_pin.sym} 540 350 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 560 320 0 0 {name=l44 lab=vdd}
T {holds wa high while cal_en is low or the window is stale, 1 fin} 610 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 450 0 0 {name=Nsbip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 420 0 0 {name=l45 lab=sb_y}
C {devices/lab_pin.sym} 500 450 0 0 {name=l46 lab=wa}
C {devices/lab_pin.sym} 540 480 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 560 450 0 0 {name=l48 lab=vdd}
T {first window, changes after clk falls} 610 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 580 0 0 {name=Nsbin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 550 0 0 {name=l49 lab=sb_y}
C {devices/lab_pin.sym} 500 580 0 0 {name=l50 lab=wa}
C {devices/lab_pin.sym} 540 610 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 560 580 0 0 {name=l52 lab=vss}
T {n side as above} 610 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 710 0 0 {name=Nsbtn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 680 0 0 {name=l53 lab=w1}
C {devices/lab_pin.sym} 500 710 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 540 740 0 0 {name=l55 lab=sb_y}
C {devices/lab_pin.sym} 560 710 0 0 {name=l56 lab=vss}
T {pass gate, dynamic for half a clock period} 610 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 840 0 0 {name=Nsbtp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 810 0 0 {name=l57 lab=w1}
C {devices/lab_pin.sym} 500 840 0 0 {name=l58 lab=ckp}
C {devices/lab_pin.sym} 540 870 0 0 {name=l59 lab=sb_y}
C {devices/lab_pin.sym} 560 840 0 0 {name=l60 lab=vdd}
T {p half of the pass gate} 610 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 970 0 0 {name=Nscip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 940 0 0 {name=l61 lab=sc_y}
C {devices/lab_pin.sym} 500 970 0 0 {name=l62 lab=w1}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 560 970 0 0 {name=l64 lab=vdd}
T {half-period stage, 1 fin} 610 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 -200 0 0 {name=Nscin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l65 lab=sc_y}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l66 lab=w1}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l68 lab=vss}
T {n side as above} 1130 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 -70 0 0 {name=Nsctn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l69 lab=wb}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l70 lab=ckp}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l71 lab=sc_y}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l72 lab=vss}
T {pass gate, dynamic for half a clock period} 1130 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 60 0 0 {name=Nsctp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l73 lab=wb}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l74 lab=ckn}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l75 lab=sc_y}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l76 lab=vdd}
T {p half of the pass gate} 1130 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 190 0 0 {name=Nrc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l77 lab=wb}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l78 lab=rst_n}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l80 lab=vdd}
T {holds wb high as wa} 1130 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 320 0 0 {name=Nsdip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l81 lab=sd_y}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l82 lab=wb}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l84 lab=vdd}
T {even window, a clock period later} 1130 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 450 0 0 {name=Nsdin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l85 lab=sd_y}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l86 lab=wb}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l88 lab=vss}
T {n side as above} 1130 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 580 0 0 {name=Nsdtn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l89 lab=we}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l90 lab=ckn}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l91 lab=sd_y}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l92 lab=vss}
T {pass gate, dynamic for half a clock period} 1130 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 710 0 0 {name=Nsdtp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 680 0 0 {name=l93 lab=we}
C {devices/lab_pin.sym} 1020 710 0 0 {name=l94 lab=ckp}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l95 lab=sd_y}
C {devices/lab_pin.sym} 1080 710 0 0 {name=l96 lab=vdd}
T {p half of the pass gate} 1130 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 840 0 0 {name=Nseip model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l97 lab=se_y}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l98 lab=we}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l100 lab=vdd}
T {odd window (low active), half a period after the even one; 2 fins for the strobe} 1130 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 970 0 0 {name=Nsein model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 940 0 0 {name=l101 lab=se_y}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l102 lab=we}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l104 lab=vss}
T {n side as above} 1130 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 -200 0 0 {name=Nsetn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l105 lab=won}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l106 lab=ckp}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=l107 lab=se_y}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l108 lab=vss}
T {pass gate, dynamic for half a clock period} 1650 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 -70 0 0 {name=Nsetp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l109 lab=won}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l110 lab=ckn}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l111 lab=se_y}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l112 lab=vdd}
T {p half of the pass gate} 1650 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 60 0 0 {name=Nre model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l113 lab=won}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l114 lab=rst_n}
C {devices/lab_pin.sym} 1580 90 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l116 lab=vdd}
T {holds the odd window closed as wa} 1650 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 190 0 0 {name=Nwip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l117 lab=wen}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l118 lab=we}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l120 lab=vdd}
T {even window, low active} 1650 180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 320 0 0 {name=Nwin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l121 lab=wen}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l122 lab=we}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l124 lab=vss}
T {n side as above} 1650 310 0 0 0.2 0.2 {}
T {pulse gates} 2060 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2080 -200 0 0 {name=Nevpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l125 lab=even}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l126 lab=ckn}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l127 lab=ev_m}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l128 lab=vdd}
T {even pulse; p stack 2 fins drives two swap gates} 2170 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 -70 0 0 {name=Nevpb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l129 lab=ev_m}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l130 lab=wen}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l132 lab=vdd}
T {stack as above} 2170 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 60 0 0 {name=Nevna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l133 lab=even}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l134 lab=ckn}
C {devices/lab_pin.sym} 2100 90 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l136 lab=vss}
T {parallel pull-down} 2170 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 190 0 0 {name=Nevnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l137 lab=even}
C {devices/lab_pin.sym} 2060 190 0 0 {name=l138 lab=wen}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l140 lab=vss}
T {parallel pull-down} 2170 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 320 0 0 {name=Nodpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l141 lab=odd}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l142 lab=clks}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l143 lab=od_m}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l144 lab=vdd}
T {odd pulse straight from clks, so only the clock gate sits between the two} 2170 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 450 0 0 {name=Nodpb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l145 lab=od_m}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l146 lab=won}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l148 lab=vdd}
T {stack as above} 2170 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 580 0 0 {name=Nodna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l149 lab=odd}
C {devices/lab_pin.sym} 2060 580 0 0 {name=l150 lab=clks}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2120 580 0 0 {name=l152 lab=vss}
T {parallel pull-down} 2170 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 710 0 0 {name=Nodnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 680 0 0 {name=l153 lab=odd}
C {devices/lab_pin.sym} 2060 710 0 0 {name=l154 lab=won}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l156 lab=vss}
T {parallel pull-down} 2170 700 0 0 0.2 0.2 {}
T {strobe and clear} 2580 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2600 -200 0 0 {name=Nsfip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l157 lab=sf_y}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l158 lab=won}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l160 lab=vdd}
T {strobe half a period after the last odd pulse, so both caps have settled} 2690 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 -70 0 0 {name=Nsfin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l161 lab=sf_y}
C {devices/lab_pin.sym} 2580 -70 0 0 {name=l162 lab=won}
C {devices/lab_pin.sym} 2620 -40 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2640 -70 0 0 {name=l164 lab=vss}
T {n side as above} 2690 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 60 0 0 {name=Nsftn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l165 lab=wod}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l166 lab=ckn}
C {devices/lab_pin.sym} 2620 90 0 0 {name=l167 lab=sf_y}
C {devices/lab_pin.sym} 2640 60 0 0 {name=l168 lab=vss}
T {pass gate, dynamic for half a clock period} 2690 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 190 0 0 {name=Nsftp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l169 lab=wod}
C {devices/lab_pin.sym} 2580 190 0 0 {name=l170 lab=ckp}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l171 lab=sf_y}
C {devices/lab_pin.sym} 2640 190 0 0 {name=l172 lab=vdd}
T {p half of the pass gate} 2690 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 320 0 0 {name=Nsd2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l173 lab=strobe}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l174 lab=wod}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l176 lab=vdd}
T {strobe driver for the comparator and the latch} 2690 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 450 0 0 {name=Nsd2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l177 lab=strobe}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l178 lab=wod}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2640 450 0 0 {name=l180 lab=vss}
T {n side as above} 2690 440 0 0 0.2 0.2 {}
C {devices/res.sym} 2600 580 0 0 {name=Rdl value=\{20k*res_scale\} m=1}
C {devices/lab_pin.sym} 2600 550 0 0 {name=l181 lab=strobe}
C {devices/lab_pin.sym} 2600 610 0 0 {name=l182 lab=strobe_d}
T {with Cdl about 200 ps: the bound on the clear when the comparator has not decided} 2690 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 710 0 0 {name=Cdl value=\{12f*cap_scale\} m=1}
C {devices/lab_pin.sym} 2600 680 0 0 {name=l183 lab=strobe_d}
C {devices/lab_pin.sym} 2600 740 0 0 {name=l184 lab=vss}
T {delay capacitor} 2690 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 840 0 0 {name=Ncl1pa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 810 0 0 {name=l185 lab=clearn}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l186 lab=strobe_d}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l187 lab=cl_p}
C {devices/lab_pin.sym} 2640 840 0 0 {name=l188 lab=vdd}
T {clear once the comparator has decided or at the bound, while refo low is sampled} 2690 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 970 0 0 {name=Ncl1pb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 940 0 0 {name=l189 lab=clearn}
C {devices/lab_pin.sym} 2580 970 0 0 {name=l190 lab=wa}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2640 970 0 0 {name=l192 lab=vdd}
T {parallel pull-up as above} 2690 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 -200 0 0 {name=Ncl1na model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3140 -230 0 0 {name=l193 lab=clearn}
C {devices/lab_pin.sym} 3100 -200 0 0 {name=l194 lab=strobe_d}
C {devices/lab_pin.sym} 3140 -170 0 0 {name=l195 lab=cl1_m}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l196 lab=vss}
T {stacked pull-down} 3210 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 -70 0 0 {name=Ncl1nb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3140 -100 0 0 {name=l197 lab=cl1_m}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l198 lab=wa}
C {devices/lab_pin.sym} 3140 -40 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 3160 -70 0 0 {name=l200 lab=vss}
T {stack as above} 3210 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3120 60 0 0 {name=Ncl2p model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l201 lab=clear}
C {devices/lab_pin.sym} 3100 60 0 0 {name=l202 lab=clearn}
C {devices/lab_pin.sym} 3140 90 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 3160 60 0 0 {name=l204 lab=vdd}
T {drives both reset switches} 3210 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 190 0 0 {name=Ncl2n model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3140 160 0 0 {name=l205 lab=clear}
C {devices/lab_pin.sym} 3100 190 0 0 {name=l206 lab=clearn}
C {devices/lab_pin.sym} 3140 220 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3160 190 0 0 {name=l208 lab=vss}
T {n side as above} 3210 180 0 0 0.2 0.2 {}
T {estimated wire load on every net} 3620 -320 0 0 0.3 0.3 {}
C {devices/capa.sym} 3640 -200 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -230 0 0 {name=l209 lab=ckn}
C {devices/lab_pin.sym} 3640 -170 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 3640 -100 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -130 0 0 {name=l211 lab=clk}
C {devices/lab_pin.sym} 3640 -70 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 3640 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l213 lab=cal_en}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 3640 100 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 70 0 0 {name=l215 lab=ck1_m}
C {devices/lab_pin.sym} 3640 130 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 3640 200 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 170 0 0 {name=l217 lab=ckp}
C {devices/lab_pin.sym} 3640 230 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 3640 300 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 270 0 0 {name=l219 lab=sa_y}
C {devices/lab_pin.sym} 3640 330 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 3640 400 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 370 0 0 {name=l221 lab=refo}
C {devices/lab_pin.sym} 3640 430 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 3640 500 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 470 0 0 {name=l223 lab=wa}
C {devices/lab_pin.sym} 3640 530 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 3640 600 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 570 0 0 {name=l225 lab=sb_y}
C {devices/lab_pin.sym} 3640 630 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 3640 700 0 0 {name=Cw10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 670 0 0 {name=l227 lab=w1}
C {devices/lab_pin.sym} 3640 730 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 3640 800 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 770 0 0 {name=l229 lab=sc_y}
C {devices/lab_pin.sym} 3640 830 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 3640 900 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 870 0 0 {name=l231 lab=wb}
C {devices/lab_pin.sym} 3640 930 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 3760 -200 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -230 0 0 {name=l233 lab=sd_y}
C {devices/lab_pin.sym} 3760 -170 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 3760 -100 0 0 {name=Cw14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -130 0 0 {name=l235 lab=we}
C {devices/lab_pin.sym} 3760 -70 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 3760 0 0 0 {name=Cw15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l237 lab=se_y}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 3760 100 0 0 {name=Cw16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 70 0 0 {name=l239 lab=won}
C {devices/lab_pin.sym} 3760 130 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 3760 200 0 0 {name=Cw17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 170 0 0 {name=l241 lab=wen}
C {devices/lab_pin.sym} 3760 230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 3760 300 0 0 {name=Cw18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 270 0 0 {name=l243 lab=even}
C {devices/lab_pin.sym} 3760 330 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 3760 400 0 0 {name=Cw19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 370 0 0 {name=l245 lab=ev_m}
C {devices/lab_pin.sym} 3760 430 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 3760 500 0 0 {name=Cw20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 470 0 0 {name=l247 lab=odd}
C {devices/lab_pin.sym} 3760 530 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 3760 600 0 0 {name=Cw21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 570 0 0 {name=l249 lab=od_m}
C {devices/lab_pin.sym} 3760 630 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 3760 700 0 0 {name=Cw22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 670 0 0 {name=l251 lab=sf_y}
C {devices/lab_pin.sym} 3760 730 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 3760 800 0 0 {name=Cw23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 770 0 0 {name=l253 lab=wod}
C {devices/lab_pin.sym} 3760 830 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 3760 900 0 0 {name=Cw24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 870 0 0 {name=l255 lab=strobe}
C {devices/lab_pin.sym} 3760 930 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 3880 -200 0 0 {name=Cw25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -230 0 0 {name=l257 lab=strobe_d}
C {devices/lab_pin.sym} 3880 -170 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 3880 -100 0 0 {name=Cw26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -130 0 0 {name=l259 lab=clearn}
C {devices/lab_pin.sym} 3880 -70 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 3880 0 0 0 {name=Cw27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -30 0 0 {name=l261 lab=cl1_m}
C {devices/lab_pin.sym} 3880 30 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 3880 100 0 0 {name=Cw28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 70 0 0 {name=l263 lab=clear}
C {devices/lab_pin.sym} 3880 130 0 0 {name=l264 lab=vss}
T {phase select} -520 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} -500 -200 0 0 {name=Nsip model=pmos_lvt l=20n nfin=11}
C {devices/lab_pin.sym} -480 -230 0 0 {name=l301 lab=clkb}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l302 lab=clk}
C {devices/lab_pin.sym} -480 -170 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l304 lab=vdd}
T {clk inverted and gated by cal_en; 11:12 sets the null between -0.10 and +0.11% of the period over tt, ss and ff, where 9:8 left +0.61 to +0.67%, 8:8 +0.27 to +0.40% and 7:8 -0.14% at tt (dcc_detector bench --case clock, local drivers)} -410 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} -500 -70 0 0 {name=Nsin model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l305 lab=clkb}
C {devices/lab_pin.sym} -520 -70 0 0 {name=l306 lab=cal_en_nand}
C {devices/lab_pin.sym} -480 -40 0 0 {name=l307 lab=clkb_m}
C {devices/lab_pin.sym} -460 -70 0 0 {name=l308 lab=vss}
T {cal_en next to the output, so only the p side couples clk into clkb while cal_en is low} -410 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} -500 60 0 0 {name=Nstn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -480 30 0 0 {name=l309 lab=clks}
C {devices/lab_pin.sym} -520 60 0 0 {name=l310 lab=sel_t}
C {devices/lab_pin.sym} -480 90 0 0 {name=l311 lab=clk}
C {devices/lab_pin.sym} -460 60 0 0 {name=l312 lab=vss}
T {sel_t high passes clk; 2 fins, since 4 fins raised the residue at ff from +0.07% to +0.17% of the period} -410 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} -500 190 0 0 {name=Nstp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -480 160 0 0 {name=l313 lab=clks}
C {devices/lab_pin.sym} -520 190 0 0 {name=l314 lab=sel_tn}
C {devices/lab_pin.sym} -480 220 0 0 {name=l315 lab=clk}
C {devices/lab_pin.sym} -460 190 0 0 {name=l316 lab=vdd}
T {p half of the pass gate} -410 180 0 0 0.2 0.2 {}
C {sym/nfet.sym} -500 320 0 0 {name=Nsbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -480 290 0 0 {name=l317 lab=clks}
C {devices/lab_pin.sym} -520 320 0 0 {name=l318 lab=sel_b}
C {devices/lab_pin.sym} -480 350 0 0 {name=l319 lab=clkb}
C {devices/lab_pin.sym} -460 320 0 0 {name=l320 lab=vss}
T {sel_b high passes clkb, so the clock gate and even follow the low phase; 2 fins, as 3 fins raised the null by +0.11% (tt)} -410 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} -500 450 0 0 {name=Nsbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -480 420 0 0 {name=l321 lab=clks}
C {devices/lab_pin.sym} -520 450 0 0 {name=l322 lab=sel_bn}
C {devices/lab_pin.sym} -480 480 0 0 {name=l323 lab=clkb}
C {devices/lab_pin.sym} -460 450 0 0 {name=l324 lab=vdd}
T {p half of the pass gate} -410 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} -500 580 0 0 {name=Nswp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -480 550 0 0 {name=l325 lab=swapn}
C {devices/lab_pin.sym} -520 580 0 0 {name=l326 lab=swap}
C {devices/lab_pin.sym} -480 610 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} -460 580 0 0 {name=l328 lab=vdd}
T {swap inverted, 1 fin, the only gate on the swap line} -410 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} -500 710 0 0 {name=Nswn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -480 680 0 0 {name=l329 lab=swapn}
C {devices/lab_pin.sym} -520 710 0 0 {name=l330 lab=swap}
C {devices/lab_pin.sym} -480 740 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} -460 710 0 0 {name=l332 lab=vss}
T {n side as above} -410 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 3980 200 0 0 {name=Cw29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3980 170 0 0 {name=l333 lab=swap}
C {devices/lab_pin.sym} 3980 230 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 4080 200 0 0 {name=Cw30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4080 170 0 0 {name=l335 lab=swapn}
C {devices/lab_pin.sym} 4080 230 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 4180 200 0 0 {name=Cw31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4180 170 0 0 {name=l337 lab=clkb}
C {devices/lab_pin.sym} 4180 230 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 4280 200 0 0 {name=Cw32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4280 170 0 0 {name=l339 lab=clks}
C {devices/lab_pin.sym} 4280 230 0 0 {name=l340 lab=vss}
C {sym/nfet.sym} -700 -70 0 0 {name=Nsig model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} -680 -100 0 0 {name=l341 lab=clkb_m}
C {devices/lab_pin.sym} -720 -70 0 0 {name=l342 lab=clk}
C {devices/lab_pin.sym} -680 -40 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} -660 -70 0 0 {name=l344 lab=vss}
T {clk at the bottom of the stack} -640 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} -700 -200 0 0 {name=Nsigp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l345 lab=clkb}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l346 lab=cal_en_nand}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} -660 -200 0 0 {name=l348 lab=vdd}
T {holds clkb high while cal_en is low; 4 fins keep its ripple at 33 to 37 mV against the 11-fin clk device, where 1 fin left 0.12 V against 9 fins} -640 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} -900 580 0 0 {name=Nenp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -880 550 0 0 {name=l349 lab=cal_enb}
C {devices/lab_pin.sym} -920 580 0 0 {name=l350 lab=cal_en}
C {devices/lab_pin.sym} -880 610 0 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} -860 580 0 0 {name=l352 lab=vdd}
T {cal_en inverted, 1 fin, the only gate on the cal_en line, so no clock path hangs on it} -840 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} -900 710 0 0 {name=Nenn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -880 680 0 0 {name=l353 lab=cal_enb}
C {devices/lab_pin.sym} -920 710 0 0 {name=l354 lab=cal_en}
C {devices/lab_pin.sym} -880 740 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} -860 710 0 0 {name=l356 lab=vss}
C {sym/nfet.sym} -700 1100 0 0 {name=Nclks model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -680 1070 0 0 {name=l381 lab=clks}
C {devices/lab_pin.sym} -720 1100 0 0 {name=l382 lab=cal_enb}
C {devices/lab_pin.sym} -680 1130 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} -660 1100 0 0 {name=l384 lab=vss}
T {holds clks low with both pass gates off} -640 1090 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 840 0 0 {name=Ncl1pc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l385 lab=cl_p}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l386 lab=decided}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 2440 840 0 0 {name=l388 lab=vdd}
T {in series with the strobe_d pull-up} 2460 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 970 0 0 {name=Ncl1nc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 940 0 0 {name=l389 lab=clearn}
C {devices/lab_pin.sym} 2380 970 0 0 {name=l390 lab=decided}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l391 lab=cl1_m}
C {devices/lab_pin.sym} 2440 970 0 0 {name=l392 lab=vss}
T {parallel with the strobe_d pull-down} 2460 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 200 0 0 {name=Cw33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4400 170 0 0 {name=l393 lab=clkb_m}
C {devices/lab_pin.sym} 4400 230 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 4500 200 0 0 {name=Cw34 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l395 lab=cal_enb}
C {devices/lab_pin.sym} 4500 230 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 4600 200 0 0 {name=Cw35 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4600 170 0 0 {name=l397 lab=sel_tm}
C {devices/lab_pin.sym} 4600 230 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 4700 200 0 0 {name=Cw36 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4700 170 0 0 {name=l399 lab=sel_t}
C {devices/lab_pin.sym} 4700 230 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 4800 200 0 0 {name=Cw37 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4800 170 0 0 {name=l401 lab=sel_tn}
C {devices/lab_pin.sym} 4800 230 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 4900 200 0 0 {name=Cw38 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 4900 170 0 0 {name=l403 lab=cl_p}
C {devices/lab_pin.sym} 4900 230 0 0 {name=l404 lab=vss}
C {devices/capa.sym} 5000 200 0 0 {name=Cw39 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5000 170 0 0 {name=l405 lab=decided}
C {devices/lab_pin.sym} 5000 230 0 0 {name=l406 lab=vss}
T {stale window reset} 2580 1200 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2600 1320 0 0 {name=Nstlpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 1290 0 0 {name=l701 lab=stl_m}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l702 lab=refo}
C {devices/lab_pin.sym} 2620 1350 0 0 {name=l703 lab=vdd}
C {devices/lab_pin.sym} 2640 1320 0 0 {name=l704 lab=vdd}
T {refo low with cal_en high} 2690 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 1450 0 0 {name=Nstlpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 1420 0 0 {name=l705 lab=stl_x}
C {devices/lab_pin.sym} 2580 1450 0 0 {name=l706 lab=cal_enb}
C {devices/lab_pin.sym} 2620 1480 0 0 {name=l707 lab=stl_m}
C {devices/lab_pin.sym} 2640 1450 0 0 {name=l708 lab=vdd}
C {sym/nfet.sym} 2600 1580 0 0 {name=Nstlna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 1550 0 0 {name=l709 lab=stl_x}
C {devices/lab_pin.sym} 2580 1580 0 0 {name=l710 lab=refo}
C {devices/lab_pin.sym} 2620 1610 0 0 {name=l711 lab=vss}
C {devices/lab_pin.sym} 2640 1580 0 0 {name=l712 lab=vss}
C {sym/nfet.sym} 2600 1710 0 0 {name=Nstlnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 1680 0 0 {name=l713 lab=stl_x}
C {devices/lab_pin.sym} 2580 1710 0 0 {name=l714 lab=cal_enb}
C {devices/lab_pin.sym} 2620 1740 0 0 {name=l715 lab=vss}
C {devices/lab_pin.sym} 2640 1710 0 0 {name=l716 lab=vss}
C {devices/res.sym} 2600 1840 0 0 {name=Rstl value=\{150k*res_scale\} m=1}
C {devices/lab_pin.sym} 2600 1810 0 0 {name=l790 lab=stl_x}
C {devices/lab_pin.sym} 2600 1870 0 0 {name=l791 lab=stl_d}
T {with Cstl rst comes 0.9 to 1.6 ns after refo falls (ff to ss), after the strobe and the clear and before refo rises} 2690 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 1970 0 0 {name=Cstl value=\{12f*cap_scale\} m=1}
C {devices/lab_pin.sym} 2600 1940 0 0 {name=l792 lab=stl_d}
C {devices/lab_pin.sym} 2600 2000 0 0 {name=l793 lab=vss}
C {sym/nfet.sym} 3120 1320 0 0 {name=Nrsna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1290 0 0 {name=l717 lab=rst_n}
C {devices/lab_pin.sym} 3100 1320 0 0 {name=l718 lab=cal_enb}
C {devices/lab_pin.sym} 3140 1350 0 0 {name=l719 lab=vss}
C {devices/lab_pin.sym} 3160 1320 0 0 {name=l720 lab=vss}
T {rst_n low with cal_en low, or with refo low for longer than the delay} 3210 1310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 1450 0 0 {name=Nrsnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1420 0 0 {name=l721 lab=rst_n}
C {devices/lab_pin.sym} 3100 1450 0 0 {name=l722 lab=stl_x}
C {devices/lab_pin.sym} 3140 1480 0 0 {name=l723 lab=rs_m}
C {devices/lab_pin.sym} 3160 1450 0 0 {name=l724 lab=vss}
C {sym/nfet.sym} 3120 1580 0 0 {name=Nrsnc model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1550 0 0 {name=l725 lab=rs_m}
C {devices/lab_pin.sym} 3100 1580 0 0 {name=l726 lab=stl_d}
C {devices/lab_pin.sym} 3140 1610 0 0 {name=l727 lab=vss}
C {devices/lab_pin.sym} 3160 1580 0 0 {name=l728 lab=vss}
C {sym/pfet.sym} 3120 1710 0 0 {name=Nrspa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1680 0 0 {name=l729 lab=rs_p}
C {devices/lab_pin.sym} 3100 1710 0 0 {name=l730 lab=cal_enb}
C {devices/lab_pin.sym} 3140 1740 0 0 {name=l731 lab=vdd}
C {devices/lab_pin.sym} 3160 1710 0 0 {name=l732 lab=vdd}
C {sym/pfet.sym} 3120 1840 0 0 {name=Nrspb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1810 0 0 {name=l733 lab=rst_n}
C {devices/lab_pin.sym} 3100 1840 0 0 {name=l734 lab=stl_x}
C {devices/lab_pin.sym} 3140 1870 0 0 {name=l735 lab=rs_p}
C {devices/lab_pin.sym} 3160 1840 0 0 {name=l736 lab=vdd}
C {sym/pfet.sym} 3120 1970 0 0 {name=Nrspc model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 1940 0 0 {name=l737 lab=rst_n}
C {devices/lab_pin.sym} 3100 1970 0 0 {name=l738 lab=stl_d}
C {devices/lab_pin.sym} 3140 2000 0 0 {name=l739 lab=rs_p}
C {devices/lab_pin.sym} 3160 1970 0 0 {name=l740 lab=vdd}
C {sym/pfet.sym} 3120 2100 0 0 {name=Nrsip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 2070 0 0 {name=l741 lab=rst}
C {devices/lab_pin.sym} 3100 2100 0 0 {name=l742 lab=rst_n}
C {devices/lab_pin.sym} 3140 2130 0 0 {name=l743 lab=vdd}
C {devices/lab_pin.sym} 3160 2100 0 0 {name=l744 lab=vdd}
T {rst for the pull-downs} 3210 2090 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 2230 0 0 {name=Nrsin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 2200 0 0 {name=l745 lab=rst}
C {devices/lab_pin.sym} 3100 2230 0 0 {name=l746 lab=rst_n}
C {devices/lab_pin.sym} 3140 2260 0 0 {name=l747 lab=vss}
C {devices/lab_pin.sym} 3160 2230 0 0 {name=l748 lab=vss}
C {sym/nfet.sym} 3640 1320 0 0 {name=Nrw1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3660 1290 0 0 {name=l749 lab=w1}
C {devices/lab_pin.sym} 3620 1320 0 0 {name=l750 lab=rst}
C {devices/lab_pin.sym} 3660 1350 0 0 {name=l751 lab=vss}
C {devices/lab_pin.sym} 3680 1320 0 0 {name=l752 lab=vss}
T {w1, we and wod to their closed levels, so a window frozen open by a parked clk_out is closed, strobed and cleared before the next one} 3730 1310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3640 1450 0 0 {name=Nrwe model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3660 1420 0 0 {name=l753 lab=we}
C {devices/lab_pin.sym} 3620 1450 0 0 {name=l754 lab=rst}
C {devices/lab_pin.sym} 3660 1480 0 0 {name=l755 lab=vss}
C {devices/lab_pin.sym} 3680 1450 0 0 {name=l756 lab=vss}
C {sym/nfet.sym} 3640 1580 0 0 {name=Nrwod model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3660 1550 0 0 {name=l757 lab=wod}
C {devices/lab_pin.sym} 3620 1580 0 0 {name=l758 lab=rst}
C {devices/lab_pin.sym} 3660 1610 0 0 {name=l759 lab=vss}
C {devices/lab_pin.sym} 3680 1580 0 0 {name=l760 lab=vss}
C {devices/capa.sym} 5100 200 0 0 {name=Cw41 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5100 170 0 0 {name=l761 lab=stl_m}
C {devices/lab_pin.sym} 5100 230 0 0 {name=l762 lab=vss}
C {devices/capa.sym} 5200 200 0 0 {name=Cw42 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5200 170 0 0 {name=l763 lab=stl_x}
C {devices/lab_pin.sym} 5200 230 0 0 {name=l764 lab=vss}
C {devices/capa.sym} 5300 200 0 0 {name=Cw43 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5300 170 0 0 {name=l765 lab=stl_d}
C {devices/lab_pin.sym} 5300 230 0 0 {name=l766 lab=vss}
C {devices/capa.sym} 5400 200 0 0 {name=Cw44 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5400 170 0 0 {name=l767 lab=rs_m}
C {devices/lab_pin.sym} 5400 230 0 0 {name=l768 lab=vss}
C {devices/capa.sym} 5500 200 0 0 {name=Cw45 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5500 170 0 0 {name=l769 lab=rs_p}
C {devices/lab_pin.sym} 5500 230 0 0 {name=l770 lab=vss}
C {devices/capa.sym} 5600 200 0 0 {name=Cw46 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5600 170 0 0 {name=l771 lab=rst_n}
C {devices/lab_pin.sym} 5600 230 0 0 {name=l772 lab=vss}
C {devices/capa.sym} 5700 200 0 0 {name=Cw47 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5700 170 0 0 {name=l773 lab=rst}
C {devices/lab_pin.sym} 5700 230 0 0 {name=l774 lab=vss}
T {local control drivers} -2000 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} -2000 -200 0 0 {name=Nengp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -1980 -230 0 0 {name=l794 lab=cal_en_gate}
C {devices/lab_pin.sym} -2020 -200 0 0 {name=l795 lab=cal_enb}
C {devices/lab_pin.sym} -1980 -170 0 0 {name=l796 lab=vdd}
C {devices/lab_pin.sym} -1960 -200 0 0 {name=l797 lab=vdd}
T {cal_en again for the clock gate and both selects, 2 fins; 4 fins left the null unchanged (dcc_detector bench --case clock, tt)} -1910 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} -2000 -70 0 0 {name=Nengn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -1980 -100 0 0 {name=l798 lab=cal_en_gate}
C {devices/lab_pin.sym} -2020 -70 0 0 {name=l799 lab=cal_enb}
C {devices/lab_pin.sym} -1980 -40 0 0 {name=l800 lab=vss}
C {devices/lab_pin.sym} -1960 -70 0 0 {name=l801 lab=vss}
T {n side as above} -1910 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} -2000 60 0 0 {name=Nennp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -1980 30 0 0 {name=l802 lab=cal_en_nand}
C {devices/lab_pin.sym} -2020 60 0 0 {name=l803 lab=cal_enb}
C {devices/lab_pin.sym} -1980 90 0 0 {name=l804 lab=vdd}
C {devices/lab_pin.sym} -1960 60 0 0 {name=l805 lab=vdd}
T {cal_en again for the complement NAND alone, so clk_out and clkb couple onto a local line of fixed drive; 2 fins, since 4 and 6 fins moved the null by -0.12 and -0.17% of the period (tt) and widened its spread from tt to ff} -1910 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} -2000 190 0 0 {name=Nennn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -1980 160 0 0 {name=l806 lab=cal_en_nand}
C {devices/lab_pin.sym} -2020 190 0 0 {name=l807 lab=cal_enb}
C {devices/lab_pin.sym} -1980 220 0 0 {name=l808 lab=vss}
C {devices/lab_pin.sym} -1960 190 0 0 {name=l809 lab=vss}
T {n side as above} -1910 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} -2000 320 0 0 {name=Nslp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1980 290 0 0 {name=l810 lab=swap_local}
C {devices/lab_pin.sym} -2020 320 0 0 {name=l811 lab=swapn}
C {devices/lab_pin.sym} -1980 350 0 0 {name=l812 lab=vdd}
C {devices/lab_pin.sym} -1960 320 0 0 {name=l813 lab=vdd}
T {swap restored for the complement select, 1 fin} -1910 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} -2000 450 0 0 {name=Nsln model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1980 420 0 0 {name=l814 lab=swap_local}
C {devices/lab_pin.sym} -2020 450 0 0 {name=l815 lab=swapn}
C {devices/lab_pin.sym} -1980 480 0 0 {name=l816 lab=vss}
C {devices/lab_pin.sym} -1960 450 0 0 {name=l817 lab=vss}
T {n side as above} -1910 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 -200 0 0 {name=Nseltpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 -230 0 0 {name=l818 lab=sel_tn}
C {devices/lab_pin.sym} -1520 -200 0 0 {name=l819 lab=swapn}
C {devices/lab_pin.sym} -1480 -170 0 0 {name=l820 lab=vdd}
C {devices/lab_pin.sym} -1460 -200 0 0 {name=l821 lab=vdd}
T {NAND of swapn and cal_en: the true phase's p gate; 1 fin, since 2 fins on every select device moved the null by -0.01% (tt)} -1410 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 -70 0 0 {name=Nseltpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 -100 0 0 {name=l822 lab=sel_tn}
C {devices/lab_pin.sym} -1520 -70 0 0 {name=l823 lab=cal_en_gate}
C {devices/lab_pin.sym} -1480 -40 0 0 {name=l824 lab=vdd}
C {devices/lab_pin.sym} -1460 -70 0 0 {name=l825 lab=vdd}
T {parallel pull-up} -1410 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 60 0 0 {name=Nseltna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 30 0 0 {name=l826 lab=sel_tn}
C {devices/lab_pin.sym} -1520 60 0 0 {name=l827 lab=swapn}
C {devices/lab_pin.sym} -1480 90 0 0 {name=l828 lab=sel_tm}
C {devices/lab_pin.sym} -1460 60 0 0 {name=l829 lab=vss}
T {stacked pull-down} -1410 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 190 0 0 {name=Nseltnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 160 0 0 {name=l830 lab=sel_tm}
C {devices/lab_pin.sym} -1520 190 0 0 {name=l831 lab=cal_en_gate}
C {devices/lab_pin.sym} -1480 220 0 0 {name=l832 lab=vss}
C {devices/lab_pin.sym} -1460 190 0 0 {name=l833 lab=vss}
T {stack as above} -1410 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 320 0 0 {name=Nseltip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 290 0 0 {name=l834 lab=sel_t}
C {devices/lab_pin.sym} -1520 320 0 0 {name=l835 lab=sel_tn}
C {devices/lab_pin.sym} -1480 350 0 0 {name=l836 lab=vdd}
C {devices/lab_pin.sym} -1460 320 0 0 {name=l837 lab=vdd}
T {the true phase's n gate} -1410 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 450 0 0 {name=Nseltin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 420 0 0 {name=l838 lab=sel_t}
C {devices/lab_pin.sym} -1520 450 0 0 {name=l839 lab=sel_tn}
C {devices/lab_pin.sym} -1480 480 0 0 {name=l840 lab=vss}
C {devices/lab_pin.sym} -1460 450 0 0 {name=l841 lab=vss}
T {n side as above} -1410 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 710 0 0 {name=Nselbpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 680 0 0 {name=l842 lab=sel_bn}
C {devices/lab_pin.sym} -1520 710 0 0 {name=l843 lab=swap_local}
C {devices/lab_pin.sym} -1480 740 0 0 {name=l844 lab=vdd}
C {devices/lab_pin.sym} -1460 710 0 0 {name=l845 lab=vdd}
T {the same for the complement phase, so both pass gates are driven alike} -1410 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 840 0 0 {name=Nselbpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 810 0 0 {name=l846 lab=sel_bn}
C {devices/lab_pin.sym} -1520 840 0 0 {name=l847 lab=cal_en_gate}
C {devices/lab_pin.sym} -1480 870 0 0 {name=l848 lab=vdd}
C {devices/lab_pin.sym} -1460 840 0 0 {name=l849 lab=vdd}
T {parallel pull-up} -1410 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 970 0 0 {name=Nselbna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 940 0 0 {name=l850 lab=sel_bn}
C {devices/lab_pin.sym} -1520 970 0 0 {name=l851 lab=swap_local}
C {devices/lab_pin.sym} -1480 1000 0 0 {name=l852 lab=sel_bm}
C {devices/lab_pin.sym} -1460 970 0 0 {name=l853 lab=vss}
T {stacked pull-down} -1410 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 1100 0 0 {name=Nselbnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 1070 0 0 {name=l854 lab=sel_bm}
C {devices/lab_pin.sym} -1520 1100 0 0 {name=l855 lab=cal_en_gate}
C {devices/lab_pin.sym} -1480 1130 0 0 {name=l856 lab=vss}
C {devices/lab_pin.sym} -1460 1100 0 0 {name=l857 lab=vss}
T {stack as above} -1410 1090 0 0 0.2 0.2 {}
C {sym/pfet.sym} -1500 1230 0 0 {name=Nselbip model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 1200 0 0 {name=l858 lab=sel_b}
C {devices/lab_pin.sym} -1520 1230 0 0 {name=l859 lab=sel_bn}
C {devices/lab_pin.sym} -1480 1260 0 0 {name=l860 lab=vdd}
C {devices/lab_pin.sym} -1460 1230 0 0 {name=l861 lab=vdd}
T {the complement phase's n gate} -1410 1220 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1500 1360 0 0 {name=Nselbin model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -1480 1330 0 0 {name=l862 lab=sel_b}
C {devices/lab_pin.sym} -1520 1360 0 0 {name=l863 lab=sel_bn}
C {devices/lab_pin.sym} -1480 1390 0 0 {name=l864 lab=vss}
C {devices/lab_pin.sym} -1460 1360 0 0 {name=l865 lab=vss}
T {n side as above} -1410 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 200 0 0 {name=Cw48 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5800 170 0 0 {name=l866 lab=cal_en_gate}
C {devices/lab_pin.sym} 5800 230 0 0 {name=l867 lab=vss}
C {devices/capa.sym} 5900 200 0 0 {name=Cw49 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 5900 170 0 0 {name=l868 lab=cal_en_nand}
C {devices/lab_pin.sym} 5900 230 0 0 {name=l869 lab=vss}
C {devices/capa.sym} 6000 200 0 0 {name=Cw50 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 6000 170 0 0 {name=l870 lab=swap_local}
C {devices/lab_pin.sym} 6000 230 0 0 {name=l871 lab=vss}
C {devices/capa.sym} 6100 200 0 0 {name=Cw51 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 6100 170 0 0 {name=l872 lab=sel_b}
C {devices/lab_pin.sym} 6100 230 0 0 {name=l873 lab=vss}
C {devices/capa.sym} 6200 200 0 0 {name=Cw52 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 6200 170 0 0 {name=l874 lab=sel_bn}
C {devices/lab_pin.sym} 6200 230 0 0 {name=l875 lab=vss}
C {devices/capa.sym} 6300 200 0 0 {name=Cw53 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 6300 170 0 0 {name=l876 lab=sel_bm}
C {devices/lab_pin.sym} 6300 230 0 0 {name=l877 lab=vss}
