.subckt dco vdd vss vbp c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ fh fq tap_div tap_dcc

* ring
Xstage0 vdd vss vbp n2 n0 dco_stage
Xstage1 vdd vss vbp n0 n1 dco_stage
Xstage2 vdd vss vbp n1 n2 dco_stage

* coarse bank, binary weights
Xcoarse0 vdd vss c0 n0 n1 n2 dco_coarse weight=1
Xcoarse1 vdd vss c1 n0 n1 n2 dco_coarse weight=2
Xcoarse2 vdd vss c2 n0 n1 n2 dco_coarse weight=4
Xcoarse3 vdd vss c3 n0 n1 n2 dco_coarse weight=8
Xcoarse4 vdd vss c4 n0 n1 n2 dco_coarse weight=16
Xcoarse5 vdd vss c5 n0 n1 n2 dco_coarse weight=32

* fine bank: unit j loads stage j mod 3, so the stages share every code evenly
Xfine0 vdd vss f0 n0 dco_fine
Xfine1 vdd vss f1 n1 dco_fine
Xfine2 vdd vss f2 n2 dco_fine
Xfine3 vdd vss f3 n0 dco_fine
Xfine4 vdd vss f4 n1 dco_fine
Xfine5 vdd vss f5 n2 dco_fine
Xfine6 vdd vss f6 n0 dco_fine
Xfine7 vdd vss f7 n1 dco_fine
Xfine8 vdd vss f8 n2 dco_fine
Xfine9 vdd vss f9 n0 dco_fine
Xfine10 vdd vss f10 n1 dco_fine
Xfine11 vdd vss f11 n2 dco_fine
Xfine12 vdd vss f12 n0 dco_fine
Xfine13 vdd vss f13 n1 dco_fine
Xfine14 vdd vss f14 n2 dco_fine
Xfine15 vdd vss f15 n0 dco_fine
Xfine16 vdd vss f16 n1 dco_fine
Xfine17 vdd vss f17 n2 dco_fine
Xfine18 vdd vss f18 n0 dco_fine
Xfine19 vdd vss f19 n1 dco_fine
Xfine20 vdd vss f20 n2 dco_fine
Xfine21 vdd vss f21 n0 dco_fine
Xfine22 vdd vss f22 n1 dco_fine
Xfine23 vdd vss f23 n2 dco_fine
Xfine24 vdd vss f24 n0 dco_fine
Xfine25 vdd vss f25 n1 dco_fine
Xfine26 vdd vss f26 n2 dco_fine
Xfine27 vdd vss f27 n0 dco_fine
Xfine28 vdd vss f28 n1 dco_fine
Xfine29 vdd vss f29 n2 dco_fine
Xfine30 vdd vss f30 n0 dco_fine
Xfine31 vdd vss f31 n1 dco_fine
Xfine32 vdd vss f32 n2 dco_fine
Xfine33 vdd vss f33 n0 dco_fine
Xfine34 vdd vss f34 n1 dco_fine
Xfine35 vdd vss f35 n2 dco_fine
Xfine36 vdd vss f36 n0 dco_fine
Xfine37 vdd vss f37 n1 dco_fine
Xfine38 vdd vss f38 n2 dco_fine
Xfine39 vdd vss f39 n0 dco_fine
Xfine40 vdd vss f40 n1 dco_fine
Xfine41 vdd vss f41 n2 dco_fine
Xfine42 vdd vss f42 n0 dco_fine
Xfine43 vdd vss f43 n1 dco_fine
Xfine44 vdd vss f44 n2 dco_fine
Xfine45 vdd vss f45 n0 dco_fine
Xfine46 vdd vss f46 n1 dco_fine
Xfine47 vdd vss f47 n2 dco_fine
Xfine48 vdd vss f48 n0 dco_fine
Xfine49 vdd vss f49 n1 dco_fine
Xfine50 vdd vss f50 n2 dco_fine
Xfine51 vdd vss f51 n0 dco_fine
Xfine52 vdd vss f52 n1 dco_fine
Xfine53 vdd vss f53 n2 dco_fine
Xfine54 vdd vss f54 n0 dco_fine
Xfine55 vdd vss f55 n1 dco_fine
Xfine56 vdd vss f56 n2 dco_fine
Xfine57 vdd vss f57 n0 dco_fine
Xfine58 vdd vss f58 n1 dco_fine
Xfine59 vdd vss f59 n2 dco_fine
Xfine60 vdd vss f60 n0 dco_fine
Xfine61 vdd vss f61 n1 dco_fine
Xfine62 vdd vss f62 n2 dco_fine

* sub-unit cells under the bank, the sigma-delta's two fraction bits: a half and a quarter of a unit
Xhalf vdd vss fh n0 dco_half
Xquarter vdd vss fq n1 dco_quarter

* taps
Xtap_div vss vdd n0 tap_div INVx2_ASAP7_75t_R
Xtap_dcc vss vdd n1 tap_dcc INVx2_ASAP7_75t_R
Ctap_div tap_div vss {wire_cap}
Ctap_dcc tap_dcc vss {wire_cap}
.ends dco
