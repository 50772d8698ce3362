v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1: 8 units on VA, each its own instance so each draws its own area mismatch} -200 -380 0 0 0.3 0.3 {}
T {Q2: 64 units, 8:1 against Q1, emitters to VPTAT} 100 -380 0 0 0.3 0.3 {}
T {selft=0: under 0.2 uA a unit the self-heating rise is below 0.1 K, and the thermal node stalls the solver at zero current} -200 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -100 -250 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} -80 -280 0 0 {name=l1 lab=VA}
C {lab_pin.sym} -120 -250 0 0 {name=l2 lab=VA}
C {lab_pin.sym} -80 -220 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=VB}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=VPTAT}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=VSS}
T {Unit segment 1.2 x 18.9 um, about 4.2 kOhm. Every resistor is a string of it so the ratios track, and 349 segments keep every run short} -200 -130 0 0 0.3 0.3 {}
T {R1: 9 segments, 204 um2, sets the PTAT current near 1.5 uA} -200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=R1[8:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l9 lab=VPTAT,r1_[7:0]}
C {lab_pin.sym} -100 30 0 0 {name=l10 lab=r1_[7:0],VSS}
T {R2A: 17 + 4 + 49 segments, taps at 0.757 and 0.700 of VA for the detector. R2/R1 = 7.78 for zero slope} -200 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R2A_TOP[16:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=l11 lab=VA,r2a_top_[15:0]}
C {lab_pin.sym} -100 230 0 0 {name=l12 lab=r2a_top_[15:0],VTAP_HI}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2A_MID[3:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=VTAP_HI,r2a_mid_[2:0]}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=r2a_mid_[2:0],VTAP_LO}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R2A_BOT[48:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l15 lab=VTAP_LO,r2a_bot_[47:0]}
C {lab_pin.sym} 100 230 0 0 {name=l16 lab=r2a_bot_[47:0],VSS}
T {R2B: 70 segments, equal to R2A so VA and VB see the same VBE leg} -200 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=R2B[69:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 370 0 0 {name=l17 lab=VB,r2b_[68:0]}
C {lab_pin.sym} -100 430 0 0 {name=l18 lab=r2b_[68:0],VSS}
T {R3: 40 segments for 0.600 V, R3D: four times R3 for the quarter-size detector leg} -200 500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 600 0 0 {name=R3[39:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 570 0 0 {name=l19 lab=VREF,r3_[38:0]}
C {lab_pin.sym} -100 630 0 0 {name=l20 lab=r3_[38:0],VSS}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R3D[159:0] w=1.2e-6 l=18.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l21 lab=VDET,r3d_[158:0]}
C {lab_pin.sym} 100 630 0 0 {name=l22 lab=r3d_[158:0],VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VA}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VB}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VPTAT}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDET}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VTAP_HI}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VTAP_LO}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
