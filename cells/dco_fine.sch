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
C {sym/INVx1_ASAP7_75t_R.sym} 0 -200 0 0 {name=X1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 lab=sel}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=gate}
T {kit inverter: sel high turns the switch off, so a higher code raises the frequency} 60 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 0 0 0 {name=C1 value=\{0.82f*cap_scale\} m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=n}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=bottom}
T {0.82f: the 63 units span about 1.6 coarse steps, 3.6 MHz a unit at 6 GHz at tt} 20 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=bottom}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=gate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l10 lab=vss}
T {2 fins: a few ps with the capacitor, and little off-state residue} 60 190 0 0 0.2 0.2 {}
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
