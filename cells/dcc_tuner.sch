v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=tn5}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=tn4}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=tn3}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=tn2}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=tn1}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=tn0}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=tp5}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=tp4}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=tp3}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=tp2}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=tp1}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=tp0}
C {devices/ipin.sym} -400 40 0 0 {name=p17 lab=rp}
C {devices/ipin.sym} -400 80 0 0 {name=p18 lab=rn}
C {devices/opin.sym} -400 120 0 0 {name=p19 lab=out}
C {devices/res.sym} 0 -600 0 0 {name=Rs value=\{4k*res_scale\} m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=m}
T {4k: slows the edges at ac, so the slicing level moves the duty} 20 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -480 0 0 {name=Cac value=\{12f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l4 lab=ac}
T {12f: 3/4 of the swing reaches ac; with 8k at ac a new code settles in about 0.6 ns} 20 -490 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -360 0 0 {name=Csh value=\{4f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 lab=ac}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l6 lab=vss}
T {4f: with the quantizer input, sets the swing at ac} 20 -370 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -600 0 0 {name=R1 value=\{16.74k*res_scale\} m=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l8 lab=ac}
T {R1 16.74k, R2 15.33k: 8k at ac, DC at 0.478 vdd, where the slicer cuts a 50% clock at 50% at tt, ss and ff} 620 -610 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -480 0 0 {name=R2 value=\{15.33k*res_scale\} m=1}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l9 lab=ac}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l10 lab=vss}
T {fine legs: binary series resistors from 3.2Meg; the step is largest at ss, 6.5 GHz, and full scale with the range leg must still reach a 40% or 60% input at ff, 5.5 GHz} 1400 -760 0 0 0.3 0.3 {}
C {devices/res.sym} 1400 -660 0 0 {name=Rn5 value=\{100k*res_scale\} m=1}
C {devices/lab_pin.sym} 1400 -690 0 0 {name=l11 lab=ac}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l12 lab=ns5}
T {weight 32} 1420 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 -560 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l13 lab=ns5}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l14 lab=gn5}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l16 lab=vss}
T {2 fins: switch under 5% of the leg} 1460 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -420 0 0 {name=Nan5p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l17 lab=tb5}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l18 lab=tn5}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l20 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 1260 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -290 0 0 {name=Nan5n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l21 lab=tb5}
C {devices/lab_pin.sym} 1180 -290 0 0 {name=l22 lab=tn5}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1240 -290 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 1400 -420 0 0 {name=Nbn5p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l25 lab=gn5}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l26 lab=tb5}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l27 lab=gn5_m}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l28 lab=vdd}
T {1 fin: as above} 1460 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 -290 0 0 {name=Nbn5n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l29 lab=gn5}
C {devices/lab_pin.sym} 1380 -290 0 0 {name=l30 lab=tb5}
C {devices/lab_pin.sym} 1420 -260 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1440 -290 0 0 {name=l32 lab=vss}
C {devices/res.sym} 1400 -60 0 0 {name=Rp5 value=\{100k*res_scale\} m=1}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l33 lab=ac}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l34 lab=ps5}
T {weight 32} 1420 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 40 0 0 {name=Np5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l35 lab=ps5}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l36 lab=gp5}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1440 40 0 0 {name=l38 lab=vdd}
T {2 fins: as the N leg} 1460 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 180 0 0 {name=Nbp5p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l39 lab=gp5}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l40 lab=tp5}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l42 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 1260 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 310 0 0 {name=Nbp5n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=gp5}
C {devices/lab_pin.sym} 1180 310 0 0 {name=l44 lab=tp5}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l45 lab=gp5_m}
C {devices/lab_pin.sym} 1240 310 0 0 {name=l46 lab=vss}
C {devices/res.sym} 2000 -660 0 0 {name=Rn4 value=\{200k*res_scale\} m=1}
C {devices/lab_pin.sym} 2000 -690 0 0 {name=l47 lab=ac}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l48 lab=ns4}
T {weight 16} 2020 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -560 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -590 0 0 {name=l49 lab=ns4}
C {devices/lab_pin.sym} 1980 -560 0 0 {name=l50 lab=gn4}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2040 -560 0 0 {name=l52 lab=vss}
T {1 fin: switch under 5% of the leg} 2060 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -420 0 0 {name=Nan4p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l53 lab=tb4}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l54 lab=tn4}
C {devices/lab_pin.sym} 1820 -390 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1840 -420 0 0 {name=l56 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 1860 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 -290 0 0 {name=Nan4n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l57 lab=tb4}
C {devices/lab_pin.sym} 1780 -290 0 0 {name=l58 lab=tn4}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1840 -290 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 2000 -420 0 0 {name=Nbn4p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l61 lab=gn4}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l62 lab=tb4}
C {devices/lab_pin.sym} 2020 -390 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2040 -420 0 0 {name=l64 lab=vdd}
T {1 fin: as above} 2060 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -290 0 0 {name=Nbn4n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l65 lab=gn4}
C {devices/lab_pin.sym} 1980 -290 0 0 {name=l66 lab=tb4}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2040 -290 0 0 {name=l68 lab=vss}
C {devices/res.sym} 2000 -60 0 0 {name=Rp4 value=\{200k*res_scale\} m=1}
C {devices/lab_pin.sym} 2000 -90 0 0 {name=l69 lab=ac}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l70 lab=ps4}
T {weight 16} 2020 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 40 0 0 {name=Np4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 10 0 0 {name=l71 lab=ps4}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l72 lab=gp4}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2040 40 0 0 {name=l74 lab=vdd}
T {1 fin: as the N leg} 2060 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 180 0 0 {name=Nbp4p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l75 lab=gp4}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l76 lab=tp4}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1840 180 0 0 {name=l78 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 1860 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 310 0 0 {name=Nbp4n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l79 lab=gp4}
C {devices/lab_pin.sym} 1780 310 0 0 {name=l80 lab=tp4}
C {devices/lab_pin.sym} 1820 340 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1840 310 0 0 {name=l82 lab=vss}
C {devices/res.sym} 2600 -660 0 0 {name=Rn3 value=\{400k*res_scale\} m=1}
C {devices/lab_pin.sym} 2600 -690 0 0 {name=l83 lab=ac}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=l84 lab=ns3}
T {weight 8} 2620 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 -560 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -590 0 0 {name=l85 lab=ns3}
C {devices/lab_pin.sym} 2580 -560 0 0 {name=l86 lab=gn3}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2640 -560 0 0 {name=l88 lab=vss}
T {1 fin: switch under 5% of the leg} 2660 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 -420 0 0 {name=Nan3p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l89 lab=tb3}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l90 lab=tn3}
C {devices/lab_pin.sym} 2420 -390 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2440 -420 0 0 {name=l92 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 2460 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 -290 0 0 {name=Nan3n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l93 lab=tb3}
C {devices/lab_pin.sym} 2380 -290 0 0 {name=l94 lab=tn3}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2440 -290 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 2600 -420 0 0 {name=Nbn3p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -450 0 0 {name=l97 lab=gn3}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l98 lab=tb3}
C {devices/lab_pin.sym} 2620 -390 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2640 -420 0 0 {name=l100 lab=vdd}
T {1 fin: as above} 2660 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2600 -290 0 0 {name=Nbn3n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -320 0 0 {name=l101 lab=gn3}
C {devices/lab_pin.sym} 2580 -290 0 0 {name=l102 lab=tb3}
C {devices/lab_pin.sym} 2620 -260 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2640 -290 0 0 {name=l104 lab=vss}
C {devices/res.sym} 2600 -60 0 0 {name=Rp3 value=\{400k*res_scale\} m=1}
C {devices/lab_pin.sym} 2600 -90 0 0 {name=l105 lab=ac}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l106 lab=ps3}
T {weight 8} 2620 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2600 40 0 0 {name=Np3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 10 0 0 {name=l107 lab=ps3}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l108 lab=gp3}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2640 40 0 0 {name=l110 lab=vdd}
T {1 fin: as the N leg} 2660 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 180 0 0 {name=Nbp3p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l111 lab=gp3}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l112 lab=tp3}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2440 180 0 0 {name=l114 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 2460 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 310 0 0 {name=Nbp3n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l115 lab=gp3}
C {devices/lab_pin.sym} 2380 310 0 0 {name=l116 lab=tp3}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2440 310 0 0 {name=l118 lab=vss}
C {devices/res.sym} 3200 -660 0 0 {name=Rn2 value=\{800k*res_scale\} m=1}
C {devices/lab_pin.sym} 3200 -690 0 0 {name=l119 lab=ac}
C {devices/lab_pin.sym} 3200 -630 0 0 {name=l120 lab=ns2}
T {weight 4} 3220 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 -560 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3220 -590 0 0 {name=l121 lab=ns2}
C {devices/lab_pin.sym} 3180 -560 0 0 {name=l122 lab=gn2}
C {devices/lab_pin.sym} 3220 -530 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3240 -560 0 0 {name=l124 lab=vss}
T {1 fin: switch under 5% of the leg} 3260 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3000 -420 0 0 {name=Nan2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l125 lab=tb2}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l126 lab=tn2}
C {devices/lab_pin.sym} 3020 -390 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 3040 -420 0 0 {name=l128 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 3060 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3000 -290 0 0 {name=Nan2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 -320 0 0 {name=l129 lab=tb2}
C {devices/lab_pin.sym} 2980 -290 0 0 {name=l130 lab=tn2}
C {devices/lab_pin.sym} 3020 -260 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3040 -290 0 0 {name=l132 lab=vss}
C {sym/pfet.sym} 3200 -420 0 0 {name=Nbn2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3220 -450 0 0 {name=l133 lab=gn2}
C {devices/lab_pin.sym} 3180 -420 0 0 {name=l134 lab=tb2}
C {devices/lab_pin.sym} 3220 -390 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 3240 -420 0 0 {name=l136 lab=vdd}
T {1 fin: as above} 3260 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 -290 0 0 {name=Nbn2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3220 -320 0 0 {name=l137 lab=gn2}
C {devices/lab_pin.sym} 3180 -290 0 0 {name=l138 lab=tb2}
C {devices/lab_pin.sym} 3220 -260 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3240 -290 0 0 {name=l140 lab=vss}
C {devices/res.sym} 3200 -60 0 0 {name=Rp2 value=\{800k*res_scale\} m=1}
C {devices/lab_pin.sym} 3200 -90 0 0 {name=l141 lab=ac}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l142 lab=ps2}
T {weight 4} 3220 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 40 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3220 10 0 0 {name=l143 lab=ps2}
C {devices/lab_pin.sym} 3180 40 0 0 {name=l144 lab=gp2}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3240 40 0 0 {name=l146 lab=vdd}
T {1 fin: as the N leg} 3260 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3000 180 0 0 {name=Nbp2p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l147 lab=gp2}
C {devices/lab_pin.sym} 2980 180 0 0 {name=l148 lab=tp2}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3040 180 0 0 {name=l150 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 3060 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3000 310 0 0 {name=Nbp2n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 280 0 0 {name=l151 lab=gp2}
C {devices/lab_pin.sym} 2980 310 0 0 {name=l152 lab=tp2}
C {devices/lab_pin.sym} 3020 340 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 3040 310 0 0 {name=l154 lab=vss}
C {devices/res.sym} 3800 -660 0 0 {name=Rn1 value=\{1.6Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 3800 -690 0 0 {name=l155 lab=ac}
C {devices/lab_pin.sym} 3800 -630 0 0 {name=l156 lab=ns1}
T {weight 2} 3820 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3800 -560 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3820 -590 0 0 {name=l157 lab=ns1}
C {devices/lab_pin.sym} 3780 -560 0 0 {name=l158 lab=gn1}
C {devices/lab_pin.sym} 3820 -530 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3840 -560 0 0 {name=l160 lab=vss}
T {1 fin: switch under 5% of the leg} 3860 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 -420 0 0 {name=Nan1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 -450 0 0 {name=l161 lab=tb1}
C {devices/lab_pin.sym} 3580 -420 0 0 {name=l162 lab=tn1}
C {devices/lab_pin.sym} 3620 -390 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 3640 -420 0 0 {name=l164 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 3660 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 -290 0 0 {name=Nan1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l165 lab=tb1}
C {devices/lab_pin.sym} 3580 -290 0 0 {name=l166 lab=tn1}
C {devices/lab_pin.sym} 3620 -260 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3640 -290 0 0 {name=l168 lab=vss}
C {sym/pfet.sym} 3800 -420 0 0 {name=Nbn1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3820 -450 0 0 {name=l169 lab=gn1}
C {devices/lab_pin.sym} 3780 -420 0 0 {name=l170 lab=tb1}
C {devices/lab_pin.sym} 3820 -390 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 3840 -420 0 0 {name=l172 lab=vdd}
T {1 fin: as above} 3860 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3800 -290 0 0 {name=Nbn1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3820 -320 0 0 {name=l173 lab=gn1}
C {devices/lab_pin.sym} 3780 -290 0 0 {name=l174 lab=tb1}
C {devices/lab_pin.sym} 3820 -260 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 3840 -290 0 0 {name=l176 lab=vss}
C {devices/res.sym} 3800 -60 0 0 {name=Rp1 value=\{1.6Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 3800 -90 0 0 {name=l177 lab=ac}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l178 lab=ps1}
T {weight 2} 3820 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3800 40 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3820 10 0 0 {name=l179 lab=ps1}
C {devices/lab_pin.sym} 3780 40 0 0 {name=l180 lab=gp1}
C {devices/lab_pin.sym} 3820 70 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3840 40 0 0 {name=l182 lab=vdd}
T {1 fin: as the N leg} 3860 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 180 0 0 {name=Nbp1p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l183 lab=gp1}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l184 lab=tp1}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 3640 180 0 0 {name=l186 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 3660 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 310 0 0 {name=Nbp1n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 280 0 0 {name=l187 lab=gp1}
C {devices/lab_pin.sym} 3580 310 0 0 {name=l188 lab=tp1}
C {devices/lab_pin.sym} 3620 340 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 3640 310 0 0 {name=l190 lab=vss}
C {devices/res.sym} 4400 -660 0 0 {name=Rn0 value=\{3.2Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 4400 -690 0 0 {name=l191 lab=ac}
C {devices/lab_pin.sym} 4400 -630 0 0 {name=l192 lab=ns0}
T {weight 1} 4420 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4400 -560 0 0 {name=Nn0 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4420 -590 0 0 {name=l193 lab=ns0}
C {devices/lab_pin.sym} 4380 -560 0 0 {name=l194 lab=gn0}
C {devices/lab_pin.sym} 4420 -530 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 4440 -560 0 0 {name=l196 lab=vss}
T {1 fin: switch under 5% of the leg} 4460 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4200 -420 0 0 {name=Nan0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 -450 0 0 {name=l197 lab=tb0}
C {devices/lab_pin.sym} 4180 -420 0 0 {name=l198 lab=tn0}
C {devices/lab_pin.sym} 4220 -390 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 4240 -420 0 0 {name=l200 lab=vdd}
T {1 fin: drives one switch gate; the pair keeps tn high for on} 4260 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4200 -290 0 0 {name=Nan0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 -320 0 0 {name=l201 lab=tb0}
C {devices/lab_pin.sym} 4180 -290 0 0 {name=l202 lab=tn0}
C {devices/lab_pin.sym} 4220 -260 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 4240 -290 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 4400 -420 0 0 {name=Nbn0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4420 -450 0 0 {name=l205 lab=gn0}
C {devices/lab_pin.sym} 4380 -420 0 0 {name=l206 lab=tb0}
C {devices/lab_pin.sym} 4420 -390 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 4440 -420 0 0 {name=l208 lab=vdd}
T {1 fin: as above} 4460 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4400 -290 0 0 {name=Nbn0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4420 -320 0 0 {name=l209 lab=gn0}
C {devices/lab_pin.sym} 4380 -290 0 0 {name=l210 lab=tb0}
C {devices/lab_pin.sym} 4420 -260 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 4440 -290 0 0 {name=l212 lab=vss}
C {devices/res.sym} 4400 -60 0 0 {name=Rp0 value=\{3.2Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 4400 -90 0 0 {name=l213 lab=ac}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l214 lab=ps0}
T {weight 1} 4420 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4400 40 0 0 {name=Np0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4420 10 0 0 {name=l215 lab=ps0}
C {devices/lab_pin.sym} 4380 40 0 0 {name=l216 lab=gp0}
C {devices/lab_pin.sym} 4420 70 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 4440 40 0 0 {name=l218 lab=vdd}
T {1 fin: as the N leg} 4460 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4200 180 0 0 {name=Nbp0p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l219 lab=gp0}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l220 lab=tp0}
C {devices/lab_pin.sym} 4220 210 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 4240 180 0 0 {name=l222 lab=vdd}
T {1 fin: drives one switch gate; tp high turns the leg on} 4260 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4200 310 0 0 {name=Nbp0n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l223 lab=gp0}
C {devices/lab_pin.sym} 4180 310 0 0 {name=l224 lab=tp0}
C {devices/lab_pin.sym} 4220 340 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 4240 310 0 0 {name=l226 lab=vss}
T {range legs: A and B are each worth 64 fine codes and B is on only with A; the search scale takes fine codes 0 to 7 with both legs and ends at 135, since from about 150 the legs park clk_out with a 50% tap at ss} 5200 -760 0 0 0.3 0.3 {}
C {devices/res.sym} 5200 -660 0 0 {name=Rrn value=\{50k*res_scale\} m=1}
C {devices/lab_pin.sym} 5200 -690 0 0 {name=l227 lab=ac}
C {devices/lab_pin.sym} 5200 -630 0 0 {name=l228 lab=nsr}
T {3.2Meg / 64} 5220 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5200 -560 0 0 {name=Nrn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 5220 -590 0 0 {name=l229 lab=nsr}
C {devices/lab_pin.sym} 5180 -560 0 0 {name=l230 lab=gnr}
C {devices/lab_pin.sym} 5220 -530 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 5240 -560 0 0 {name=l232 lab=vss}
T {3 fins: 5% of the leg} 5260 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5000 -420 0 0 {name=Narnp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5020 -450 0 0 {name=l233 lab=rnb}
C {devices/lab_pin.sym} 4980 -420 0 0 {name=l234 lab=rn}
C {devices/lab_pin.sym} 5020 -390 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 5040 -420 0 0 {name=l236 lab=vdd}
T {1 fin: the pair keeps rn high for on} 5060 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5000 -290 0 0 {name=Narnn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5020 -320 0 0 {name=l237 lab=rnb}
C {devices/lab_pin.sym} 4980 -290 0 0 {name=l238 lab=rn}
C {devices/lab_pin.sym} 5020 -260 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 5040 -290 0 0 {name=l240 lab=vss}
C {sym/pfet.sym} 5200 -420 0 0 {name=Nbrnp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5220 -450 0 0 {name=l241 lab=gnr}
C {devices/lab_pin.sym} 5180 -420 0 0 {name=l242 lab=rnb}
C {devices/lab_pin.sym} 5220 -390 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 5240 -420 0 0 {name=l244 lab=vdd}
T {1 fin: drives the 3-fin switch} 5260 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5200 -290 0 0 {name=Nbrnn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5220 -320 0 0 {name=l245 lab=gnr}
C {devices/lab_pin.sym} 5180 -290 0 0 {name=l246 lab=rnb}
C {devices/lab_pin.sym} 5220 -260 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5240 -290 0 0 {name=l248 lab=vss}
C {devices/res.sym} 5200 -60 0 0 {name=Rrp value=\{50k*res_scale\} m=1}
C {devices/lab_pin.sym} 5200 -90 0 0 {name=l249 lab=ac}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l250 lab=psr}
T {as the N side} 5220 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5200 40 0 0 {name=Nrp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 5220 10 0 0 {name=l251 lab=psr}
C {devices/lab_pin.sym} 5180 40 0 0 {name=l252 lab=gpr}
C {devices/lab_pin.sym} 5220 70 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 5240 40 0 0 {name=l254 lab=vdd}
T {as the N leg} 5260 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5000 180 0 0 {name=Nbrpp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5020 150 0 0 {name=l255 lab=gpr}
C {devices/lab_pin.sym} 4980 180 0 0 {name=l256 lab=rp}
C {devices/lab_pin.sym} 5020 210 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 5040 180 0 0 {name=l258 lab=vdd}
T {1 fin: rp high turns the leg on} 5060 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5000 310 0 0 {name=Nbrpn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5020 280 0 0 {name=l259 lab=gpr}
C {devices/lab_pin.sym} 4980 310 0 0 {name=l260 lab=rp}
C {devices/lab_pin.sym} 5020 340 0 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 5040 310 0 0 {name=l262 lab=vss}
T {slicer: a NAND of lvt devices cuts ac; en low holds q1 high and stops the chain} -600 240 0 0 0.3 0.3 {}
T {the kit's rvt NAND2xp5 was too slow here at ss, -40 C: ac swings only 0.24 to 0.68 vdd at 6.5 GHz, so its devices never turned off, q1 took 35 ps to rise and codes near full scale stopped the clock} -600 270 0 0 0.2 0.2 {}
C {sym/pfet.sym} -400 400 0 0 {name=Nq1a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 370 0 0 {name=l388 lab=q1}
C {devices/lab_pin.sym} -420 400 0 0 {name=l389 lab=ac}
C {devices/lab_pin.sym} -380 430 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} -360 400 0 0 {name=l391 lab=vdd}
T {2 fins against a 3-fin stack: with R1 and R2, cuts at 50% at every corner} -340 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} -200 400 0 0 {name=Nq1b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -180 370 0 0 {name=l392 lab=q1}
C {devices/lab_pin.sym} -220 400 0 0 {name=l393 lab=en}
C {devices/lab_pin.sym} -180 430 0 0 {name=l394 lab=vdd}
C {devices/lab_pin.sym} -160 400 0 0 {name=l395 lab=vdd}
C {sym/nfet.sym} -400 520 0 0 {name=Nq1c model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -380 490 0 0 {name=l396 lab=q1}
C {devices/lab_pin.sym} -420 520 0 0 {name=l397 lab=ac}
C {devices/lab_pin.sym} -380 550 0 0 {name=l398 lab=q1s}
C {devices/lab_pin.sym} -360 520 0 0 {name=l399 lab=vss}
T {3 fins: see above} -340 510 0 0 0.2 0.2 {}
C {sym/nfet.sym} -200 520 0 0 {name=Nq1d model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -180 490 0 0 {name=l400 lab=q1s}
C {devices/lab_pin.sym} -220 520 0 0 {name=l401 lab=en}
C {devices/lab_pin.sym} -180 550 0 0 {name=l402 lab=vss}
C {devices/lab_pin.sym} -160 520 0 0 {name=l403 lab=vss}
C {sym/INVx1_ASAP7_75t_R.sym} 0 500 0 0 {name=Xq2}
C {devices/lab_pin.sym} 0 530 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 0 470 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} -40 500 0 0 {name=l270 lab=q1}
C {devices/lab_pin.sym} 40 500 0 0 {name=l271 lab=q2}
T {INVx1: fan-out near 3 between the slicer and INVx2} 60 490 0 0 0.2 0.2 {}
C {sym/INVx2_ASAP7_75t_R.sym} 0 600 0 0 {name=Xq3}
C {devices/lab_pin.sym} 0 630 0 0 {name=l272 lab=vss}
C {devices/lab_pin.sym} 0 570 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} -40 600 0 0 {name=l274 lab=q2}
C {devices/lab_pin.sym} 40 600 0 0 {name=l275 lab=out}
T {INVx2: drives outbuf's first stage} 60 590 0 0 0.2 0.2 {}
T {estimated wire load on every net} -800 700 0 0 0.3 0.3 {}
C {devices/capa.sym} -800 800 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 770 0 0 {name=l276 lab=ac}
C {devices/lab_pin.sym} -800 830 0 0 {name=l277 lab=vss}
C {devices/capa.sym} -700 800 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 770 0 0 {name=l278 lab=en}
C {devices/lab_pin.sym} -700 830 0 0 {name=l279 lab=vss}
C {devices/capa.sym} -600 800 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 770 0 0 {name=l280 lab=gn0}
C {devices/lab_pin.sym} -600 830 0 0 {name=l281 lab=vss}
C {devices/capa.sym} -500 800 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 770 0 0 {name=l282 lab=gn1}
C {devices/lab_pin.sym} -500 830 0 0 {name=l283 lab=vss}
C {devices/capa.sym} -400 800 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 770 0 0 {name=l284 lab=gn2}
C {devices/lab_pin.sym} -400 830 0 0 {name=l285 lab=vss}
C {devices/capa.sym} -300 800 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 770 0 0 {name=l286 lab=gn3}
C {devices/lab_pin.sym} -300 830 0 0 {name=l287 lab=vss}
C {devices/capa.sym} -200 800 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 770 0 0 {name=l288 lab=gn4}
C {devices/lab_pin.sym} -200 830 0 0 {name=l289 lab=vss}
C {devices/capa.sym} -100 800 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 770 0 0 {name=l290 lab=gn5}
C {devices/lab_pin.sym} -100 830 0 0 {name=l291 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l292 lab=gnr}
C {devices/lab_pin.sym} 0 830 0 0 {name=l293 lab=vss}
C {devices/capa.sym} 100 800 0 0 {name=Cw10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=l294 lab=gp0}
C {devices/lab_pin.sym} 100 830 0 0 {name=l295 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l296 lab=gp1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l297 lab=vss}
C {devices/capa.sym} 300 800 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l298 lab=gp2}
C {devices/lab_pin.sym} 300 830 0 0 {name=l299 lab=vss}
C {devices/capa.sym} -800 900 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 870 0 0 {name=l300 lab=gp3}
C {devices/lab_pin.sym} -800 930 0 0 {name=l301 lab=vss}
C {devices/capa.sym} -700 900 0 0 {name=Cw14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 870 0 0 {name=l302 lab=gp4}
C {devices/lab_pin.sym} -700 930 0 0 {name=l303 lab=vss}
C {devices/capa.sym} -600 900 0 0 {name=Cw15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 870 0 0 {name=l304 lab=gp5}
C {devices/lab_pin.sym} -600 930 0 0 {name=l305 lab=vss}
C {devices/capa.sym} -500 900 0 0 {name=Cw16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 870 0 0 {name=l306 lab=gpr}
C {devices/lab_pin.sym} -500 930 0 0 {name=l307 lab=vss}
C {devices/capa.sym} -400 900 0 0 {name=Cw17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 870 0 0 {name=l308 lab=in}
C {devices/lab_pin.sym} -400 930 0 0 {name=l309 lab=vss}
C {devices/capa.sym} -300 900 0 0 {name=Cw18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 870 0 0 {name=l310 lab=m}
C {devices/lab_pin.sym} -300 930 0 0 {name=l311 lab=vss}
C {devices/capa.sym} -200 900 0 0 {name=Cw19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 870 0 0 {name=l312 lab=ns0}
C {devices/lab_pin.sym} -200 930 0 0 {name=l313 lab=vss}
C {devices/capa.sym} -100 900 0 0 {name=Cw20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 870 0 0 {name=l314 lab=ns1}
C {devices/lab_pin.sym} -100 930 0 0 {name=l315 lab=vss}
C {devices/capa.sym} 0 900 0 0 {name=Cw21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l316 lab=ns2}
C {devices/lab_pin.sym} 0 930 0 0 {name=l317 lab=vss}
C {devices/capa.sym} 100 900 0 0 {name=Cw22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=l318 lab=ns3}
C {devices/lab_pin.sym} 100 930 0 0 {name=l319 lab=vss}
C {devices/capa.sym} 200 900 0 0 {name=Cw23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l320 lab=ns4}
C {devices/lab_pin.sym} 200 930 0 0 {name=l321 lab=vss}
C {devices/capa.sym} 300 900 0 0 {name=Cw24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l322 lab=ns5}
C {devices/lab_pin.sym} 300 930 0 0 {name=l323 lab=vss}
C {devices/capa.sym} -800 1000 0 0 {name=Cw25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 970 0 0 {name=l324 lab=nsr}
C {devices/lab_pin.sym} -800 1030 0 0 {name=l325 lab=vss}
C {devices/capa.sym} -700 1000 0 0 {name=Cw26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 970 0 0 {name=l326 lab=out}
C {devices/lab_pin.sym} -700 1030 0 0 {name=l327 lab=vss}
C {devices/capa.sym} -600 1000 0 0 {name=Cw27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 970 0 0 {name=l328 lab=ps0}
C {devices/lab_pin.sym} -600 1030 0 0 {name=l329 lab=vss}
C {devices/capa.sym} -500 1000 0 0 {name=Cw28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 970 0 0 {name=l330 lab=ps1}
C {devices/lab_pin.sym} -500 1030 0 0 {name=l331 lab=vss}
C {devices/capa.sym} -400 1000 0 0 {name=Cw29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 970 0 0 {name=l332 lab=ps2}
C {devices/lab_pin.sym} -400 1030 0 0 {name=l333 lab=vss}
C {devices/capa.sym} -300 1000 0 0 {name=Cw30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 970 0 0 {name=l334 lab=ps3}
C {devices/lab_pin.sym} -300 1030 0 0 {name=l335 lab=vss}
C {devices/capa.sym} -200 1000 0 0 {name=Cw31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 970 0 0 {name=l336 lab=ps4}
C {devices/lab_pin.sym} -200 1030 0 0 {name=l337 lab=vss}
C {devices/capa.sym} -100 1000 0 0 {name=Cw32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 970 0 0 {name=l338 lab=ps5}
C {devices/lab_pin.sym} -100 1030 0 0 {name=l339 lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=Cw33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l340 lab=psr}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l341 lab=vss}
C {devices/capa.sym} 100 1000 0 0 {name=Cw34 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 970 0 0 {name=l342 lab=q1}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l343 lab=vss}
C {devices/capa.sym} 200 1000 0 0 {name=Cw35 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l344 lab=q2}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l345 lab=vss}
C {devices/capa.sym} 300 1000 0 0 {name=Cw36 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l346 lab=rn}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l347 lab=vss}
C {devices/capa.sym} -800 1100 0 0 {name=Cw37 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 1070 0 0 {name=l348 lab=rnb}
C {devices/lab_pin.sym} -800 1130 0 0 {name=l349 lab=vss}
C {devices/capa.sym} -700 1100 0 0 {name=Cw38 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 1070 0 0 {name=l350 lab=rp}
C {devices/lab_pin.sym} -700 1130 0 0 {name=l351 lab=vss}
C {devices/capa.sym} -600 1100 0 0 {name=Cw39 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 1070 0 0 {name=l352 lab=tb0}
C {devices/lab_pin.sym} -600 1130 0 0 {name=l353 lab=vss}
C {devices/capa.sym} -500 1100 0 0 {name=Cw40 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 1070 0 0 {name=l354 lab=tb1}
C {devices/lab_pin.sym} -500 1130 0 0 {name=l355 lab=vss}
C {devices/capa.sym} -400 1100 0 0 {name=Cw41 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 1070 0 0 {name=l356 lab=tb2}
C {devices/lab_pin.sym} -400 1130 0 0 {name=l357 lab=vss}
C {devices/capa.sym} -300 1100 0 0 {name=Cw42 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 1070 0 0 {name=l358 lab=tb3}
C {devices/lab_pin.sym} -300 1130 0 0 {name=l359 lab=vss}
C {devices/capa.sym} -200 1100 0 0 {name=Cw43 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 1070 0 0 {name=l360 lab=tb4}
C {devices/lab_pin.sym} -200 1130 0 0 {name=l361 lab=vss}
C {devices/capa.sym} -100 1100 0 0 {name=Cw44 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l362 lab=tb5}
C {devices/lab_pin.sym} -100 1130 0 0 {name=l363 lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=Cw45 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l364 lab=tn0}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l365 lab=vss}
C {devices/capa.sym} 100 1100 0 0 {name=Cw46 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l366 lab=tn1}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l367 lab=vss}
C {devices/capa.sym} 200 1100 0 0 {name=Cw47 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l368 lab=tn2}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l369 lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=Cw48 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l370 lab=tn3}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l371 lab=vss}
C {devices/capa.sym} -800 1200 0 0 {name=Cw49 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 1170 0 0 {name=l372 lab=tn4}
C {devices/lab_pin.sym} -800 1230 0 0 {name=l373 lab=vss}
C {devices/capa.sym} -700 1200 0 0 {name=Cw50 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 1170 0 0 {name=l374 lab=tn5}
C {devices/lab_pin.sym} -700 1230 0 0 {name=l375 lab=vss}
C {devices/capa.sym} -600 1200 0 0 {name=Cw51 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 1170 0 0 {name=l376 lab=tp0}
C {devices/lab_pin.sym} -600 1230 0 0 {name=l377 lab=vss}
C {devices/capa.sym} -500 1200 0 0 {name=Cw52 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 1170 0 0 {name=l378 lab=tp1}
C {devices/lab_pin.sym} -500 1230 0 0 {name=l379 lab=vss}
C {devices/capa.sym} -400 1200 0 0 {name=Cw53 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 1170 0 0 {name=l380 lab=tp2}
C {devices/lab_pin.sym} -400 1230 0 0 {name=l381 lab=vss}
C {devices/capa.sym} -300 1200 0 0 {name=Cw54 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 1170 0 0 {name=l382 lab=tp3}
C {devices/lab_pin.sym} -300 1230 0 0 {name=l383 lab=vss}
C {devices/capa.sym} -200 1200 0 0 {name=Cw55 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 1170 0 0 {name=l384 lab=tp4}
C {devices/lab_pin.sym} -200 1230 0 0 {name=l385 lab=vss}
C {devices/capa.sym} -100 1200 0 0 {name=Cw56 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 1170 0 0 {name=l386 lab=tp5}
C {devices/lab_pin.sym} -100 1230 0 0 {name=l387 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=Cw57 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l404 lab=q1s}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l405 lab=vss}
C {sym/pfet.sym} 1600 -420 0 0 {name=Nbn5q model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l406 lab=gn5_m}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l407 lab=rp}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l409 lab=vdd}
T {1 fin: rp high keeps the leg off, since rp with tn5 selects the P side's leg B} 1660 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 -290 0 0 {name=Nbn5r model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l410 lab=gn5}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l411 lab=rp}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=l412 lab=vss}
C {devices/lab_pin.sym} 1640 -290 0 0 {name=l413 lab=vss}
C {sym/pfet.sym} 1600 180 0 0 {name=Nbp5r model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l414 lab=gp5}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l415 lab=rnb}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l416 lab=vdd}
C {devices/lab_pin.sym} 1640 180 0 0 {name=l417 lab=vdd}
T {1 fin: rn high keeps the leg off, since rn with tp5 selects the N side's leg B} 1660 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 310 0 0 {name=Nbp5q model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l418 lab=gp5_m}
C {devices/lab_pin.sym} 1580 310 0 0 {name=l419 lab=rnb}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 1640 310 0 0 {name=l421 lab=vss}
T {leg B: selected by a range line with the other side's top bit, a pair the calibration drives for nothing else} 5800 -760 0 0 0.3 0.3 {}
C {devices/res.sym} 5800 -660 0 0 {name=Rrnb value=\{51.5k*res_scale\} m=1}
C {devices/lab_pin.sym} 5800 -690 0 0 {name=l422 lab=ac}
C {devices/lab_pin.sym} 5800 -630 0 0 {name=l423 lab=nsb}
T {51.5k: at 50k leg B read 2 to 3 codes over 64 at its boundary, leg A about 1} 5860 -670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5800 -560 0 0 {name=Nrnb model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 5820 -590 0 0 {name=l424 lab=nsb}
C {devices/lab_pin.sym} 5780 -560 0 0 {name=l425 lab=gnb}
C {devices/lab_pin.sym} 5820 -530 0 0 {name=l426 lab=vss}
C {devices/lab_pin.sym} 5840 -560 0 0 {name=l427 lab=vss}
T {3 fins: as leg A} 5860 -570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6000 -420 0 0 {name=Ntb5p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 6020 -450 0 0 {name=l428 lab=tpb5}
C {devices/lab_pin.sym} 5980 -420 0 0 {name=l429 lab=tp5}
C {devices/lab_pin.sym} 6020 -390 0 0 {name=l430 lab=vdd}
C {devices/lab_pin.sym} 6040 -420 0 0 {name=l431 lab=vdd}
T {1 fin: tp5 inverted for the NOR} 6060 -430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6000 -290 0 0 {name=Ntb5n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 6020 -320 0 0 {name=l432 lab=tpb5}
C {devices/lab_pin.sym} 5980 -290 0 0 {name=l433 lab=tp5}
C {devices/lab_pin.sym} 6020 -260 0 0 {name=l434 lab=vss}
C {devices/lab_pin.sym} 6040 -290 0 0 {name=l435 lab=vss}
C {sym/pfet.sym} 5800 -420 0 0 {name=Nbbnp1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 -450 0 0 {name=l436 lab=gnb_m}
C {devices/lab_pin.sym} 5780 -420 0 0 {name=l437 lab=tpb5}
C {devices/lab_pin.sym} 5820 -390 0 0 {name=l438 lab=vdd}
C {devices/lab_pin.sym} 5840 -420 0 0 {name=l439 lab=vdd}
T {1 fin: NOR of tpb5 and rnb} 5860 -430 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5800 -320 0 0 {name=Nbbnp2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 -350 0 0 {name=l440 lab=gnb}
C {devices/lab_pin.sym} 5780 -320 0 0 {name=l441 lab=rnb}
C {devices/lab_pin.sym} 5820 -290 0 0 {name=l442 lab=gnb_m}
C {devices/lab_pin.sym} 5840 -320 0 0 {name=l443 lab=vdd}
C {sym/nfet.sym} 5800 -200 0 0 {name=Nbbnn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 -230 0 0 {name=l444 lab=gnb}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l445 lab=tpb5}
C {devices/lab_pin.sym} 5820 -170 0 0 {name=l446 lab=vss}
C {devices/lab_pin.sym} 5840 -200 0 0 {name=l447 lab=vss}
C {sym/nfet.sym} 5800 -100 0 0 {name=Nbbnn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 -130 0 0 {name=l448 lab=gnb}
C {devices/lab_pin.sym} 5780 -100 0 0 {name=l449 lab=rnb}
C {devices/lab_pin.sym} 5820 -70 0 0 {name=l450 lab=vss}
C {devices/lab_pin.sym} 5840 -100 0 0 {name=l451 lab=vss}
C {devices/res.sym} 5800 40 0 0 {name=Rrpb value=\{51.5k*res_scale\} m=1}
C {devices/lab_pin.sym} 5800 10 0 0 {name=l452 lab=ac}
C {devices/lab_pin.sym} 5800 70 0 0 {name=l453 lab=psb}
T {as the N side} 5860 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5800 140 0 0 {name=Nrpb model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 5820 110 0 0 {name=l454 lab=psb}
C {devices/lab_pin.sym} 5780 140 0 0 {name=l455 lab=gpb}
C {devices/lab_pin.sym} 5820 170 0 0 {name=l456 lab=vdd}
C {devices/lab_pin.sym} 5840 140 0 0 {name=l457 lab=vdd}
T {3 fins: as the N leg} 5860 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5800 260 0 0 {name=Nbbpp1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 230 0 0 {name=l458 lab=gpb}
C {devices/lab_pin.sym} 5780 260 0 0 {name=l459 lab=tn5}
C {devices/lab_pin.sym} 5820 290 0 0 {name=l460 lab=vdd}
C {devices/lab_pin.sym} 5840 260 0 0 {name=l461 lab=vdd}
T {1 fin: NAND of tn5 and rp} 5860 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6000 260 0 0 {name=Nbbpp2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 6020 230 0 0 {name=l462 lab=gpb}
C {devices/lab_pin.sym} 5980 260 0 0 {name=l463 lab=rp}
C {devices/lab_pin.sym} 6020 290 0 0 {name=l464 lab=vdd}
C {devices/lab_pin.sym} 6040 260 0 0 {name=l465 lab=vdd}
C {sym/nfet.sym} 5800 380 0 0 {name=Nbbpn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 350 0 0 {name=l466 lab=gpb}
C {devices/lab_pin.sym} 5780 380 0 0 {name=l467 lab=tn5}
C {devices/lab_pin.sym} 5820 410 0 0 {name=l468 lab=gpb_m}
C {devices/lab_pin.sym} 5840 380 0 0 {name=l469 lab=vss}
C {sym/nfet.sym} 5800 480 0 0 {name=Nbbpn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5820 450 0 0 {name=l470 lab=gpb_m}
C {devices/lab_pin.sym} 5780 480 0 0 {name=l471 lab=rp}
C {devices/lab_pin.sym} 5820 510 0 0 {name=l472 lab=vss}
C {devices/lab_pin.sym} 5840 480 0 0 {name=l473 lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=Cw58 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l474 lab=gn5_m}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l475 lab=vss}
C {devices/capa.sym} 500 1200 0 0 {name=Cw59 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l476 lab=gp5_m}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l477 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=Cw60 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l478 lab=nsb}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l479 lab=vss}
C {devices/capa.sym} 700 1200 0 0 {name=Cw61 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l480 lab=gnb}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l481 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=Cw62 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l482 lab=gnb_m}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l483 lab=vss}
C {devices/capa.sym} 900 1200 0 0 {name=Cw63 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l484 lab=tpb5}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l485 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw64 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l486 lab=psb}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l487 lab=vss}
C {devices/capa.sym} 1100 1200 0 0 {name=Cw65 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l488 lab=gpb}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l489 lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw66 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l490 lab=gpb_m}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l491 lab=vss}
