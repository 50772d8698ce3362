v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leg unit 4 x 5 um: 0.9 uA at about 0.1 V overdrive, low Vdsat for the 0.39 V left at slow, -20 C, 1.08 V} -300 -420 0 0 0.25 0.25 {}
T {M1, M2, M3: four units each, 80 um2 so M3 matches M1 and M2 to about 0.5 %} -300 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=M1[3:0] l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -250 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -180 -220 0 0 {name=l3 lab=VA}
C {lab_pin.sym} -180 -250 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -250 0 0 {name=M2[3:0] l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -280 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -70 -250 0 0 {name=l6 lab=PG}
C {lab_pin.sym} -30 -220 0 0 {name=l7 lab=VB}
C {lab_pin.sym} -30 -250 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M3[3:0] l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 120 -220 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 120 -250 0 0 {name=l12 lab=VDD}
T {M4: one unit, bias for the error amplifier} 250 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -250 0 0 {name=M4 l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -280 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 230 -250 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 270 -220 0 0 {name=l15 lab=IBIAS_AMP}
C {lab_pin.sym} 270 -250 0 0 {name=l16 lab=VDD}
T {M5: one unit, a quarter of M3, into R3D with no capacitor} 400 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M5 l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 420 -220 0 0 {name=l19 lab=VDET}
C {lab_pin.sym} 420 -250 0 0 {name=l20 lab=VDD}
T {PG pull-up while EN is low, long so it leaks little at fast, 110 C} -300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPU l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} -180 30 0 0 {name=l23 lab=PG}
C {lab_pin.sym} -180 0 0 0 {name=l24 lab=VDD}
T {VREF filter: 10 pF with R3 for tau near 1.7 us} 50 -100 0 0 0.25 0.25 {}
T {Eight 30 x 28.02 um units, the 6724 um2 of four 41 um squares: the layout generator stops at 30 um, and the MIM model is area-only} 50 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CF[7:0] model=cap_cmim w=30.0e-6 l=28.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} 100 30 0 0 {name=l26 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=PG}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=VA}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=VB}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=VREF}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=VDET}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=IBIAS_AMP}
C {iopin.sym} -500 -140 0 0 {name=p9 lab=EN}
