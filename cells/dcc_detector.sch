v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=even}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=odd}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=r4}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=r3}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=r2}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=r1}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=r0}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=strobe}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=clear}
C {devices/opin.sym} -400 280 0 0 {name=p13 lab=ve}
C {devices/opin.sym} -400 320 0 0 {name=p14 lab=vo}
C {devices/opin.sym} -400 360 0 0 {name=p15 lab=both_high}
T {control buffers} -20 -320 0 0 0.3 0.3 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 -200 0 0 {name=Xsw1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 lab=swap}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=swapn}
T {swap receiver} 90 -210 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 -70 0 0 {name=Xsw2}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -40 -70 0 0 {name=l7 lab=swapn}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l8 lab=swapp}
T {true swap phase} 90 -80 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 60 0 0 {name=Xr4}
C {devices/lab_pin.sym} 0 90 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 0 30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -40 60 0 0 {name=l11 lab=r4}
C {devices/lab_pin.sym} 40 60 0 0 {name=l12 lab=rg4}
T {r4 receiver, drives the finger gates of both halves} 90 50 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 190 0 0 {name=Xr3}
C {devices/lab_pin.sym} 0 220 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 0 160 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -40 190 0 0 {name=l15 lab=r3}
C {devices/lab_pin.sym} 40 190 0 0 {name=l16 lab=rg3}
T {r3 receiver, drives the finger gates of both halves} 90 180 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 320 0 0 {name=Xr2}
C {devices/lab_pin.sym} 0 350 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -40 320 0 0 {name=l19 lab=r2}
C {devices/lab_pin.sym} 40 320 0 0 {name=l20 lab=rg2}
T {r2 receiver, drives the finger gates of both halves} 90 310 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 450 0 0 {name=Xr1}
C {devices/lab_pin.sym} 0 480 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 0 420 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -40 450 0 0 {name=l23 lab=r1}
C {devices/lab_pin.sym} 40 450 0 0 {name=l24 lab=rg1}
T {r1 receiver, drives the finger gates of both halves} 90 440 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 580 0 0 {name=Xr0}
C {devices/lab_pin.sym} 0 610 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 0 550 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -40 580 0 0 {name=l27 lab=r0}
C {devices/lab_pin.sym} 40 580 0 0 {name=l28 lab=rg0}
T {r0 receiver, drives the finger gates of both halves} 90 570 0 0 0.2 0.2 {}
T {swap gates} 500 -320 0 0 0.3 0.3 {}
C {sym/nfet.sym} 520 -200 0 0 {name=Nman1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l29 lab=pa}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l30 lab=even}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l31 lab=ma_na}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l32 lab=vss}
T {half a takes even unless swapped} 610 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 -70 0 0 {name=Nman2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l33 lab=ma_na}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l34 lab=swapn}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l36 lab=vss}
T {stacked under the pulse input} 610 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 60 0 0 {name=Nman3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l37 lab=pa}
C {devices/lab_pin.sym} 500 60 0 0 {name=l38 lab=odd}
C {devices/lab_pin.sym} 540 90 0 0 {name=l39 lab=ma_nb}
C {devices/lab_pin.sym} 560 60 0 0 {name=l40 lab=vss}
T {pulse input of the other pair} 610 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 190 0 0 {name=Nman4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 160 0 0 {name=l41 lab=ma_nb}
C {devices/lab_pin.sym} 500 190 0 0 {name=l42 lab=swapp}
C {devices/lab_pin.sym} 540 220 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 560 190 0 0 {name=l44 lab=vss}
T {stacked under the pulse input} 610 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 320 0 0 {name=Nmap1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 290 0 0 {name=l45 lab=pa}
C {devices/lab_pin.sym} 500 320 0 0 {name=l46 lab=even}
C {devices/lab_pin.sym} 540 350 0 0 {name=l47 lab=ma_p}
C {devices/lab_pin.sym} 560 320 0 0 {name=l48 lab=vdd}
T {2 fins, edge into the switch gate} 610 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 450 0 0 {name=Nmap2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 420 0 0 {name=l49 lab=pa}
C {devices/lab_pin.sym} 500 450 0 0 {name=l50 lab=swapn}
C {devices/lab_pin.sym} 540 480 0 0 {name=l51 lab=ma_p}
C {devices/lab_pin.sym} 560 450 0 0 {name=l52 lab=vdd}
T {parallel with the pulse input} 610 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 580 0 0 {name=Nmap3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 550 0 0 {name=l53 lab=ma_p}
C {devices/lab_pin.sym} 500 580 0 0 {name=l54 lab=odd}
C {devices/lab_pin.sym} 540 610 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 560 580 0 0 {name=l56 lab=vdd}
T {upper pair} 610 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 710 0 0 {name=Nmap4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 680 0 0 {name=l57 lab=ma_p}
C {devices/lab_pin.sym} 500 710 0 0 {name=l58 lab=swapp}
C {devices/lab_pin.sym} 540 740 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 560 710 0 0 {name=l60 lab=vdd}
T {upper pair} 610 700 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 840 0 0 {name=Nmbn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 810 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 500 840 0 0 {name=l62 lab=odd}
C {devices/lab_pin.sym} 540 870 0 0 {name=l63 lab=mb_na}
C {devices/lab_pin.sym} 560 840 0 0 {name=l64 lab=vss}
T {half b takes odd unless swapped} 610 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 970 0 0 {name=Nmbn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 940 0 0 {name=l65 lab=mb_na}
C {devices/lab_pin.sym} 500 970 0 0 {name=l66 lab=swapn}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 560 970 0 0 {name=l68 lab=vss}
T {stacked under the pulse input} 610 960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 -200 0 0 {name=Nmbn3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l69 lab=pb}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l70 lab=even}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l71 lab=mb_nb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l72 lab=vss}
T {pulse input of the other pair} 1130 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 -70 0 0 {name=Nmbn4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l73 lab=mb_nb}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l74 lab=swapp}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l76 lab=vss}
T {stacked under the pulse input} 1130 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 60 0 0 {name=Nmbp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l78 lab=odd}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l79 lab=mb_p}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l80 lab=vdd}
T {2 fins, edge into the switch gate} 1130 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 190 0 0 {name=Nmbp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l82 lab=swapn}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l83 lab=mb_p}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l84 lab=vdd}
T {parallel with the pulse input} 1130 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 320 0 0 {name=Nmbp3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l85 lab=mb_p}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l86 lab=even}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l88 lab=vdd}
T {upper pair} 1130 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 450 0 0 {name=Nmbp4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l89 lab=mb_p}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l90 lab=swapp}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l92 lab=vdd}
T {upper pair} 1130 440 0 0 0.2 0.2 {}
T {half a} 1540 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1560 -200 0 0 {name=Nswa model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l93 lab=ta}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l94 lab=pa}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l96 lab=vdd}
T {pulse switch, 12 fins, well below the finger resistance at the working codes} 1650 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 -70 0 0 {name=Nr4a model=pmos_rvt l=100n nfin=16}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l97 lab=ve}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l98 lab=rg4}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l99 lab=ta}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l100 lab=vdd}
T {finger of weight 16, long channel keeps Ce small; on when r4 is high} 1650 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 60 0 0 {name=Nr3a model=pmos_rvt l=100n nfin=8}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l101 lab=ve}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l102 lab=rg3}
C {devices/lab_pin.sym} 1580 90 0 0 {name=l103 lab=ta}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l104 lab=vdd}
T {finger of weight 8, long channel keeps Ce small; on when r3 is high} 1650 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 190 0 0 {name=Nr2a model=pmos_rvt l=100n nfin=4}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l105 lab=ve}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l106 lab=rg2}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l107 lab=ta}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l108 lab=vdd}
T {finger of weight 4, long channel keeps Ce small; on when r2 is high} 1650 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 320 0 0 {name=Nr1a model=pmos_rvt l=100n nfin=2}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l109 lab=ve}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l110 lab=rg1}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l111 lab=ta}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l112 lab=vdd}
T {finger of weight 2, long channel keeps Ce small; on when r1 is high} 1650 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1560 450 0 0 {name=Nr0a model=pmos_rvt l=100n nfin=1}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l113 lab=ve}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l114 lab=rg0}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l115 lab=ta}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l116 lab=vdd}
T {finger of weight 1, long channel keeps Ce small; on when r0 is high} 1650 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 580 0 0 {name=Ce value=\{250f*cap_scale\} m=1}
C {devices/lab_pin.sym} 1560 550 0 0 {name=l117 lab=ve}
C {devices/lab_pin.sym} 1560 610 0 0 {name=l118 lab=vss}
T {integration capacitor, ideal and matched} 1650 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 710 0 0 {name=Nrsa model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l119 lab=ve}
C {devices/lab_pin.sym} 1540 710 0 0 {name=l120 lab=clear}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1600 710 0 0 {name=l122 lab=vss}
T {reset switch, 10 fins, empties the 250 fF cap well within the reset phase} 1650 700 0 0 0.2 0.2 {}
T {half b} 2060 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2080 -200 0 0 {name=Nswb model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l123 lab=tb}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l124 lab=pb}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l126 lab=vdd}
T {pulse switch, 12 fins, well below the finger resistance at the working codes} 2170 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 -70 0 0 {name=Nr4b model=pmos_rvt l=100n nfin=16}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l127 lab=vo}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l128 lab=rg4}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l129 lab=tb}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l130 lab=vdd}
T {finger of weight 16, long channel keeps Ce small; on when r4 is high} 2170 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 60 0 0 {name=Nr3b model=pmos_rvt l=100n nfin=8}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l131 lab=vo}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l132 lab=rg3}
C {devices/lab_pin.sym} 2100 90 0 0 {name=l133 lab=tb}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l134 lab=vdd}
T {finger of weight 8, long channel keeps Ce small; on when r3 is high} 2170 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 190 0 0 {name=Nr2b model=pmos_rvt l=100n nfin=4}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l135 lab=vo}
C {devices/lab_pin.sym} 2060 190 0 0 {name=l136 lab=rg2}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l137 lab=tb}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l138 lab=vdd}
T {finger of weight 4, long channel keeps Ce small; on when r2 is high} 2170 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 320 0 0 {name=Nr1b model=pmos_rvt l=100n nfin=2}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l139 lab=vo}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l140 lab=rg1}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l141 lab=tb}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l142 lab=vdd}
T {finger of weight 2, long channel keeps Ce small; on when r1 is high} 2170 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2080 450 0 0 {name=Nr0b model=pmos_rvt l=100n nfin=1}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l143 lab=vo}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l144 lab=rg0}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l145 lab=tb}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l146 lab=vdd}
T {finger of weight 1, long channel keeps Ce small; on when r0 is high} 2170 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 580 0 0 {name=Co value=\{250f*cap_scale\} m=1}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l147 lab=vo}
C {devices/lab_pin.sym} 2080 610 0 0 {name=l148 lab=vss}
T {integration capacitor, ideal and matched} 2170 570 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2080 710 0 0 {name=Nrsb model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2100 680 0 0 {name=l149 lab=vo}
C {devices/lab_pin.sym} 2060 710 0 0 {name=l150 lab=clear}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l152 lab=vss}
T {reset switch, 10 fins, empties the 250 fF cap well within the reset phase} 2170 700 0 0 0.2 0.2 {}
T {both high latch} 2580 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2600 -200 0 0 {name=Nlvpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l153 lab=hin}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l154 lab=ve}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l156 lab=vdd}
T {level and, n stack twice the p fins puts the trip near vdd/2} 2690 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 -70 0 0 {name=Nlvpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l157 lab=hin}
C {devices/lab_pin.sym} 2580 -70 0 0 {name=l158 lab=vo}
C {devices/lab_pin.sym} 2620 -40 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2640 -70 0 0 {name=l160 lab=vdd}
T {parallel pull-up as above} 2690 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 60 0 0 {name=Nlvna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l161 lab=hin}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l162 lab=ve}
C {devices/lab_pin.sym} 2620 90 0 0 {name=l163 lab=lv_m}
C {devices/lab_pin.sym} 2640 60 0 0 {name=l164 lab=vss}
T {stacked pull-down} 2690 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 190 0 0 {name=Nlvnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l165 lab=lv_m}
C {devices/lab_pin.sym} 2580 190 0 0 {name=l166 lab=vo}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2640 190 0 0 {name=l168 lab=vss}
T {stack as above} 2690 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 320 0 0 {name=Nsnp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l169 lab=strobe_n}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l170 lab=strobe}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l172 lab=vdd}
T {latch phase, 1 fin} 2690 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 450 0 0 {name=Nsnn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l173 lab=strobe_n}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l174 lab=strobe}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2640 450 0 0 {name=l176 lab=vss}
T {n side as above} 2690 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 580 0 0 {name=Nltn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 550 0 0 {name=l177 lab=hm}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l178 lab=strobe_n}
C {devices/lab_pin.sym} 2620 610 0 0 {name=l179 lab=hin}
C {devices/lab_pin.sym} 2640 580 0 0 {name=l180 lab=vss}
T {latch open while the window runs} 2690 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 710 0 0 {name=Nltp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 680 0 0 {name=l181 lab=hm}
C {devices/lab_pin.sym} 2580 710 0 0 {name=l182 lab=strobe}
C {devices/lab_pin.sym} 2620 740 0 0 {name=l183 lab=hin}
C {devices/lab_pin.sym} 2640 710 0 0 {name=l184 lab=vdd}
T {p half of the pass gate} 2690 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 840 0 0 {name=Nlop model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 810 0 0 {name=l185 lab=both_high}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l186 lab=hm}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2640 840 0 0 {name=l188 lab=vdd}
T {latch output} 2690 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 970 0 0 {name=Nlon model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 940 0 0 {name=l189 lab=both_high}
C {devices/lab_pin.sym} 2580 970 0 0 {name=l190 lab=hm}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2640 970 0 0 {name=l192 lab=vss}
T {n side as above} 2690 960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3120 -200 0 0 {name=Nlkpa model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 -230 0 0 {name=l193 lab=lk_p}
C {devices/lab_pin.sym} 3100 -200 0 0 {name=l194 lab=both_high}
C {devices/lab_pin.sym} 3140 -170 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l196 lab=vdd}
T {latch keeper, closes on the comparator edge} 3210 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3120 -70 0 0 {name=Nlkpe model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 -100 0 0 {name=l197 lab=hm}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l198 lab=strobe_n}
C {devices/lab_pin.sym} 3140 -40 0 0 {name=l199 lab=lk_p}
C {devices/lab_pin.sym} 3160 -70 0 0 {name=l200 lab=vdd}
T {keeper enable} 3210 -80 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 60 0 0 {name=Nlkne model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l201 lab=hm}
C {devices/lab_pin.sym} 3100 60 0 0 {name=l202 lab=strobe}
C {devices/lab_pin.sym} 3140 90 0 0 {name=l203 lab=lk_n}
C {devices/lab_pin.sym} 3160 60 0 0 {name=l204 lab=vss}
T {keeper enable} 3210 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3120 190 0 0 {name=Nlkna model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3140 160 0 0 {name=l205 lab=lk_n}
C {devices/lab_pin.sym} 3100 190 0 0 {name=l206 lab=both_high}
C {devices/lab_pin.sym} 3140 220 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3160 190 0 0 {name=l208 lab=vss}
T {keeper, 1 fin} 3210 180 0 0 0.2 0.2 {}
T {estimated wire load on every net} 3620 -320 0 0 0.3 0.3 {}
C {devices/capa.sym} 3640 -200 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -230 0 0 {name=l209 lab=swap}
C {devices/lab_pin.sym} 3640 -170 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 3640 -100 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -130 0 0 {name=l211 lab=swapn}
C {devices/lab_pin.sym} 3640 -70 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 3640 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l213 lab=swapp}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 3640 100 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 70 0 0 {name=l215 lab=r4}
C {devices/lab_pin.sym} 3640 130 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 3640 200 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 170 0 0 {name=l217 lab=rg4}
C {devices/lab_pin.sym} 3640 230 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 3640 300 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 270 0 0 {name=l219 lab=r3}
C {devices/lab_pin.sym} 3640 330 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 3640 400 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 370 0 0 {name=l221 lab=rg3}
C {devices/lab_pin.sym} 3640 430 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 3640 500 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 470 0 0 {name=l223 lab=r2}
C {devices/lab_pin.sym} 3640 530 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 3640 600 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 570 0 0 {name=l225 lab=rg2}
C {devices/lab_pin.sym} 3640 630 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 3640 700 0 0 {name=Cw10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 670 0 0 {name=l227 lab=r1}
C {devices/lab_pin.sym} 3640 730 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 3640 800 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 770 0 0 {name=l229 lab=rg1}
C {devices/lab_pin.sym} 3640 830 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 3640 900 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3640 870 0 0 {name=l231 lab=r0}
C {devices/lab_pin.sym} 3640 930 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 3760 -200 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -230 0 0 {name=l233 lab=rg0}
C {devices/lab_pin.sym} 3760 -170 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 3760 -100 0 0 {name=Cw14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -130 0 0 {name=l235 lab=pa}
C {devices/lab_pin.sym} 3760 -70 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 3760 0 0 0 {name=Cw15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l237 lab=even}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 3760 100 0 0 {name=Cw16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 70 0 0 {name=l239 lab=ma_na}
C {devices/lab_pin.sym} 3760 130 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 3760 200 0 0 {name=Cw17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 170 0 0 {name=l241 lab=odd}
C {devices/lab_pin.sym} 3760 230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 3760 300 0 0 {name=Cw18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 270 0 0 {name=l243 lab=ma_nb}
C {devices/lab_pin.sym} 3760 330 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 3760 400 0 0 {name=Cw19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 370 0 0 {name=l245 lab=ma_p}
C {devices/lab_pin.sym} 3760 430 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 3760 500 0 0 {name=Cw20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 470 0 0 {name=l247 lab=pb}
C {devices/lab_pin.sym} 3760 530 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 3760 600 0 0 {name=Cw21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 570 0 0 {name=l249 lab=mb_na}
C {devices/lab_pin.sym} 3760 630 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 3760 700 0 0 {name=Cw22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 670 0 0 {name=l251 lab=mb_nb}
C {devices/lab_pin.sym} 3760 730 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 3760 800 0 0 {name=Cw23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 770 0 0 {name=l253 lab=mb_p}
C {devices/lab_pin.sym} 3760 830 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 3760 900 0 0 {name=Cw24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3760 870 0 0 {name=l255 lab=ta}
C {devices/lab_pin.sym} 3760 930 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 3880 -200 0 0 {name=Cw25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -230 0 0 {name=l257 lab=ve}
C {devices/lab_pin.sym} 3880 -170 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 3880 -100 0 0 {name=Cw26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -130 0 0 {name=l259 lab=clear}
C {devices/lab_pin.sym} 3880 -70 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 3880 0 0 0 {name=Cw27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 -30 0 0 {name=l261 lab=tb}
C {devices/lab_pin.sym} 3880 30 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 3880 100 0 0 {name=Cw28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 70 0 0 {name=l263 lab=vo}
C {devices/lab_pin.sym} 3880 130 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 3880 200 0 0 {name=Cw29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 170 0 0 {name=l265 lab=hin}
C {devices/lab_pin.sym} 3880 230 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 3880 300 0 0 {name=Cw30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 270 0 0 {name=l267 lab=lv_m}
C {devices/lab_pin.sym} 3880 330 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 3880 400 0 0 {name=Cw31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 370 0 0 {name=l269 lab=strobe_n}
C {devices/lab_pin.sym} 3880 430 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 3880 500 0 0 {name=Cw32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 470 0 0 {name=l271 lab=strobe}
C {devices/lab_pin.sym} 3880 530 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 3880 600 0 0 {name=Cw33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 570 0 0 {name=l273 lab=hm}
C {devices/lab_pin.sym} 3880 630 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 3880 700 0 0 {name=Cw34 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 670 0 0 {name=l275 lab=both_high}
C {devices/lab_pin.sym} 3880 730 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 3880 800 0 0 {name=Cw35 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 770 0 0 {name=l277 lab=lk_p}
C {devices/lab_pin.sym} 3880 830 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 3880 900 0 0 {name=Cw36 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3880 870 0 0 {name=l279 lab=lk_n}
C {devices/lab_pin.sym} 3880 930 0 0 {name=l280 lab=vss}
