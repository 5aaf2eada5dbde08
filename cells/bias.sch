v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=fast}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {sym/INVx1_ASAP7_75t_R.sym} 0 -600 0 0 {name=X1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l4 lab=en_n}
T {kit inverters buffer en, a logic line from the sequencer} 60 -640 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 400 -600 0 0 {name=X2}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l7 lab=en_n}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l8 lab=en_buf}
T {second stage of the en buffer} 460 -640 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 800 -600 0 0 {name=X3}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 800 -570 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l11 lab=fast}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l12 lab=fast_n}
T {kit inverters buffer fast, a logic line from the sequencer} 860 -640 0 0 0.2 0.2 {}
C {sym/INVx1_ASAP7_75t_R.sym} 1200 -600 0 0 {name=X4}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l15 lab=fast_n}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l16 lab=fast_buf}
T {second stage of the fast buffer} 1260 -640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 lab=diode}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l20 lab=vdd}
T {2 fins: the diode the headers mirror; vbp near 0.1 V at tt leaves the header light} 60 -210 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=R1 value=\{1.7k*res_scale\} m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l21 lab=diode}
C {devices/lab_pin.sym} 0 30 0 0 {name=l22 lab=tail}
T {sets the reference current, about 60 uA at tt} 20 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=en_buf}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l26 lab=vss}
T {4 fins: cuts the reference current while en is low} 60 190 0 0 0.2 0.2 {}
C {devices/res.sym} 400 0 0 0 {name=R2 value=\{35k*res_scale\} m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l27 lab=diode}
C {devices/lab_pin.sym} 400 30 0 0 {name=l28 lab=vbp}
T {35k: the header gates leak about 3 nA at 125 C, which drops 0.1 mV here; with C1 a corner of 116 kHz at tt and 151 kHz at ff} 420 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C1 value=\{37p*cap_scale\} m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l30 lab=vbp}
T {37p to vdd, so the header gate follows supply steps and a start-up kick stays small} 820 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 420 170 0 0 {name=l31 lab=diode}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=fast_buf}
C {devices/lab_pin.sym} 420 230 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 440 200 0 0 {name=l34 lab=vss}
T {128 fins: bypasses R2 while fast is high; about 100 Ohm, so C1 settles on the diode node within the 100 ns bypass} 460 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 lab=diode}
C {devices/lab_pin.sym} 780 200 0 0 {name=l36 lab=en_buf}
C {devices/lab_pin.sym} 820 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 840 200 0 0 {name=l38 lab=vdd}
T {2 fins: holds the diode node at vdd while en is low; regular threshold, so its leakage hardly moves the diode node} 860 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 200 0 0 {name=N5 model=pmos_sram l=20n nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l40 lab=en_buf}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l42 lab=vdd}
T {1 fin of the high-threshold device: pulls vbp to vdd while en is low, so the headers are off; a 4-fin low-threshold device leaked 40 nA into vbp at ff/125 C} 1260 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=N7 model=pmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=diode_fast}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=diode_fast}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 40 600 0 0 {name=l68 lab=vdd}
T {64 fins with R3 and N8: 32 times the diode branch at its current density, joined to it by N9 while fast is high so C1 settles through a low impedance} 60 590 0 0 0.2 0.2 {}
C {devices/res.sym} 400 600 0 0 {name=R3 value=\{53.125*res_scale\} m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l69 lab=diode_fast}
C {devices/lab_pin.sym} 400 630 0 0 {name=l70 lab=tail_fast}
T {R1 divided by 32} 420 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 820 570 0 0 {name=l71 lab=tail_fast}
C {devices/lab_pin.sym} 780 600 0 0 {name=l72 lab=fast_buf}
C {devices/lab_pin.sym} 820 630 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 840 600 0 0 {name=l74 lab=vss}
T {128 fins: N2 times 32} 860 590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 600 0 0 {name=N9 model=nmos_rvt l=20n nfin=128}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l79 lab=diode_fast}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l80 lab=fast_buf}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l81 lab=diode}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l82 lab=vss}
T {128 fins: joins the fast branch to the diode node; regular threshold, because its leakage into the diode node while off moves vbp against its bypassed value} 1260 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2920 0 0 0 {name=Cw12 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l83 lab=diode_fast}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 2800 0 0 0 {name=Cw11 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l77 lab=tail_fast}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l43 lab=en}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1720 0 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l45 lab=fast}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1840 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l47 lab=en_n}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1960 0 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l49 lab=fast_n}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 2080 0 0 0 {name=Cw5 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l51 lab=en_buf}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=Cw6 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l53 lab=fast_buf}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 2320 0 0 0 {name=Cw7 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l55 lab=diode}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2440 0 0 0 {name=Cw8 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2440 -30 0 0 {name=l57 lab=tail}
C {devices/lab_pin.sym} 2440 30 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 2560 0 0 0 {name=Cw9 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 1200 800 0 0 {name=N10 model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l85 lab=vbp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l86 lab=fast_late}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l88 lab=vss}
T {64 fins, drain and source on vbp: takes back the channel charge that N3 leaves on vbp as the bypass ends; driven from fast_buf so it turns on after N3 turns off} 1260 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 800 0 0 {name=N11 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l89 lab=fast_late}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l90 lab=fast_buf}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 1600 1000 0 0 {name=N12 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l93 lab=fast_late}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l94 lab=fast_buf}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l96 lab=vss}
T {3 fins each: an inverter of kit size for the dummy's gate} 1660 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3040 0 0 0 {name=Cw13 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 3040 -30 0 0 {name=l97 lab=fast_late}
C {devices/lab_pin.sym} 3040 30 0 0 {name=l98 lab=vss}
