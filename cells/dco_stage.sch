v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {sym/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=40n nfin=680}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=rail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=vdd}
T {680 fins: light header, about 30 mV mean drop at tt with vbp near 0.11 V; 40 nm for flicker noise} 60 -210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=N2 model=pmos_lvt l=40n nfin=410}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=rail}
C {devices/lab_pin.sym} 40 0 0 0 {name=l8 lab=vdd}
T {410 fins: pulls the full stage load up in about a sixth of a 6.5 GHz period; 40 nm for flicker noise} 60 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N3 model=nmos_lvt l=40n nfin=340}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l12 lab=vss}
T {340 fins: fall time matched to the rise of the header and pull-up stack} 60 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=C1 value=\{110f*cap_scale\} m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {fixed load: with the banks it sets the band centre and 3 to 5 mW at tt} 620 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -200 0 0 {name=C2 value=\{150f*cap_scale\} m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l15 lab=rail}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l16 lab=vss}
T {local decoupling of the stage rail: holds the header drop near its mean through an edge} 620 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=Cw1 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 920 0 0 0 {name=Cw2 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 920 30 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 1040 0 0 0 {name=Cw3 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l21 lab=rail}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 1160 0 0 0 {name=Cw4 value=\{wire_cap\} m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l24 lab=vss}
