v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolation resistors: 18 segments of 0.5 x 110 um each, 56 kOhm a segment and 1.0 MOhm in all (0.92 to 1.10 MOhm over the corners). With the 20 pF pin they give a 20 us time constant, so TEST settles within the 150 us reading and the 100 MOhm meter costs about 1 %. The pin still pulls up to 0.63 uA from a loop node at the select edge. They need no matching, so long segments keep the device count low} -600 -560 0 0 0.25 0.25 {}
T {Place both resistors and MP_VBE at the core, so the long route to TEST hangs on the isolated side and not on VPTAT or VA} -600 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -500 -400 0 0 {name=R_ISO_PTAT[17:0] w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -430 0 0 {name=l1 lab=VPTAT,ptat_string[16:0]}
C {lab_pin.sym} -500 -370 0 0 {name=l2 lab=ptat_string[16:0],ptat_iso}
C {sg13g2_pr/rppd.sym} -500 -100 0 0 {name=R_ISO_VBE[17:0] w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l3 lab=vbe_sw,vbe_string[16:0]}
C {lab_pin.sym} -500 -70 0 0 {name=l4 lab=vbe_string[16:0],TEST}
T {PTAT gate: L=0.5u, and the 1 MOhm resistor hides the on-resistance. MN_PTAT carries the reading, because no PMOS passes VPTAT (about 50 mV)} -300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=MN_PTAT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} -220 -400 0 0 {name=l6 lab=S_PTAT}
C {lab_pin.sym} -180 -370 0 0 {name=l7 lab=ptat_iso}
C {lab_pin.sym} -180 -400 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -400 0 0 {name=MP_PTAT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -430 0 0 {name=l9 lab=ptat_iso}
C {lab_pin.sym} -70 -400 0 0 {name=l10 lab=s_ptat_b}
C {lab_pin.sym} -30 -370 0 0 {name=l11 lab=TEST}
C {lab_pin.sym} -30 -400 0 0 {name=l12 lab=VDD}
T {MP_VBE alone, at the VA end of R_ISO_VBE. Its source sits on VA, so it conducts at once with TEST at 0 V. Off, with its gate at VDD, its channel current is negligible. An NMOS gate on the TEST side leaked 1.1 nA at fast, 110 C and raised the VPTAT reading by 2.2 mV. W=2u keeps the on-resistance at 13 to 37 kOhm} -300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -100 0 0 {name=MP_VBE l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -130 0 0 {name=l17 lab=VBE}
C {lab_pin.sym} -70 -100 0 0 {name=l18 lab=s_vbe_b}
C {lab_pin.sym} -30 -70 0 0 {name=l19 lab=vbe_sw}
C {lab_pin.sym} -30 -100 0 0 {name=l20 lab=VDD}
T {VREF gate: direct. MP_VREF W=4u gives 8 to 14 kOhm near VREF and at most 36 kOhm with TEST at 0 V, small against the 160 kOhm VREF leg. MN_VREF_A and MN_VREF_B in series halve the off leakage into TEST at fast, 110 C (0.56 nA against 1.19 nA for one device)} -300 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MN_VREF_A l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l21 lab=TEST}
C {lab_pin.sym} -220 200 0 0 {name=l22 lab=S_VREF}
C {lab_pin.sym} -180 230 0 0 {name=l23 lab=vref_mid}
C {lab_pin.sym} -180 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MN_VREF_B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l67 lab=vref_mid}
C {lab_pin.sym} -220 300 0 0 {name=l68 lab=S_VREF}
C {lab_pin.sym} -180 330 0 0 {name=l69 lab=VREF}
C {lab_pin.sym} -180 300 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 200 0 0 {name=MP_VREF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 170 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} -70 200 0 0 {name=l26 lab=s_vref_b}
C {lab_pin.sym} -30 230 0 0 {name=l27 lab=TEST}
C {lab_pin.sym} -30 200 0 0 {name=l28 lab=VDD}
T {Select inverters: minimum size, they drive one PMOS gate each} 150 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -430 0 0 {name=MP_INV_PTAT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -460 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 230 -430 0 0 {name=l30 lab=S_PTAT}
C {lab_pin.sym} 270 -400 0 0 {name=l31 lab=s_ptat_b}
C {lab_pin.sym} 270 -430 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -340 0 0 {name=MN_INV_PTAT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -370 0 0 {name=l33 lab=s_ptat_b}
C {lab_pin.sym} 230 -340 0 0 {name=l34 lab=S_PTAT}
C {lab_pin.sym} 270 -310 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 270 -340 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -130 0 0 {name=MP_INV_VBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -160 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 230 -130 0 0 {name=l38 lab=S_VBE}
C {lab_pin.sym} 270 -100 0 0 {name=l39 lab=s_vbe_b}
C {lab_pin.sym} 270 -130 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -40 0 0 {name=MN_INV_VBE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -70 0 0 {name=l41 lab=s_vbe_b}
C {lab_pin.sym} 230 -40 0 0 {name=l42 lab=S_VBE}
C {lab_pin.sym} 270 -10 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 270 -40 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 170 0 0 {name=MP_INV_VREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 140 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 230 170 0 0 {name=l46 lab=S_VREF}
C {lab_pin.sym} 270 200 0 0 {name=l47 lab=s_vref_b}
C {lab_pin.sym} 270 170 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 260 0 0 {name=MN_INV_VREF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 230 0 0 {name=l49 lab=s_vref_b}
C {lab_pin.sym} 230 260 0 0 {name=l50 lab=S_VREF}
C {lab_pin.sym} 270 290 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 270 260 0 0 {name=l52 lab=VSS}
T {Estimated wire loads until the block is drawn} 500 -560 0 0 0.3 0.3 {}
T {CW_TEST: 6 x 6 um, 55 fF, the run from the gates to the TEST pad} 500 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CW_TEST model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l53 lab=TEST}
C {lab_pin.sym} 600 -370 0 0 {name=l54 lab=VSS}
T {CW_PTAT_ISO, CW_VBE_ISO: 4 x 4 um, 25 fF, the route from the resistors at the core to the gates and TEST} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CW_PTAT_ISO model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l55 lab=ptat_iso}
C {lab_pin.sym} 600 -170 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CW_VBE_ISO model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l57 lab=TEST}
C {lab_pin.sym} 700 -170 0 0 {name=l58 lab=VSS}
T {CW_VREF: 4 x 4 um, 25 fF, the branch from the VREF output line to the gate} 500 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CW_VREF model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l59 lab=VREF}
C {lab_pin.sym} 600 30 0 0 {name=l60 lab=VSS}
T {CW_S_PTAT, CW_S_VBE, CW_S_VREF: 3 x 3 um, 14 fF, the select lines from the test controller} 500 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CW_S_PTAT model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l61 lab=S_PTAT}
C {lab_pin.sym} 600 230 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CW_S_VBE model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l63 lab=S_VBE}
C {lab_pin.sym} 700 230 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CW_S_VREF model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l65 lab=S_VREF}
C {lab_pin.sym} 800 230 0 0 {name=l66 lab=VSS}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -360 0 0 {name=p3 lab=VPTAT}
C {iopin.sym} -800 -340 0 0 {name=p4 lab=VBE}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=VREF}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=S_PTAT}
C {iopin.sym} -800 -280 0 0 {name=p7 lab=S_VBE}
C {iopin.sym} -800 -260 0 0 {name=p8 lab=S_VREF}
C {iopin.sym} -800 -240 0 0 {name=p9 lab=TEST}
