v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair M1, M2: 12 x 12 um, 144 um2 each for a pair sigma near 0.46 mV (sigma Vos 0.55 mV with the load)} -300 -250 0 0 0.25 0.25 {}
T {Long and wide so the pair runs near weak inversion and keeps 0.23 V of VDS at slow, -20 C, 1.08 V} -300 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=M1 l=12u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l1 lab=MIRROR}
C {lab_pin.sym} -220 -150 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -150 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=12u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=FIRST}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {Load M3, M4: 12 x 4 um, 48 um2 each, overdrive about 25 mV at 0.45 uA} -300 -560 0 0 0.25 0.25 {}
T {The low overdrive leaves the pair in saturation with VDD - VA = 0.39 V} -300 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M3 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l10 lab=MIRROR}
C {lab_pin.sym} -180 -370 0 0 {name=l11 lab=MIRROR}
C {lab_pin.sym} -180 -400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M4 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 20 -370 0 0 {name=l15 lab=FIRST}
C {lab_pin.sym} 20 -400 0 0 {name=l16 lab=VDD}
T {Output M5: four 6 x 2 um units, the load's W/L, so 2 uA puts FIRST on MIRROR} 200 -560 0 0 0.25 0.25 {}
T {Short L keeps its gate capacitance on FIRST low, which holds the output pole up} 200 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=M5[3:0] l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l18 lab=FIRST}
C {lab_pin.sym} 270 -370 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 270 -400 0 0 {name=l20 lab=VDD}
T {Sink M6: two bias units, 2 uA, ten times longer than M5 so PG follows VDD} 200 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=M6[1:0] l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=SINK_GATE}
C {lab_pin.sym} 270 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 270 100 0 0 {name=l24 lab=VSS}
T {Bias MB, tail MT: 2 x 20 um, MB takes IBIAS and MT gives the same current to the pair} -300 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MB l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} -220 100 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} -180 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -180 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MT l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=VSS}
T {Sink gate filter RF, CF: about 250 kOhm and 2 pF, a pole near 320 kHz. With 1 MOhm the sink gate was still near 0.1 V when READY released the injector after a long EN low, and the core collapsed once before it started} 500 -250 0 0 0.25 0.25 {}
T {M4 of arcrest_sum copies PG into IBIAS. Unfiltered, the sink returns that copy to PG as positive feedback and the margin falls to about 45 degrees} 500 -225 0 0 0.25 0.25 {}
T {RF is rppd because a MOS resistor with its gate on VDD couples supply ripple into the sink gate} 500 -200 0 0 0.25 0.25 {}
T {CF is two 30 x 21.6 um units, the 1296 um2 of one 36 um square, because the layout generator stops at 30 um} 500 -175 0 0 0.25 0.25 {}
T {RF keeps l=96u b=4. The layout draws it as 5 straight 96 um bars in series, within 0.5 % of the bent model} 500 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 550 -100 0 0 {name=RF w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 550 -130 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} 550 -70 0 0 {name=l34 lab=SINK_GATE}
C {sg13g2_pr/cap_cmim.sym} 750 -100 0 0 {name=CF[1:0] model=cap_cmim w=30.0e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l35 lab=SINK_GATE}
C {lab_pin.sym} 750 -70 0 0 {name=l36 lab=VSS}
T {Miller capacitor CC: two 30 um squares, about 2.7 pF, unity gain 0.47 to 0.49 MHz over the corners} 500 -560 0 0 0.25 0.25 {}
T {RZ: about 57 kOhm, zero below the output pole for a margin near 75 degrees} 500 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 550 -400 0 0 {name=RZ w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l37 lab=FIRST}
C {lab_pin.sym} 550 -370 0 0 {name=l38 lab=MILLER}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=CC[1:0] model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -430 0 0 {name=l39 lab=MILLER}
C {lab_pin.sym} 750 -370 0 0 {name=l40 lab=OUT}
T {HOLD high pulls FIRST to VDD so M5 is off. Small and long to leak little at fast, 110 C} 1000 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -400 0 0 {name=MH l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1030 -400 0 0 {name=l42 lab=HOLD_B}
C {lab_pin.sym} 1070 -370 0 0 {name=l43 lab=FIRST}
C {lab_pin.sym} 1070 -400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MHP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1230 -400 0 0 {name=l46 lab=HOLD}
C {lab_pin.sym} 1270 -370 0 0 {name=l47 lab=HOLD_B}
C {lab_pin.sym} 1270 -400 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -250 0 0 {name=MHN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -280 0 0 {name=l49 lab=HOLD_B}
C {lab_pin.sym} 1230 -250 0 0 {name=l50 lab=HOLD}
C {lab_pin.sym} 1270 -220 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1270 -250 0 0 {name=l52 lab=VSS}
T {EN low pulls IBIAS to VSS, which turns off the tail and, through RF, the sink} 1000 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=ME l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l53 lab=IBIAS}
C {lab_pin.sym} 1030 100 0 0 {name=l54 lab=EN_B}
C {lab_pin.sym} 1070 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1070 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MEP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1270 30 0 0 {name=l59 lab=EN_B}
C {lab_pin.sym} 1270 0 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 150 0 0 {name=MEN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 120 0 0 {name=l61 lab=EN_B}
C {lab_pin.sym} 1230 150 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1270 180 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1270 150 0 0 {name=l64 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=INP}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=INN}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=OUT}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=EN}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=HOLD}
