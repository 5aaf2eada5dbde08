v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=n}
C {sym/pfet.sym} -1200 -260 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} -1180 -290 0 0 {name=l100 lab=gate}
C {devices/lab_pin.sym} -1220 -260 0 0 {name=l101 lab=sel}
C {devices/lab_pin.sym} -1180 -230 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -1160 -260 0 0 {name=l103 lab=vdd}
T {1 fin each: the gate moves once a reference cycle at most, so the smallest inverter serves; drawn from the kit's devices so the cell brings no extracted network; sel high turns the switch off, so the sigma-delta's half bit raises the frequency} -1140 -300 0 0 0.2 0.2 {}
C {sym/nfet.sym} -1200 -140 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} -1180 -170 0 0 {name=l104 lab=gate}
C {devices/lab_pin.sym} -1220 -140 0 0 {name=l105 lab=sel}
C {devices/lab_pin.sym} -1180 -110 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} -1160 -140 0 0 {name=l107 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=C1 value=\{0.47f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=n}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=bottom}
T {0.47f against the unit's 0.82f: the off switch and the bottom plate's wire load leave a larger share of a small capacitor, so half the unit's weight needs 57% of its capacitor. 0.45f weighed 0.47 to 0.49 units (the fit's oscillator run, vbp held, at each crossing); 0.47f weighs 0.497 to 0.507 over the twelve crossings (dco bench, schematic)} 20 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=bottom}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=gate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l10 lab=vss}
T {1 fin, the smallest switch: its on resistance with the capacitor is under a ps, and its off capacitance is the residue the capacitor is sized against. 0.47f a fin is near the unit's 0.41f, so the weight moves little with corner} 60 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=sel}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 720 0 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 840 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l15 lab=bottom}
C {devices/lab_pin.sym} 840 30 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 960 0 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l17 lab=n}
C {devices/lab_pin.sym} 960 30 0 0 {name=l18 lab=vss}
