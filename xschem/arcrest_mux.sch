v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Passive paths: the reading is taken through them once the precharge has ended} -600 -1160 0 0 0.3 0.3 {}
T {Isolation resistors: 18 segments of 0.5 x 110 um each, 56 kOhm a segment and 1.0 MOhm in all (0.92 to 1.10 MOhm over the corners). They need no matching, so long segments keep the device count low} -600 -1130 0 0 0.25 0.25 {}
T {With the 20 pF pin they give a 20 us time constant, and the 100 MOhm meter costs about 1 % of the reading. Place both resistors and MP_VBE at the core, so the long route to TEST hangs on the isolated side} -600 -1105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -500 -1000 0 0 {name=R_ISO_PTAT[17:0] w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1030 0 0 {name=l1 lab=VPTAT,ptat_string[16:0]}
C {lab_pin.sym} -500 -970 0 0 {name=l2 lab=ptat_string[16:0],ptat_iso}
C {sg13g2_pr/rppd.sym} -500 -800 0 0 {name=R_ISO_VBE[17:0] w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -830 0 0 {name=l3 lab=vbe_sw,vbe_string[16:0]}
C {lab_pin.sym} -500 -770 0 0 {name=l4 lab=vbe_string[16:0],TEST}
T {PTAT gate: L=0.5u behind the 1 MOhm resistor. MN_PTAT carries the reading, because no PMOS passes VPTAT (about 50 mV)} -350 -1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1000 0 0 {name=MN_PTAT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -1030 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} -220 -1000 0 0 {name=l6 lab=expired_ptat}
C {lab_pin.sym} -180 -970 0 0 {name=l7 lab=ptat_iso}
C {lab_pin.sym} -180 -1000 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -1000 0 0 {name=MP_PTAT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -1030 0 0 {name=l9 lab=ptat_iso}
C {lab_pin.sym} -70 -1000 0 0 {name=l10 lab=expired_ptat_b}
C {lab_pin.sym} -30 -970 0 0 {name=l11 lab=TEST}
C {lab_pin.sym} -30 -1000 0 0 {name=l12 lab=VDD}
T {MP_VBE alone, at the VA end of R_ISO_VBE: its source sits on VA, so it conducts at once with TEST at 0 V, and off, with its gate at VDD, it passes no channel current into TEST. W=2u gives 13 to 37 kOhm} -350 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -800 0 0 {name=MP_VBE l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 0 {name=l13 lab=VBE}
C {lab_pin.sym} -220 -800 0 0 {name=l14 lab=expired_vbe_b}
C {lab_pin.sym} -180 -770 0 0 {name=l15 lab=vbe_sw}
C {lab_pin.sym} -180 -800 0 0 {name=l16 lab=VDD}
T {VREF gate: direct. MP_VREF W=4u gives 8 to 36 kOhm, small against the 160 kOhm VREF leg. MN_VREF_A and MN_VREF_B in series halve the off leakage into TEST at fast, 110 C} -350 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=MN_VREF_A l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l17 lab=TEST}
C {lab_pin.sym} -220 -600 0 0 {name=l18 lab=expired_vref}
C {lab_pin.sym} -180 -570 0 0 {name=l19 lab=vref_mid}
C {lab_pin.sym} -180 -600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -500 0 0 {name=MN_VREF_B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l21 lab=vref_mid}
C {lab_pin.sym} -220 -500 0 0 {name=l22 lab=expired_vref}
C {lab_pin.sym} -180 -470 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} -180 -500 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -600 0 0 {name=MP_VREF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -630 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} -70 -600 0 0 {name=l26 lab=expired_vref_b}
C {lab_pin.sym} -30 -570 0 0 {name=l27 lab=TEST}
C {lab_pin.sym} -30 -600 0 0 {name=l28 lab=VDD}
T {One-shot of each select: a rising select starts a precharge of 3 to 6 us, set by rppd and cap_cmim alone, and a falling select opens its gate at once} -600 -330 0 0 0.3 0.3 {}
T {MP_CHG charges C_TMR (three 30 x 30 um cap_cmim, 4 pF) through R_TMR (17 bars of 0.5 x 160 um, 1.4 MOhm). MN_DIS empties the timer within nanoseconds when the select falls, so every rising edge gives a full pulse} -600 -300 0 0 0.25 0.25 {}
T {EXPIRED rises when the timer crosses the threshold of MP_EXP and MN_EXP, near half the supply, and closes the passive gate. PRECHARGE = select and not EXPIRED runs the buffer of that select} -600 -275 0 0 0.25 0.25 {}
T {Logic NMOS are 0.15 x 0.13 um, stacked in pairs where they are off with every select low: at fast, 110 C the minimum-length device leaks least in this PDK. PMOS are 1 um long for the same reason} -600 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MP_INV_PTAT l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -620 -200 0 0 {name=l30 lab=S_PTAT}
C {lab_pin.sym} -580 -170 0 0 {name=l31 lab=s_ptat_b}
C {lab_pin.sym} -580 -200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=MN_INV_PTAT_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l33 lab=s_ptat_b}
C {lab_pin.sym} -620 -100 0 0 {name=l34 lab=S_PTAT}
C {lab_pin.sym} -580 -70 0 0 {name=l35 lab=sel_ptat_stack}
C {lab_pin.sym} -580 -100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -20 0 0 {name=MN_INV_PTAT_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -50 0 0 {name=l37 lab=sel_ptat_stack}
C {lab_pin.sym} -620 -20 0 0 {name=l38 lab=S_PTAT}
C {lab_pin.sym} -580 10 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -580 -20 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -200 0 0 {name=MP_CHG_PTAT l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -470 -200 0 0 {name=l42 lab=s_ptat_b}
C {lab_pin.sym} -430 -170 0 0 {name=l43 lab=timer_ptat_top}
C {lab_pin.sym} -430 -200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/rppd.sym} -450 -100 0 0 {name=R_TMR_PTAT[16:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 -130 0 0 {name=l45 lab=timer_ptat_top,timer_ptat_string[15:0]}
C {lab_pin.sym} -450 -70 0 0 {name=l46 lab=timer_ptat_string[15:0],timer_ptat}
C {sg13g2_pr/cap_cmim.sym} -350 -100 0 0 {name=C_TMR_PTAT[2:0] model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 -130 0 0 {name=l47 lab=timer_ptat}
C {lab_pin.sym} -350 -70 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -100 0 0 {name=MN_DIS_PTAT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 0 {name=l49 lab=timer_ptat}
C {lab_pin.sym} -270 -100 0 0 {name=l50 lab=s_ptat_b}
C {lab_pin.sym} -230 -70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -230 -100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MP_EXP_PTAT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l54 lab=timer_ptat}
C {lab_pin.sym} -80 -170 0 0 {name=l55 lab=expired_ptat_b}
C {lab_pin.sym} -80 -200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MN_EXP_PTAT_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l57 lab=expired_ptat_b}
C {lab_pin.sym} -120 -100 0 0 {name=l58 lab=timer_ptat}
C {lab_pin.sym} -80 -70 0 0 {name=l59 lab=expired_ptat_stack}
C {lab_pin.sym} -80 -100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -20 0 0 {name=MN_EXP_PTAT_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 0 {name=l61 lab=expired_ptat_stack}
C {lab_pin.sym} -120 -20 0 0 {name=l62 lab=timer_ptat}
C {lab_pin.sym} -80 10 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -200 0 0 {name=MP_EXPI_PTAT l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 30 -200 0 0 {name=l66 lab=expired_ptat_b}
C {lab_pin.sym} 70 -170 0 0 {name=l67 lab=expired_ptat}
C {lab_pin.sym} 70 -200 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -100 0 0 {name=MN_EXPI_PTAT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -130 0 0 {name=l69 lab=expired_ptat}
C {lab_pin.sym} 30 -100 0 0 {name=l70 lab=expired_ptat_b}
C {lab_pin.sym} 70 -70 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 70 -100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP_PRE_PTAT_A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l74 lab=s_ptat_b}
C {lab_pin.sym} 220 -170 0 0 {name=l75 lab=pre_ptat_stack}
C {lab_pin.sym} 220 -200 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP_PRE_PTAT_B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l77 lab=pre_ptat_stack}
C {lab_pin.sym} 180 -120 0 0 {name=l78 lab=expired_ptat}
C {lab_pin.sym} 220 -90 0 0 {name=l79 lab=precharge_ptat}
C {lab_pin.sym} 220 -120 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MN_PRE_PTAT_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 0 {name=l81 lab=precharge_ptat}
C {lab_pin.sym} 180 -20 0 0 {name=l82 lab=s_ptat_b}
C {lab_pin.sym} 220 10 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 -20 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -20 0 0 {name=MN_PRE_PTAT_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -50 0 0 {name=l85 lab=precharge_ptat}
C {lab_pin.sym} 330 -20 0 0 {name=l86 lab=expired_ptat}
C {lab_pin.sym} 370 10 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 370 -20 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP_PREI_PTAT l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l90 lab=precharge_ptat}
C {lab_pin.sym} 520 -170 0 0 {name=l91 lab=precharge_ptat_b}
C {lab_pin.sym} 520 -200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN_PREI_PTAT_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l93 lab=precharge_ptat_b}
C {lab_pin.sym} 480 -100 0 0 {name=l94 lab=precharge_ptat}
C {lab_pin.sym} 520 -70 0 0 {name=l95 lab=prei_ptat_stack}
C {lab_pin.sym} 520 -100 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MN_PREI_PTAT_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 0 {name=l97 lab=prei_ptat_stack}
C {lab_pin.sym} 480 -20 0 0 {name=l98 lab=precharge_ptat}
C {lab_pin.sym} 520 10 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 520 -20 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=MP_INV_VBE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -620 100 0 0 {name=l102 lab=S_VBE}
C {lab_pin.sym} -580 130 0 0 {name=l103 lab=s_vbe_b}
C {lab_pin.sym} -580 100 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MN_INV_VBE_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l105 lab=s_vbe_b}
C {lab_pin.sym} -620 200 0 0 {name=l106 lab=S_VBE}
C {lab_pin.sym} -580 230 0 0 {name=l107 lab=sel_vbe_stack}
C {lab_pin.sym} -580 200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 280 0 0 {name=MN_INV_VBE_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 250 0 0 {name=l109 lab=sel_vbe_stack}
C {lab_pin.sym} -620 280 0 0 {name=l110 lab=S_VBE}
C {lab_pin.sym} -580 310 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -580 280 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 100 0 0 {name=MP_CHG_VBE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 70 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -470 100 0 0 {name=l114 lab=s_vbe_b}
C {lab_pin.sym} -430 130 0 0 {name=l115 lab=timer_vbe_top}
C {lab_pin.sym} -430 100 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/rppd.sym} -450 200 0 0 {name=R_TMR_VBE[16:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 170 0 0 {name=l117 lab=timer_vbe_top,timer_vbe_string[15:0]}
C {lab_pin.sym} -450 230 0 0 {name=l118 lab=timer_vbe_string[15:0],timer_vbe}
C {sg13g2_pr/cap_cmim.sym} -350 200 0 0 {name=C_TMR_VBE[2:0] model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 170 0 0 {name=l119 lab=timer_vbe}
C {lab_pin.sym} -350 230 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 200 0 0 {name=MN_DIS_VBE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 170 0 0 {name=l121 lab=timer_vbe}
C {lab_pin.sym} -270 200 0 0 {name=l122 lab=s_vbe_b}
C {lab_pin.sym} -230 230 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -230 200 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MP_EXP_VBE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} -120 100 0 0 {name=l126 lab=timer_vbe}
C {lab_pin.sym} -80 130 0 0 {name=l127 lab=expired_vbe_b}
C {lab_pin.sym} -80 100 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MN_EXP_VBE_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l129 lab=expired_vbe_b}
C {lab_pin.sym} -120 200 0 0 {name=l130 lab=timer_vbe}
C {lab_pin.sym} -80 230 0 0 {name=l131 lab=expired_vbe_stack}
C {lab_pin.sym} -80 200 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 280 0 0 {name=MN_EXP_VBE_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 250 0 0 {name=l133 lab=expired_vbe_stack}
C {lab_pin.sym} -120 280 0 0 {name=l134 lab=timer_vbe}
C {lab_pin.sym} -80 310 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} -80 280 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 100 0 0 {name=MP_EXPI_VBE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 70 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 30 100 0 0 {name=l138 lab=expired_vbe_b}
C {lab_pin.sym} 70 130 0 0 {name=l139 lab=expired_vbe}
C {lab_pin.sym} 70 100 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 200 0 0 {name=MN_EXPI_VBE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 170 0 0 {name=l141 lab=expired_vbe}
C {lab_pin.sym} 30 200 0 0 {name=l142 lab=expired_vbe_b}
C {lab_pin.sym} 70 230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 70 200 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP_PRE_VBE_A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l146 lab=s_vbe_b}
C {lab_pin.sym} 220 130 0 0 {name=l147 lab=pre_vbe_stack}
C {lab_pin.sym} 220 100 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MP_PRE_VBE_B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l149 lab=pre_vbe_stack}
C {lab_pin.sym} 180 180 0 0 {name=l150 lab=expired_vbe}
C {lab_pin.sym} 220 210 0 0 {name=l151 lab=precharge_vbe}
C {lab_pin.sym} 220 180 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MN_PRE_VBE_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l153 lab=precharge_vbe}
C {lab_pin.sym} 180 280 0 0 {name=l154 lab=s_vbe_b}
C {lab_pin.sym} 220 310 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 220 280 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 280 0 0 {name=MN_PRE_VBE_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 250 0 0 {name=l157 lab=precharge_vbe}
C {lab_pin.sym} 330 280 0 0 {name=l158 lab=expired_vbe}
C {lab_pin.sym} 370 310 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 370 280 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP_PREI_VBE l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l162 lab=precharge_vbe}
C {lab_pin.sym} 520 130 0 0 {name=l163 lab=precharge_vbe_b}
C {lab_pin.sym} 520 100 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN_PREI_VBE_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l165 lab=precharge_vbe_b}
C {lab_pin.sym} 480 200 0 0 {name=l166 lab=precharge_vbe}
C {lab_pin.sym} 520 230 0 0 {name=l167 lab=prei_vbe_stack}
C {lab_pin.sym} 520 200 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=MN_PREI_VBE_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l169 lab=prei_vbe_stack}
C {lab_pin.sym} 480 280 0 0 {name=l170 lab=precharge_vbe}
C {lab_pin.sym} 520 310 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 520 280 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MP_INV_VREF l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} -620 400 0 0 {name=l174 lab=S_VREF}
C {lab_pin.sym} -580 430 0 0 {name=l175 lab=s_vref_b}
C {lab_pin.sym} -580 400 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=MN_INV_VREF_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 470 0 0 {name=l177 lab=s_vref_b}
C {lab_pin.sym} -620 500 0 0 {name=l178 lab=S_VREF}
C {lab_pin.sym} -580 530 0 0 {name=l179 lab=sel_vref_stack}
C {lab_pin.sym} -580 500 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 580 0 0 {name=MN_INV_VREF_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 550 0 0 {name=l181 lab=sel_vref_stack}
C {lab_pin.sym} -620 580 0 0 {name=l182 lab=S_VREF}
C {lab_pin.sym} -580 610 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} -580 580 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 400 0 0 {name=MP_CHG_VREF l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 370 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} -470 400 0 0 {name=l186 lab=s_vref_b}
C {lab_pin.sym} -430 430 0 0 {name=l187 lab=timer_vref_top}
C {lab_pin.sym} -430 400 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/rppd.sym} -450 500 0 0 {name=R_TMR_VREF[16:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 470 0 0 {name=l189 lab=timer_vref_top,timer_vref_string[15:0]}
C {lab_pin.sym} -450 530 0 0 {name=l190 lab=timer_vref_string[15:0],timer_vref}
C {sg13g2_pr/cap_cmim.sym} -350 500 0 0 {name=C_TMR_VREF[2:0] model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 470 0 0 {name=l191 lab=timer_vref}
C {lab_pin.sym} -350 530 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 500 0 0 {name=MN_DIS_VREF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 470 0 0 {name=l193 lab=timer_vref}
C {lab_pin.sym} -270 500 0 0 {name=l194 lab=s_vref_b}
C {lab_pin.sym} -230 530 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} -230 500 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MP_EXP_VREF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} -120 400 0 0 {name=l198 lab=timer_vref}
C {lab_pin.sym} -80 430 0 0 {name=l199 lab=expired_vref_b}
C {lab_pin.sym} -80 400 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MN_EXP_VREF_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=l201 lab=expired_vref_b}
C {lab_pin.sym} -120 500 0 0 {name=l202 lab=timer_vref}
C {lab_pin.sym} -80 530 0 0 {name=l203 lab=expired_vref_stack}
C {lab_pin.sym} -80 500 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 580 0 0 {name=MN_EXP_VREF_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 550 0 0 {name=l205 lab=expired_vref_stack}
C {lab_pin.sym} -120 580 0 0 {name=l206 lab=timer_vref}
C {lab_pin.sym} -80 610 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} -80 580 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 400 0 0 {name=MP_EXPI_VREF l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 370 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 30 400 0 0 {name=l210 lab=expired_vref_b}
C {lab_pin.sym} 70 430 0 0 {name=l211 lab=expired_vref}
C {lab_pin.sym} 70 400 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 500 0 0 {name=MN_EXPI_VREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 470 0 0 {name=l213 lab=expired_vref}
C {lab_pin.sym} 30 500 0 0 {name=l214 lab=expired_vref_b}
C {lab_pin.sym} 70 530 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 70 500 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP_PRE_VREF_A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l218 lab=s_vref_b}
C {lab_pin.sym} 220 430 0 0 {name=l219 lab=pre_vref_stack}
C {lab_pin.sym} 220 400 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MP_PRE_VREF_B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l221 lab=pre_vref_stack}
C {lab_pin.sym} 180 480 0 0 {name=l222 lab=expired_vref}
C {lab_pin.sym} 220 510 0 0 {name=l223 lab=precharge_vref}
C {lab_pin.sym} 220 480 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MN_PRE_VREF_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l225 lab=precharge_vref}
C {lab_pin.sym} 180 580 0 0 {name=l226 lab=s_vref_b}
C {lab_pin.sym} 220 610 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 220 580 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 580 0 0 {name=MN_PRE_VREF_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 550 0 0 {name=l229 lab=precharge_vref}
C {lab_pin.sym} 330 580 0 0 {name=l230 lab=expired_vref}
C {lab_pin.sym} 370 610 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 370 580 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP_PREI_VREF l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l234 lab=precharge_vref}
C {lab_pin.sym} 520 430 0 0 {name=l235 lab=precharge_vref_b}
C {lab_pin.sym} 520 400 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MN_PREI_VREF_A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l237 lab=precharge_vref_b}
C {lab_pin.sym} 480 500 0 0 {name=l238 lab=precharge_vref}
C {lab_pin.sym} 520 530 0 0 {name=l239 lab=prei_vref_stack}
C {lab_pin.sym} 520 500 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=MN_PREI_VREF_B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l241 lab=prei_vref_stack}
C {lab_pin.sym} 480 580 0 0 {name=l242 lab=precharge_vref}
C {lab_pin.sym} 520 610 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 520 580 0 0 {name=l244 lab=VSS}
T {VPTAT precharge buffer: PMOS pair on VPTAT (40 to 75 mV) with an NMOS mirror, feedback from its own output OUT_PTAT} 1000 -1160 0 0 0.3 0.3 {}
T {MN_MIR and MN_OUT 20 x 2 um run in weak inversion, so MN_OUT still sinks at 50 mV of drain voltage. MP_FB is 6 um wide against 8 um for MP_IN, which cancels the offset that MN_OUT builds there} 1000 -1130 0 0 0.25 0.25 {}
T {R_BIAS_PTAT (5 bars, 420 kOhm) sets about 1.6 uA in MP_BIAS, and the three MP_TAIL units carry three times that, only while PRECHARGE_PTAT is high} 1000 -1105 0 0 0.25 0.25 {}
T {MP_BOFF is 4 um long, so the tail turns off over about 100 ns: a sharp edge kicked charge through MP_IN into VPTAT, the emitter node of Q2, and stopped the transient solver at slow} 1000 -1080 0 0 0.25 0.25 {}
T {MN_SW_A and MN_SW_B in series reach TEST. While the buffer is off MN_GUARD holds their middle node at VPTAT, so with TEST reading VPTAT the switch next to TEST has no drain voltage and leaks nothing into the reading} 1000 -1055 0 0 0.25 0.25 {}
T {MN_OFF holds OUT_PTAT at VSS while the buffer is off. A foot switch under the mirror was tried and removed: its sharp turn-off let the mirror float up under MP_IN and stopped the solver at slow} 1000 -1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -960 0 0 {name=MP_BIAS_PTAT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -990 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 980 -960 0 0 {name=l246 lab=bias_ptat}
C {lab_pin.sym} 1020 -930 0 0 {name=l247 lab=bias_ptat}
C {lab_pin.sym} 1020 -960 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 -850 0 0 {name=R_BIAS_PTAT[4:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -880 0 0 {name=l249 lab=bias_ptat,bias_ptat_string[3:0]}
C {lab_pin.sym} 1000 -820 0 0 {name=l250 lab=bias_ptat_string[3:0],bias_ptat_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -740 0 0 {name=MN_BEN_PTAT_A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 0 {name=l251 lab=bias_ptat_bottom}
C {lab_pin.sym} 980 -740 0 0 {name=l252 lab=precharge_ptat}
C {lab_pin.sym} 1020 -710 0 0 {name=l253 lab=bias_ptat_stack}
C {lab_pin.sym} 1020 -740 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -660 0 0 {name=MN_BEN_PTAT_B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -690 0 0 {name=l255 lab=bias_ptat_stack}
C {lab_pin.sym} 980 -660 0 0 {name=l256 lab=precharge_ptat}
C {lab_pin.sym} 1020 -630 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1020 -660 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -960 0 0 {name=MP_BOFF_PTAT l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -990 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1130 -960 0 0 {name=l260 lab=precharge_ptat}
C {lab_pin.sym} 1170 -930 0 0 {name=l261 lab=bias_ptat}
C {lab_pin.sym} 1170 -960 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -960 0 0 {name=MP_TAIL_PTAT[2:0] l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -990 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 1280 -960 0 0 {name=l264 lab=bias_ptat}
C {lab_pin.sym} 1320 -930 0 0 {name=l265 lab=tail_ptat}
C {lab_pin.sym} 1320 -960 0 0 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -850 0 0 {name=MP_IN_PTAT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -880 0 0 {name=l267 lab=tail_ptat}
C {lab_pin.sym} 1280 -850 0 0 {name=l268 lab=VPTAT}
C {lab_pin.sym} 1320 -820 0 0 {name=l269 lab=mirror_ptat}
C {lab_pin.sym} 1320 -850 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -850 0 0 {name=MP_FB_PTAT l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -880 0 0 {name=l271 lab=tail_ptat}
C {lab_pin.sym} 1430 -850 0 0 {name=l272 lab=out_ptat}
C {lab_pin.sym} 1470 -820 0 0 {name=l273 lab=out_ptat}
C {lab_pin.sym} 1470 -850 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -740 0 0 {name=MN_MIR_PTAT l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -770 0 0 {name=l275 lab=mirror_ptat}
C {lab_pin.sym} 1280 -740 0 0 {name=l276 lab=mirror_ptat}
C {lab_pin.sym} 1320 -710 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 1320 -740 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -740 0 0 {name=MN_OUT_PTAT l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -770 0 0 {name=l279 lab=out_ptat}
C {lab_pin.sym} 1430 -740 0 0 {name=l280 lab=mirror_ptat}
C {lab_pin.sym} 1470 -710 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1470 -740 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -740 0 0 {name=MN_OFF_PTAT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -770 0 0 {name=l283 lab=out_ptat}
C {lab_pin.sym} 1580 -740 0 0 {name=l284 lab=precharge_ptat_b}
C {lab_pin.sym} 1620 -710 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1620 -740 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -850 0 0 {name=MN_SW_PTAT_A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -880 0 0 {name=l287 lab=TEST}
C {lab_pin.sym} 1730 -850 0 0 {name=l288 lab=precharge_ptat}
C {lab_pin.sym} 1770 -820 0 0 {name=l289 lab=guard_ptat}
C {lab_pin.sym} 1770 -850 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -740 0 0 {name=MN_SW_PTAT_B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -770 0 0 {name=l291 lab=guard_ptat}
C {lab_pin.sym} 1730 -740 0 0 {name=l292 lab=precharge_ptat}
C {lab_pin.sym} 1770 -710 0 0 {name=l293 lab=out_ptat}
C {lab_pin.sym} 1770 -740 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -740 0 0 {name=MN_GUARD_PTAT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -770 0 0 {name=l295 lab=guard_ptat}
C {lab_pin.sym} 1880 -740 0 0 {name=l296 lab=precharge_ptat_b}
C {lab_pin.sym} 1920 -710 0 0 {name=l297 lab=VPTAT}
C {lab_pin.sym} 1920 -740 0 0 {name=l298 lab=VSS}
T {VBE and VREF precharge buffers: NMOS pair (4 x 1 um) with a PMOS mirror, feedback from TEST itself, so MP_SW sits inside the loop} 1000 -480 0 0 0.3 0.3 {}
T {R_BIAS (6 bars, 500 kOhm) sets about 1.3 uA in MN_BIAS, and the three MN_TAIL units carry three times that, only while PRECHARGE is high. The buffer draws 5 to 9 uA over the corners while it runs} 1000 -450 0 0 0.25 0.25 {}
T {MP_SW has its gate at VDD while off, so with TEST at VPTAT it is deeply off. 1 um wide keeps its junction leakage into TEST near 60 pA at fast, 110 C} 1000 -425 0 0 0.25 0.25 {}
T {MP_HEAD_A and MP_HEAD_B cut the off buffer from VDD, and MN_OFF holds OUT at VSS. The gate of MN_FB on TEST sees under 0.7 V while off} 1000 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=MP_BEN_VBE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 980 -350 0 0 {name=l300 lab=precharge_vbe_b}
C {lab_pin.sym} 1020 -320 0 0 {name=l301 lab=bias_vbe_top}
C {lab_pin.sym} 1020 -350 0 0 {name=l302 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=R_BIAS_VBE[5:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -270 0 0 {name=l303 lab=bias_vbe_top,bias_vbe_string[4:0]}
C {lab_pin.sym} 1000 -210 0 0 {name=l304 lab=bias_vbe_string[4:0],bias_vbe}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -130 0 0 {name=MN_BIAS_VBE l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -160 0 0 {name=l305 lab=bias_vbe}
C {lab_pin.sym} 980 -130 0 0 {name=l306 lab=bias_vbe}
C {lab_pin.sym} 1020 -100 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1020 -130 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -130 0 0 {name=MN_BOFF_VBE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -160 0 0 {name=l309 lab=bias_vbe}
C {lab_pin.sym} 1130 -130 0 0 {name=l310 lab=precharge_vbe_b}
C {lab_pin.sym} 1170 -100 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1170 -130 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=MN_TAIL_VBE[2:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 0 {name=l313 lab=tail_vbe}
C {lab_pin.sym} 1280 -50 0 0 {name=l314 lab=bias_vbe}
C {lab_pin.sym} 1320 -20 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 1320 -50 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MN_IN_VBE l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l317 lab=mirror_vbe}
C {lab_pin.sym} 1280 -150 0 0 {name=l318 lab=VBE}
C {lab_pin.sym} 1320 -120 0 0 {name=l319 lab=tail_vbe}
C {lab_pin.sym} 1320 -150 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -150 0 0 {name=MN_FB_VBE l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -180 0 0 {name=l321 lab=out_vbe}
C {lab_pin.sym} 1430 -150 0 0 {name=l322 lab=TEST}
C {lab_pin.sym} 1470 -120 0 0 {name=l323 lab=tail_vbe}
C {lab_pin.sym} 1470 -150 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=MP_MIR_VBE l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 0 {name=l325 lab=head_vbe}
C {lab_pin.sym} 1280 -260 0 0 {name=l326 lab=mirror_vbe}
C {lab_pin.sym} 1320 -230 0 0 {name=l327 lab=mirror_vbe}
C {lab_pin.sym} 1320 -260 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -260 0 0 {name=MP_OUT_VBE l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -290 0 0 {name=l329 lab=head_vbe}
C {lab_pin.sym} 1430 -260 0 0 {name=l330 lab=mirror_vbe}
C {lab_pin.sym} 1470 -230 0 0 {name=l331 lab=out_vbe}
C {lab_pin.sym} 1470 -260 0 0 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1375 -360 0 0 {name=MP_HEAD_VBE_A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1395 -390 0 0 {name=l333 lab=head_vbe_stack}
C {lab_pin.sym} 1355 -360 0 0 {name=l334 lab=precharge_vbe_b}
C {lab_pin.sym} 1395 -330 0 0 {name=l335 lab=head_vbe}
C {lab_pin.sym} 1395 -360 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1375 -440 0 0 {name=MP_HEAD_VBE_B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1395 -470 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1355 -440 0 0 {name=l338 lab=precharge_vbe_b}
C {lab_pin.sym} 1395 -410 0 0 {name=l339 lab=head_vbe_stack}
C {lab_pin.sym} 1395 -440 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=MP_SW_VBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 0 {name=l341 lab=out_vbe}
C {lab_pin.sym} 1580 -260 0 0 {name=l342 lab=precharge_vbe_b}
C {lab_pin.sym} 1620 -230 0 0 {name=l343 lab=TEST}
C {lab_pin.sym} 1620 -260 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=MN_OFF_VBE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l345 lab=out_vbe}
C {lab_pin.sym} 1580 -150 0 0 {name=l346 lab=precharge_vbe_b}
C {lab_pin.sym} 1620 -120 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1620 -150 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MP_BEN_VREF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l350 lab=precharge_vref_b}
C {lab_pin.sym} 1020 130 0 0 {name=l351 lab=bias_vref_top}
C {lab_pin.sym} 1020 100 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 210 0 0 {name=R_BIAS_VREF[5:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 180 0 0 {name=l353 lab=bias_vref_top,bias_vref_string[4:0]}
C {lab_pin.sym} 1000 240 0 0 {name=l354 lab=bias_vref_string[4:0],bias_vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MN_BIAS_VREF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l355 lab=bias_vref}
C {lab_pin.sym} 980 320 0 0 {name=l356 lab=bias_vref}
C {lab_pin.sym} 1020 350 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 320 0 0 {name=MN_BOFF_VREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 290 0 0 {name=l359 lab=bias_vref}
C {lab_pin.sym} 1130 320 0 0 {name=l360 lab=precharge_vref_b}
C {lab_pin.sym} 1170 350 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 1170 320 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN_TAIL_VREF[2:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l363 lab=tail_vref}
C {lab_pin.sym} 1280 400 0 0 {name=l364 lab=bias_vref}
C {lab_pin.sym} 1320 430 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MN_IN_VREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l367 lab=mirror_vref}
C {lab_pin.sym} 1280 300 0 0 {name=l368 lab=VREF}
C {lab_pin.sym} 1320 330 0 0 {name=l369 lab=tail_vref}
C {lab_pin.sym} 1320 300 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 300 0 0 {name=MN_FB_VREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 270 0 0 {name=l371 lab=out_vref}
C {lab_pin.sym} 1430 300 0 0 {name=l372 lab=TEST}
C {lab_pin.sym} 1470 330 0 0 {name=l373 lab=tail_vref}
C {lab_pin.sym} 1470 300 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 190 0 0 {name=MP_MIR_VREF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 160 0 0 {name=l375 lab=head_vref}
C {lab_pin.sym} 1280 190 0 0 {name=l376 lab=mirror_vref}
C {lab_pin.sym} 1320 220 0 0 {name=l377 lab=mirror_vref}
C {lab_pin.sym} 1320 190 0 0 {name=l378 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 190 0 0 {name=MP_OUT_VREF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 160 0 0 {name=l379 lab=head_vref}
C {lab_pin.sym} 1430 190 0 0 {name=l380 lab=mirror_vref}
C {lab_pin.sym} 1470 220 0 0 {name=l381 lab=out_vref}
C {lab_pin.sym} 1470 190 0 0 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1375 90 0 0 {name=MP_HEAD_VREF_A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1395 60 0 0 {name=l383 lab=head_vref_stack}
C {lab_pin.sym} 1355 90 0 0 {name=l384 lab=precharge_vref_b}
C {lab_pin.sym} 1395 120 0 0 {name=l385 lab=head_vref}
C {lab_pin.sym} 1395 90 0 0 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1375 10 0 0 {name=MP_HEAD_VREF_B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1395 -20 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 1355 10 0 0 {name=l388 lab=precharge_vref_b}
C {lab_pin.sym} 1395 40 0 0 {name=l389 lab=head_vref_stack}
C {lab_pin.sym} 1395 10 0 0 {name=l390 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 190 0 0 {name=MP_SW_VREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 160 0 0 {name=l391 lab=out_vref}
C {lab_pin.sym} 1580 190 0 0 {name=l392 lab=precharge_vref_b}
C {lab_pin.sym} 1620 220 0 0 {name=l393 lab=TEST}
C {lab_pin.sym} 1620 190 0 0 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN_OFF_VREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l395 lab=out_vref}
C {lab_pin.sym} 1580 300 0 0 {name=l396 lab=precharge_vref_b}
C {lab_pin.sym} 1620 330 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l398 lab=VSS}
C {iopin.sym} -900 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -980 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -960 0 0 {name=p3 lab=VPTAT}
C {iopin.sym} -900 -940 0 0 {name=p4 lab=VBE}
C {iopin.sym} -900 -920 0 0 {name=p5 lab=VREF}
C {iopin.sym} -900 -900 0 0 {name=p6 lab=S_PTAT}
C {iopin.sym} -900 -880 0 0 {name=p7 lab=S_VBE}
C {iopin.sym} -900 -860 0 0 {name=p8 lab=S_VREF}
C {iopin.sym} -900 -840 0 0 {name=p9 lab=TEST}
