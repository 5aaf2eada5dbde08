v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=clk_out}
C {sym/pfet.sym} 0 -160 0 0 {name=Np1 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l4 lab=vdd}
T {10 fins: P/N ratio trimmed so rise and fall delays match} 60 -170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -60 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l8 lab=vss}
T {8 fins: fan-out near 4 into the last stage} 60 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -160 0 0 {name=Np2 model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l9 lab=clk_out}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l12 lab=vdd}
T {40 fins: 20 fF in under 20 ps at ss} 460 -170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -60 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=clk_out}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l16 lab=vss}
T {32 fins: fall matches rise} 460 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 100 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -200 70 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} -200 130 0 0 {name=l18 lab=vss}
C {devices/capa.sym} -100 100 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} -100 70 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} -100 130 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 0 100 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l21 lab=clk_out}
C {devices/lab_pin.sym} 0 130 0 0 {name=l22 lab=vss}
