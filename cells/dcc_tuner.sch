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
C {devices/opin.sym} -400 40 0 0 {name=p17 lab=out}
C {devices/res.sym} 0 -600 0 0 {name=Rs value=\{4k*res_scale\} m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=m}
T {Rs 4k: slows the edges at ac, so the slicing level moves the duty} 20 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -480 0 0 {name=Cac value=\{12f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l4 lab=ac}
T {Cac 12f: 3/4 of the swing reaches ac; with 8k at ac a new code settles in about 0.6 ns} 20 -490 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -360 0 0 {name=Csh value=\{4f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 lab=ac}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l6 lab=vss}
T {Csh 4f: with the quantizer input, sets the swing at ac} 20 -370 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -600 0 0 {name=R1 value=\{17.6k*res_scale\} m=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l8 lab=ac}
T {R1 17.6k, R2 14.7k: 8k at ac, DC at 0.455 vdd where the quantizer slices a 50% clock at 50%} 620 -610 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -480 0 0 {name=R2 value=\{14.7k*res_scale\} m=1}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l9 lab=ac}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l10 lab=vss}
C {devices/res.sym} 1400 -600 0 0 {name=Rn5 value=\{50k*res_scale\} m=1}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l11 lab=ac}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l12 lab=ns5}
T {50k: weight 32} 1420 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1380 -510 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1400 -540 0 0 {name=l13 lab=ns5}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=l14 lab=gn5}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 -510 0 0 {name=l16 lab=vss}
T {4 fins: switch near 5% of its weight as in legs 4 and 8, so the weights stay binary} 1440 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1220 -420 0 0 {name=Xan5}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l19 lab=tn5}
C {devices/lab_pin.sym} 1260 -420 0 0 {name=l20 lab=tb5}
T {INVx1 pair: tn high turns the leg on} 1200 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1340 -420 0 0 {name=Xbn5}
C {devices/lab_pin.sym} 1340 -390 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1340 -450 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l23 lab=tb5}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l24 lab=gn5}
C {devices/res.sym} 1400 -300 0 0 {name=Rp5 value=\{50k*res_scale\} m=1}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l25 lab=ac}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l26 lab=ps5}
T {50k: weight 32} 1420 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1380 -210 0 0 {name=Np5 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1400 -240 0 0 {name=l27 lab=ps5}
C {devices/lab_pin.sym} 1360 -210 0 0 {name=l28 lab=gp5}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l30 lab=vdd}
T {4 fins: as the N leg} 1440 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1300 -120 0 0 {name=Xbp5}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l33 lab=tp5}
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l34 lab=gp5}
T {INVx1: tp high turns the leg on} 1280 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 1900 -600 0 0 {name=Rn4 value=\{100k*res_scale\} m=1}
C {devices/lab_pin.sym} 1900 -630 0 0 {name=l35 lab=ac}
C {devices/lab_pin.sym} 1900 -570 0 0 {name=l36 lab=ns4}
T {100k: weight 16} 1920 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 -510 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1900 -540 0 0 {name=l37 lab=ns4}
C {devices/lab_pin.sym} 1860 -510 0 0 {name=l38 lab=gn4}
C {devices/lab_pin.sym} 1900 -480 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1920 -510 0 0 {name=l40 lab=vss}
T {2 fins: switch near 5% of its weight} 1940 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1720 -420 0 0 {name=Xan4}
C {devices/lab_pin.sym} 1720 -390 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l43 lab=tn4}
C {devices/lab_pin.sym} 1760 -420 0 0 {name=l44 lab=tb4}
T {INVx1 pair: tn high turns the leg on} 1700 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1840 -420 0 0 {name=Xbn4}
C {devices/lab_pin.sym} 1840 -390 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1840 -450 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l47 lab=tb4}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l48 lab=gn4}
C {devices/res.sym} 1900 -300 0 0 {name=Rp4 value=\{100k*res_scale\} m=1}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l49 lab=ac}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l50 lab=ps4}
T {100k: weight 16} 1920 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 -210 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1900 -240 0 0 {name=l51 lab=ps4}
C {devices/lab_pin.sym} 1860 -210 0 0 {name=l52 lab=gp4}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1920 -210 0 0 {name=l54 lab=vdd}
T {2 fins: as the N leg} 1940 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1800 -120 0 0 {name=Xbp4}
C {devices/lab_pin.sym} 1800 -90 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1800 -150 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1760 -120 0 0 {name=l57 lab=tp4}
C {devices/lab_pin.sym} 1840 -120 0 0 {name=l58 lab=gp4}
T {INVx1: tp high turns the leg on} 1780 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 2400 -600 0 0 {name=Rn3 value=\{200k*res_scale\} m=1}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l59 lab=ac}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l60 lab=ns3}
T {200k: weight 8} 2420 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2380 -510 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2400 -540 0 0 {name=l61 lab=ns3}
C {devices/lab_pin.sym} 2360 -510 0 0 {name=l62 lab=gn3}
C {devices/lab_pin.sym} 2400 -480 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2420 -510 0 0 {name=l64 lab=vss}
T {1 fins: switch near 5% of its weight} 2440 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2220 -420 0 0 {name=Xan3}
C {devices/lab_pin.sym} 2220 -390 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2220 -450 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=l67 lab=tn3}
C {devices/lab_pin.sym} 2260 -420 0 0 {name=l68 lab=tb3}
T {INVx1 pair: tn high turns the leg on} 2200 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2340 -420 0 0 {name=Xbn3}
C {devices/lab_pin.sym} 2340 -390 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2340 -450 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2300 -420 0 0 {name=l71 lab=tb3}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l72 lab=gn3}
C {devices/res.sym} 2400 -300 0 0 {name=Rp3 value=\{200k*res_scale\} m=1}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l73 lab=ac}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l74 lab=ps3}
T {200k: weight 8} 2420 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2380 -210 0 0 {name=Np3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2400 -240 0 0 {name=l75 lab=ps3}
C {devices/lab_pin.sym} 2360 -210 0 0 {name=l76 lab=gp3}
C {devices/lab_pin.sym} 2400 -180 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=l78 lab=vdd}
T {1 fins: as the N leg} 2440 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2300 -120 0 0 {name=Xbp3}
C {devices/lab_pin.sym} 2300 -90 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l81 lab=tp3}
C {devices/lab_pin.sym} 2340 -120 0 0 {name=l82 lab=gp3}
T {INVx1: tp high turns the leg on} 2280 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 2900 -600 0 0 {name=Rn2 value=\{400k*res_scale\} m=1}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=l83 lab=ac}
C {devices/lab_pin.sym} 2900 -570 0 0 {name=l84 lab=ns2}
T {400k: weight 4} 2920 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2880 -510 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2900 -540 0 0 {name=l85 lab=ns2}
C {devices/lab_pin.sym} 2860 -510 0 0 {name=l86 lab=gn2}
C {devices/lab_pin.sym} 2900 -480 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2920 -510 0 0 {name=l88 lab=vss}
T {1 fins: switch near 5% of its weight} 2940 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2720 -420 0 0 {name=Xan2}
C {devices/lab_pin.sym} 2720 -390 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2720 -450 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2680 -420 0 0 {name=l91 lab=tn2}
C {devices/lab_pin.sym} 2760 -420 0 0 {name=l92 lab=tb2}
T {INVx1 pair: tn high turns the leg on} 2700 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2840 -420 0 0 {name=Xbn2}
C {devices/lab_pin.sym} 2840 -390 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2840 -450 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2800 -420 0 0 {name=l95 lab=tb2}
C {devices/lab_pin.sym} 2880 -420 0 0 {name=l96 lab=gn2}
C {devices/res.sym} 2900 -300 0 0 {name=Rp2 value=\{400k*res_scale\} m=1}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l97 lab=ac}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l98 lab=ps2}
T {400k: weight 4} 2920 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2880 -210 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2900 -240 0 0 {name=l99 lab=ps2}
C {devices/lab_pin.sym} 2860 -210 0 0 {name=l100 lab=gp2}
C {devices/lab_pin.sym} 2900 -180 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2920 -210 0 0 {name=l102 lab=vdd}
T {1 fins: as the N leg} 2940 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 2800 -120 0 0 {name=Xbp2}
C {devices/lab_pin.sym} 2800 -90 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2800 -150 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2760 -120 0 0 {name=l105 lab=tp2}
C {devices/lab_pin.sym} 2840 -120 0 0 {name=l106 lab=gp2}
T {INVx1: tp high turns the leg on} 2780 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 3400 -600 0 0 {name=Rn1 value=\{800k*res_scale\} m=1}
C {devices/lab_pin.sym} 3400 -630 0 0 {name=l107 lab=ac}
C {devices/lab_pin.sym} 3400 -570 0 0 {name=l108 lab=ns1}
T {800k: weight 2} 3420 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3380 -510 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3400 -540 0 0 {name=l109 lab=ns1}
C {devices/lab_pin.sym} 3360 -510 0 0 {name=l110 lab=gn1}
C {devices/lab_pin.sym} 3400 -480 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3420 -510 0 0 {name=l112 lab=vss}
T {1 fins: switch near 5% of its weight} 3440 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3220 -420 0 0 {name=Xan1}
C {devices/lab_pin.sym} 3220 -390 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3220 -450 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 3180 -420 0 0 {name=l115 lab=tn1}
C {devices/lab_pin.sym} 3260 -420 0 0 {name=l116 lab=tb1}
T {INVx1 pair: tn high turns the leg on} 3200 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3340 -420 0 0 {name=Xbn1}
C {devices/lab_pin.sym} 3340 -390 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3340 -450 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 3300 -420 0 0 {name=l119 lab=tb1}
C {devices/lab_pin.sym} 3380 -420 0 0 {name=l120 lab=gn1}
C {devices/res.sym} 3400 -300 0 0 {name=Rp1 value=\{800k*res_scale\} m=1}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l121 lab=ac}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l122 lab=ps1}
T {800k: weight 2} 3420 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3380 -210 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3400 -240 0 0 {name=l123 lab=ps1}
C {devices/lab_pin.sym} 3360 -210 0 0 {name=l124 lab=gp1}
C {devices/lab_pin.sym} 3400 -180 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 3420 -210 0 0 {name=l126 lab=vdd}
T {1 fins: as the N leg} 3440 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3300 -120 0 0 {name=Xbp1}
C {devices/lab_pin.sym} 3300 -90 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3300 -150 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 3260 -120 0 0 {name=l129 lab=tp1}
C {devices/lab_pin.sym} 3340 -120 0 0 {name=l130 lab=gp1}
T {INVx1: tp high turns the leg on} 3280 -80 0 0 0.2 0.2 {}
C {devices/res.sym} 3900 -600 0 0 {name=Rn0 value=\{1.6Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 3900 -630 0 0 {name=l131 lab=ac}
C {devices/lab_pin.sym} 3900 -570 0 0 {name=l132 lab=ns0}
T {1.6Meg: weight 1} 3920 -610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3880 -510 0 0 {name=Nn0 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3900 -540 0 0 {name=l133 lab=ns0}
C {devices/lab_pin.sym} 3860 -510 0 0 {name=l134 lab=gn0}
C {devices/lab_pin.sym} 3900 -480 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3920 -510 0 0 {name=l136 lab=vss}
T {1 fins: switch near 5% of its weight} 3940 -520 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3720 -420 0 0 {name=Xan0}
C {devices/lab_pin.sym} 3720 -390 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 3720 -450 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 3680 -420 0 0 {name=l139 lab=tn0}
C {devices/lab_pin.sym} 3760 -420 0 0 {name=l140 lab=tb0}
T {INVx1 pair: tn high turns the leg on} 3700 -380 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3840 -420 0 0 {name=Xbn0}
C {devices/lab_pin.sym} 3840 -390 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 3840 -450 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3800 -420 0 0 {name=l143 lab=tb0}
C {devices/lab_pin.sym} 3880 -420 0 0 {name=l144 lab=gn0}
C {devices/res.sym} 3900 -300 0 0 {name=Rp0 value=\{1.6Meg*res_scale\} m=1}
C {devices/lab_pin.sym} 3900 -330 0 0 {name=l145 lab=ac}
C {devices/lab_pin.sym} 3900 -270 0 0 {name=l146 lab=ps0}
T {1.6Meg: weight 1} 3920 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3880 -210 0 0 {name=Np0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3900 -240 0 0 {name=l147 lab=ps0}
C {devices/lab_pin.sym} 3860 -210 0 0 {name=l148 lab=gp0}
C {devices/lab_pin.sym} 3900 -180 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3920 -210 0 0 {name=l150 lab=vdd}
T {1 fins: as the N leg} 3940 -220 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 3800 -120 0 0 {name=Xbp0}
C {devices/lab_pin.sym} 3800 -90 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3800 -150 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 3760 -120 0 0 {name=l153 lab=tp0}
C {devices/lab_pin.sym} 3840 -120 0 0 {name=l154 lab=gp0}
T {INVx1: tp high turns the leg on} 3780 -80 0 0 0.2 0.2 {}
T {leg weights are the series resistors, binary from 50k: a 1-fin switch alone is 9 kOhm, about 100 times too strong for the least step} 1400 -700 0 0 0.2 0.2 {}
C {sym/NAND2xp5_ASAP7_75t_R.sym} 0 -100 0 0 {name=Xq1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -40 -110 0 0 {name=l157 lab=ac}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l159 lab=q1}
T {NAND2xp5: slices ac; en low holds q1 high and stops the chain} 60 -110 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 0 0 0 0 {name=Xq2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l162 lab=q1}
C {devices/lab_pin.sym} 40 0 0 0 {name=l163 lab=q2}
T {INVx1: fan-out near 3 between the slicer and INVx2} 60 -10 0 0 0.2 0.2 {}
C {sym/INVx2_ASAP7_75t_R.sym} 0 100 0 0 {name=Xq3}
C {devices/lab_pin.sym} 0 130 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 0 70 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} -40 100 0 0 {name=l166 lab=q2}
C {devices/lab_pin.sym} 40 100 0 0 {name=l167 lab=out}
T {INVx2: drives outbuf's first stage} 60 90 0 0 0.2 0.2 {}
C {devices/capa.sym} -800 300 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 270 0 0 {name=l168 lab=in}
C {devices/lab_pin.sym} -800 330 0 0 {name=l169 lab=vss}
C {devices/capa.sym} -700 300 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 270 0 0 {name=l170 lab=m}
C {devices/lab_pin.sym} -700 330 0 0 {name=l171 lab=vss}
C {devices/capa.sym} -600 300 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 270 0 0 {name=l172 lab=ac}
C {devices/lab_pin.sym} -600 330 0 0 {name=l173 lab=vss}
C {devices/capa.sym} -500 300 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 270 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} -500 330 0 0 {name=l175 lab=vss}
C {devices/capa.sym} -400 300 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 270 0 0 {name=l176 lab=q1}
C {devices/lab_pin.sym} -400 330 0 0 {name=l177 lab=vss}
C {devices/capa.sym} -300 300 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 270 0 0 {name=l178 lab=q2}
C {devices/lab_pin.sym} -300 330 0 0 {name=l179 lab=vss}
C {devices/capa.sym} -200 300 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 270 0 0 {name=l180 lab=out}
C {devices/lab_pin.sym} -200 330 0 0 {name=l181 lab=vss}
C {devices/capa.sym} -100 300 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 270 0 0 {name=l182 lab=tn0}
C {devices/lab_pin.sym} -100 330 0 0 {name=l183 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l184 lab=tn1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l185 lab=vss}
C {devices/capa.sym} 100 300 0 0 {name=Cw10 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l186 lab=tn2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l187 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l188 lab=tn3}
C {devices/lab_pin.sym} 200 330 0 0 {name=l189 lab=vss}
C {devices/capa.sym} 300 300 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l190 lab=tn4}
C {devices/lab_pin.sym} 300 330 0 0 {name=l191 lab=vss}
C {devices/capa.sym} -800 400 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 370 0 0 {name=l192 lab=tn5}
C {devices/lab_pin.sym} -800 430 0 0 {name=l193 lab=vss}
C {devices/capa.sym} -700 400 0 0 {name=Cw14 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 370 0 0 {name=l194 lab=tp0}
C {devices/lab_pin.sym} -700 430 0 0 {name=l195 lab=vss}
C {devices/capa.sym} -600 400 0 0 {name=Cw15 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 370 0 0 {name=l196 lab=tp1}
C {devices/lab_pin.sym} -600 430 0 0 {name=l197 lab=vss}
C {devices/capa.sym} -500 400 0 0 {name=Cw16 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 370 0 0 {name=l198 lab=tp2}
C {devices/lab_pin.sym} -500 430 0 0 {name=l199 lab=vss}
C {devices/capa.sym} -400 400 0 0 {name=Cw17 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 370 0 0 {name=l200 lab=tp3}
C {devices/lab_pin.sym} -400 430 0 0 {name=l201 lab=vss}
C {devices/capa.sym} -300 400 0 0 {name=Cw18 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 370 0 0 {name=l202 lab=tp4}
C {devices/lab_pin.sym} -300 430 0 0 {name=l203 lab=vss}
C {devices/capa.sym} -200 400 0 0 {name=Cw19 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 370 0 0 {name=l204 lab=tp5}
C {devices/lab_pin.sym} -200 430 0 0 {name=l205 lab=vss}
C {devices/capa.sym} -100 400 0 0 {name=Cw20 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 370 0 0 {name=l206 lab=tb0}
C {devices/lab_pin.sym} -100 430 0 0 {name=l207 lab=vss}
C {devices/capa.sym} 0 400 0 0 {name=Cw21 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l208 lab=tb1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l209 lab=vss}
C {devices/capa.sym} 100 400 0 0 {name=Cw22 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l210 lab=tb2}
C {devices/lab_pin.sym} 100 430 0 0 {name=l211 lab=vss}
C {devices/capa.sym} 200 400 0 0 {name=Cw23 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l212 lab=tb3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l213 lab=vss}
C {devices/capa.sym} 300 400 0 0 {name=Cw24 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l214 lab=tb4}
C {devices/lab_pin.sym} 300 430 0 0 {name=l215 lab=vss}
C {devices/capa.sym} -800 500 0 0 {name=Cw25 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 470 0 0 {name=l216 lab=tb5}
C {devices/lab_pin.sym} -800 530 0 0 {name=l217 lab=vss}
C {devices/capa.sym} -700 500 0 0 {name=Cw26 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 470 0 0 {name=l218 lab=gn0}
C {devices/lab_pin.sym} -700 530 0 0 {name=l219 lab=vss}
C {devices/capa.sym} -600 500 0 0 {name=Cw27 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 470 0 0 {name=l220 lab=gn1}
C {devices/lab_pin.sym} -600 530 0 0 {name=l221 lab=vss}
C {devices/capa.sym} -500 500 0 0 {name=Cw28 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 470 0 0 {name=l222 lab=gn2}
C {devices/lab_pin.sym} -500 530 0 0 {name=l223 lab=vss}
C {devices/capa.sym} -400 500 0 0 {name=Cw29 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 470 0 0 {name=l224 lab=gn3}
C {devices/lab_pin.sym} -400 530 0 0 {name=l225 lab=vss}
C {devices/capa.sym} -300 500 0 0 {name=Cw30 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l226 lab=gn4}
C {devices/lab_pin.sym} -300 530 0 0 {name=l227 lab=vss}
C {devices/capa.sym} -200 500 0 0 {name=Cw31 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 470 0 0 {name=l228 lab=gn5}
C {devices/lab_pin.sym} -200 530 0 0 {name=l229 lab=vss}
C {devices/capa.sym} -100 500 0 0 {name=Cw32 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 470 0 0 {name=l230 lab=gp0}
C {devices/lab_pin.sym} -100 530 0 0 {name=l231 lab=vss}
C {devices/capa.sym} 0 500 0 0 {name=Cw33 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l232 lab=gp1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l233 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=Cw34 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l234 lab=gp2}
C {devices/lab_pin.sym} 100 530 0 0 {name=l235 lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=Cw35 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l236 lab=gp3}
C {devices/lab_pin.sym} 200 530 0 0 {name=l237 lab=vss}
C {devices/capa.sym} 300 500 0 0 {name=Cw36 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l238 lab=gp4}
C {devices/lab_pin.sym} 300 530 0 0 {name=l239 lab=vss}
C {devices/capa.sym} -800 600 0 0 {name=Cw37 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 570 0 0 {name=l240 lab=gp5}
C {devices/lab_pin.sym} -800 630 0 0 {name=l241 lab=vss}
C {devices/capa.sym} -700 600 0 0 {name=Cw38 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -700 570 0 0 {name=l242 lab=ns0}
C {devices/lab_pin.sym} -700 630 0 0 {name=l243 lab=vss}
C {devices/capa.sym} -600 600 0 0 {name=Cw39 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -600 570 0 0 {name=l244 lab=ns1}
C {devices/lab_pin.sym} -600 630 0 0 {name=l245 lab=vss}
C {devices/capa.sym} -500 600 0 0 {name=Cw40 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -500 570 0 0 {name=l246 lab=ns2}
C {devices/lab_pin.sym} -500 630 0 0 {name=l247 lab=vss}
C {devices/capa.sym} -400 600 0 0 {name=Cw41 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l248 lab=ns3}
C {devices/lab_pin.sym} -400 630 0 0 {name=l249 lab=vss}
C {devices/capa.sym} -300 600 0 0 {name=Cw42 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -300 570 0 0 {name=l250 lab=ns4}
C {devices/lab_pin.sym} -300 630 0 0 {name=l251 lab=vss}
C {devices/capa.sym} -200 600 0 0 {name=Cw43 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 570 0 0 {name=l252 lab=ns5}
C {devices/lab_pin.sym} -200 630 0 0 {name=l253 lab=vss}
C {devices/capa.sym} -100 600 0 0 {name=Cw44 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 570 0 0 {name=l254 lab=ps0}
C {devices/lab_pin.sym} -100 630 0 0 {name=l255 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cw45 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l256 lab=ps1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l257 lab=vss}
C {devices/capa.sym} 100 600 0 0 {name=Cw46 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l258 lab=ps2}
C {devices/lab_pin.sym} 100 630 0 0 {name=l259 lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=Cw47 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l260 lab=ps3}
C {devices/lab_pin.sym} 200 630 0 0 {name=l261 lab=vss}
C {devices/capa.sym} 300 600 0 0 {name=Cw48 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l262 lab=ps4}
C {devices/lab_pin.sym} 300 630 0 0 {name=l263 lab=vss}
C {devices/capa.sym} -800 700 0 0 {name=Cw49 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -800 670 0 0 {name=l264 lab=ps5}
C {devices/lab_pin.sym} -800 730 0 0 {name=l265 lab=vss}
