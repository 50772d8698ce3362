v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator input pair: VDET against the selected tap, PMOS so the 0.34 V to 0.52 V inputs leave the tail in saturation} -640 -1350 0 0 0.22 0.22 {}
T {MDET, MTAP 8 x 2 um: 16 um2 for about 0.6 mV offset sigma, bodies on TAIL to save about 30 mV of headroom at slow, -20 C, 1.08 V} -640 -1328 0 0 0.22 0.22 {}
T {MTAIL 1 x 10 um on PG: about 0.13 uA, a seventh of a leg unit at every corner} -640 -1306 0 0 0.22 0.22 {}
T {MMIR, MMIRO 2 x 4 um: mirror load, diode on the tap side so CMP1 falls when VDET is above the tap} -640 -1284 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1180 0 0 {name=MTAIL l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -1210 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -620 -1180 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -580 -1150 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -580 -1180 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -1180 0 0 {name=MDET l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -1210 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -360 -1180 0 0 {name=l6 lab=VDET}
C {lab_pin.sym} -320 -1150 0 1 {name=l7 lab=CMP1}
C {lab_pin.sym} -320 -1180 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -1180 0 0 {name=MTAP l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -1210 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -100 -1180 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} -60 -1150 0 1 {name=l11 lab=MIRROR}
C {lab_pin.sym} -60 -1180 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -1180 0 0 {name=MMIR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -1210 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} 160 -1180 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 200 -1150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 -1180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -1010 0 0 {name=MMIRO l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -1040 0 1 {name=l17 lab=CMP1}
C {lab_pin.sym} -620 -1010 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} -580 -980 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -580 -1010 0 1 {name=l20 lab=VSS}
T {Second stage: MGAIN 4 x 4 um sinks twice the mirror current at balance, so the stage adds no offset} 460 -1350 0 0 0.22 0.22 {}
T {MSRC 1 x 5 um on PG: about 0.25 uA, twice MPD_CMP or more, so CMP_OUT is a clean high once the comparator is biased} 460 -1328 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1180 0 0 {name=MGAIN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1210 0 1 {name=l21 lab=CMP_OUT}
C {lab_pin.sym} 480 -1180 0 0 {name=l22 lab=CMP1}
C {lab_pin.sym} 520 -1150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -1180 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1180 0 0 {name=MSRC l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 -1180 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 780 -1150 0 1 {name=l27 lab=CMP_OUT}
C {lab_pin.sym} 780 -1180 0 1 {name=l28 lab=VDD}
T {Pull-down reference: MREF, two 0.15 x 40 um in series with the gate at VSS, about 0.1 uA with no bias at all.} 1560 -1350 0 0 0.22 0.22 {}
T {It conducts as soon as VDD exceeds a threshold, so CMP_OUT and BIAS_SENSE are held low during a supply ramp} 1560 -1328 0 0 0.22 0.22 {}
T {while PG still rides on VDD. A pull-down with its gate on VDD would couple these nodes up instead.} 1560 -1306 0 0 0.22 0.22 {}
T {MNREF, MPD_CMP, MPD_BIAS 1 x 4 um: 1:1 copies. MBIAS 1 x 5 um like MSRC, so BIAS_SENSE rises once PG gives about half of its nominal current} 1560 -1284 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1180 0 0 {name=MREF[1:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1210 0 1 {name=l29 lab=ref_mid,VDD}
C {lab_pin.sym} 1580 -1180 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1620 -1150 0 1 {name=l31 lab=NREF,ref_mid}
C {lab_pin.sym} 1620 -1180 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1180 0 0 {name=MNREF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -1210 0 1 {name=l33 lab=NREF}
C {lab_pin.sym} 1840 -1180 0 0 {name=l34 lab=NREF}
C {lab_pin.sym} 1880 -1150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1880 -1180 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -1180 0 0 {name=MPD_CMP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -1210 0 1 {name=l37 lab=CMP_OUT}
C {lab_pin.sym} 2100 -1180 0 0 {name=l38 lab=NREF}
C {lab_pin.sym} 2140 -1150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2140 -1180 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -1180 0 0 {name=MPD_BIAS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -1210 0 1 {name=l41 lab=BIAS_SENSE}
C {lab_pin.sym} 2360 -1180 0 0 {name=l42 lab=NREF}
C {lab_pin.sym} 2400 -1150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2400 -1180 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1010 0 0 {name=MBIAS l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1040 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1580 -1010 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 1620 -980 0 1 {name=l47 lab=BIAS_SENSE}
C {lab_pin.sym} 1620 -1010 0 1 {name=l48 lab=VDD}
T {Logic levels from the ratioed nodes. Every logic gate is 1 um long: edges of a few ns are ample here,} 2660 -1350 0 0 0.22 0.22 {}
T {and sharper ones drove the whole-reference transient into very small steps} 2660 -1328 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1180 0 0 {name=MCMPAP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1210 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2680 -1180 0 0 {name=l50 lab=CMP_OUT}
C {lab_pin.sym} 2720 -1150 0 1 {name=l51 lab=CMP_B}
C {lab_pin.sym} 2720 -1180 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -1180 0 0 {name=MCMPAN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -1210 0 1 {name=l53 lab=CMP_B}
C {lab_pin.sym} 2940 -1180 0 0 {name=l54 lab=CMP_OUT}
C {lab_pin.sym} 2980 -1150 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2980 -1180 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -1180 0 0 {name=MCMPBP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -1210 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3200 -1180 0 0 {name=l58 lab=CMP_B}
C {lab_pin.sym} 3240 -1150 0 1 {name=l59 lab=CMP_OK}
C {lab_pin.sym} 3240 -1180 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -1180 0 0 {name=MCMPBN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -1210 0 1 {name=l61 lab=CMP_OK}
C {lab_pin.sym} 3460 -1180 0 0 {name=l62 lab=CMP_B}
C {lab_pin.sym} 3500 -1150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3500 -1180 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1010 0 0 {name=MBIASAP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1040 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2680 -1010 0 0 {name=l66 lab=BIAS_SENSE}
C {lab_pin.sym} 2720 -980 0 1 {name=l67 lab=BIAS_B}
C {lab_pin.sym} 2720 -1010 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -1010 0 0 {name=MBIASAN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -1040 0 1 {name=l69 lab=BIAS_B}
C {lab_pin.sym} 2940 -1010 0 0 {name=l70 lab=BIAS_SENSE}
C {lab_pin.sym} 2980 -980 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2980 -1010 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -1010 0 0 {name=MBIASBP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -1040 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 3200 -1010 0 0 {name=l74 lab=BIAS_B}
C {lab_pin.sym} 3240 -980 0 1 {name=l75 lab=BIAS_OK}
C {lab_pin.sym} 3240 -1010 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -1010 0 0 {name=MBIASBN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -1040 0 1 {name=l77 lab=BIAS_OK}
C {lab_pin.sym} 3460 -1010 0 0 {name=l78 lab=BIAS_B}
C {lab_pin.sym} 3500 -980 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3500 -1010 0 1 {name=l80 lab=VSS}
T {Tap select: VTAP_HI while READY is low, VTAP_LO once it is high, for 0.051 VA of hysteresis} -640 -790 0 0 0.22 0.22 {}
T {Transmission gates, 0.5 um long to keep the off switch leakage far below the tap currents} -640 -768 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -620 0 0 {name=MHIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -650 0 1 {name=l81 lab=TAP}
C {lab_pin.sym} -620 -620 0 0 {name=l82 lab=RDY_N}
C {lab_pin.sym} -580 -590 0 1 {name=l83 lab=VTAP_HI}
C {lab_pin.sym} -580 -620 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -620 0 0 {name=MHIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -650 0 1 {name=l85 lab=VTAP_HI}
C {lab_pin.sym} -360 -620 0 0 {name=l86 lab=RDY}
C {lab_pin.sym} -320 -590 0 1 {name=l87 lab=TAP}
C {lab_pin.sym} -320 -620 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -620 0 0 {name=MLON l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -650 0 1 {name=l89 lab=TAP}
C {lab_pin.sym} -100 -620 0 0 {name=l90 lab=RDY}
C {lab_pin.sym} -60 -590 0 1 {name=l91 lab=VTAP_LO}
C {lab_pin.sym} -60 -620 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -620 0 0 {name=MLOP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -650 0 1 {name=l93 lab=VTAP_LO}
C {lab_pin.sym} 160 -620 0 0 {name=l94 lab=RDY_N}
C {lab_pin.sym} 200 -590 0 1 {name=l95 lab=TAP}
C {lab_pin.sym} 200 -620 0 1 {name=l96 lab=VDD}
T {READY gate: RDY_B is low only with EN, the comparator, the bias check, the supply check and VDET above the floor} 460 -790 0 0 0.22 0.22 {}
T {MFLOOR 0.15 x 10 um against MWEAK: READY needs VDET above about one NMOS threshold} 460 -768 0 0 0.22 0.22 {}
T {MWEAK 0.3 x 20 um on PG, about 20 nA. At 1 x 20 um RDY_B sat near 0.2 V at fast, 0.67 V, and READY bounced at release} 460 -746 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -620 0 0 {name=MREN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -650 0 1 {name=l97 lab=RDY_B}
C {lab_pin.sym} 480 -620 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 520 -590 0 1 {name=l99 lab=rdy_s1}
C {lab_pin.sym} 520 -620 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -620 0 0 {name=MRCMP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -650 0 1 {name=l101 lab=rdy_s1}
C {lab_pin.sym} 740 -620 0 0 {name=l102 lab=CMP_OK}
C {lab_pin.sym} 780 -590 0 1 {name=l103 lab=rdy_s2}
C {lab_pin.sym} 780 -620 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -620 0 0 {name=MRBIAS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -650 0 1 {name=l105 lab=rdy_s2}
C {lab_pin.sym} 1000 -620 0 0 {name=l106 lab=BIAS_OK}
C {lab_pin.sym} 1040 -590 0 1 {name=l107 lab=rdy_s3}
C {lab_pin.sym} 1040 -620 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -620 0 0 {name=MFLOOR l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -650 0 1 {name=l109 lab=rdy_s4}
C {lab_pin.sym} 1260 -620 0 0 {name=l110 lab=VDET}
C {lab_pin.sym} 1300 -590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1300 -620 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=MPEN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 480 -450 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 520 -420 0 1 {name=l115 lab=RDY_B}
C {lab_pin.sym} 520 -450 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -450 0 0 {name=MPCMP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 740 -450 0 0 {name=l118 lab=CMP_OK}
C {lab_pin.sym} 780 -420 0 1 {name=l119 lab=RDY_B}
C {lab_pin.sym} 780 -450 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -450 0 0 {name=MPBIAS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -480 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1000 -450 0 0 {name=l122 lab=BIAS_OK}
C {lab_pin.sym} 1040 -420 0 1 {name=l123 lab=RDY_B}
C {lab_pin.sym} 1040 -450 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -450 0 0 {name=MWEAK l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -480 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1260 -450 0 0 {name=l126 lab=PG}
C {lab_pin.sym} 1300 -420 0 1 {name=l127 lab=RDY_B}
C {lab_pin.sym} 1300 -450 0 1 {name=l128 lab=VDD}
T {READY buffers, output stage sized for the 50 fF pin load} 1560 -790 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -620 0 0 {name=MRDYAP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -650 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 -620 0 0 {name=l130 lab=RDY_B}
C {lab_pin.sym} 1620 -590 0 1 {name=l131 lab=RDY}
C {lab_pin.sym} 1620 -620 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -620 0 0 {name=MRDYAN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -650 0 1 {name=l133 lab=RDY}
C {lab_pin.sym} 1840 -620 0 0 {name=l134 lab=RDY_B}
C {lab_pin.sym} 1880 -590 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1880 -620 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -620 0 0 {name=MRDYBP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -650 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2100 -620 0 0 {name=l138 lab=RDY}
C {lab_pin.sym} 2140 -590 0 1 {name=l139 lab=RDY_N}
C {lab_pin.sym} 2140 -620 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -620 0 0 {name=MRDYBN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -650 0 1 {name=l141 lab=RDY_N}
C {lab_pin.sym} 2360 -620 0 0 {name=l142 lab=RDY}
C {lab_pin.sym} 2400 -590 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2400 -620 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=MOUTP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 -450 0 0 {name=l146 lab=RDY_N}
C {lab_pin.sym} 1620 -420 0 1 {name=l147 lab=READY}
C {lab_pin.sym} 1620 -450 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -450 0 0 {name=MOUTN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -480 0 1 {name=l149 lab=READY}
C {lab_pin.sym} 1840 -450 0 0 {name=l150 lab=RDY_N}
C {lab_pin.sym} 1880 -420 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1880 -450 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -450 0 0 {name=MENIP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -480 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2100 -450 0 0 {name=l154 lab=EN}
C {lab_pin.sym} 2140 -420 0 1 {name=l155 lab=EN_B}
C {lab_pin.sym} 2140 -450 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -450 0 0 {name=MENIN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 1 {name=l157 lab=EN_B}
C {lab_pin.sym} 2360 -450 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 2400 -420 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2400 -450 0 1 {name=l160 lab=VSS}
T {INJ = EN and not READY and not INJ_OFF, HOLD = INJ} 2660 -790 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -620 0 0 {name=MNOR1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -650 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2680 -620 0 0 {name=l162 lab=INJ_OFF}
C {lab_pin.sym} 2720 -590 0 1 {name=l163 lab=inj_s1}
C {lab_pin.sym} 2720 -620 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -620 0 0 {name=MNOR2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -650 0 1 {name=l165 lab=inj_s1}
C {lab_pin.sym} 2940 -620 0 0 {name=l166 lab=EN_B}
C {lab_pin.sym} 2980 -590 0 1 {name=l167 lab=inj_s2}
C {lab_pin.sym} 2980 -620 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -620 0 0 {name=MNOR3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -650 0 1 {name=l169 lab=inj_s2}
C {lab_pin.sym} 3200 -620 0 0 {name=l170 lab=RDY}
C {lab_pin.sym} 3240 -590 0 1 {name=l171 lab=INJ}
C {lab_pin.sym} 3240 -620 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -620 0 0 {name=MNOR4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -650 0 1 {name=l173 lab=INJ}
C {lab_pin.sym} 3460 -620 0 0 {name=l174 lab=INJ_OFF}
C {lab_pin.sym} 3500 -590 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 3500 -620 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -450 0 0 {name=MNOR5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 1 {name=l177 lab=INJ}
C {lab_pin.sym} 2680 -450 0 0 {name=l178 lab=EN_B}
C {lab_pin.sym} 2720 -420 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2720 -450 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -450 0 0 {name=MNOR6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -480 0 1 {name=l181 lab=INJ}
C {lab_pin.sym} 2940 -450 0 0 {name=l182 lab=RDY}
C {lab_pin.sym} 2980 -420 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2980 -450 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -450 0 0 {name=MHOLDAP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -480 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 3200 -450 0 0 {name=l186 lab=INJ}
C {lab_pin.sym} 3240 -420 0 1 {name=l187 lab=INJ_B}
C {lab_pin.sym} 3240 -450 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -450 0 0 {name=MHOLDAN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -480 0 1 {name=l189 lab=INJ_B}
C {lab_pin.sym} 3460 -450 0 0 {name=l190 lab=INJ}
C {lab_pin.sym} 3500 -420 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3500 -450 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -280 0 0 {name=MHOLDBP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -310 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 2680 -280 0 0 {name=l194 lab=INJ_B}
C {lab_pin.sym} 2720 -250 0 1 {name=l195 lab=HOLD}
C {lab_pin.sym} 2720 -280 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -280 0 0 {name=MHOLDBN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -310 0 1 {name=l197 lab=HOLD}
C {lab_pin.sym} 2940 -280 0 0 {name=l198 lab=INJ_B}
C {lab_pin.sym} 2980 -250 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2980 -280 0 1 {name=l200 lab=VSS}
T {MINJ 0.3 x 16 um at VGS = VDD: 2.0 uA to 3.0 uA from PG at every corner, with PG anywhere from 0.5 V to VDD} -640 -230 0 0 0.22 0.22 {}
T {MSKEW2 to MSKEW0: three 0.15 x 40 um in series, each with a plain name so that a bench can probe it, 0.11 uA to 0.18 uA at the working VB, 33 mV to 53 mV across R2B in the start direction} -640 -208 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -60 0 0 {name=MINJ l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -90 0 1 {name=l201 lab=PG}
C {lab_pin.sym} -620 -60 0 0 {name=l202 lab=INJ}
C {lab_pin.sym} -580 -30 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} -580 -60 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -60 0 0 {name=MSKEW2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -90 0 1 {name=l205 lab=VB}
C {lab_pin.sym} -360 -60 0 0 {name=l206 lab=INJ}
C {lab_pin.sym} -320 -30 0 1 {name=l207 lab=skew_1}
C {lab_pin.sym} -320 -60 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -60 0 0 {name=MSKEW1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -90 0 1 {name=l904 lab=skew_1}
C {lab_pin.sym} -260 -60 0 0 {name=l905 lab=INJ}
C {lab_pin.sym} -220 -30 0 1 {name=l906 lab=skew_0}
C {lab_pin.sym} -220 -60 0 1 {name=l907 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -60 0 0 {name=MSKEW0 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -90 0 1 {name=l908 lab=skew_0}
C {lab_pin.sym} -160 -60 0 0 {name=l909 lab=INJ}
C {lab_pin.sym} -120 -30 0 1 {name=l910 lab=VSS}
C {lab_pin.sym} -120 -60 0 1 {name=l911 lab=VSS}
T {Kickback loads: CTAP 10 x 10 um (about 150 fF) and CVDET 6 x 6 um (about 55 fF) absorb the gate charge} 460 -230 0 0 0.22 0.22 {}
T {that MTAP and MDET throw onto the resistor taps at a comparator edge. With 13 fF on TAP the transient} 460 -208 0 0 0.22 0.22 {}
T {solver stopped at that edge at slow. CVDET with R3D is a time constant near 50 ns.} 460 -186 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 500 -60 0 0 {name=CTAP model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l209 lab=TAP}
C {lab_pin.sym} 500 -30 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 -60 0 0 {name=CVDET model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -90 0 1 {name=l211 lab=VDET}
C {lab_pin.sym} 760 -30 0 1 {name=l212 lab=VSS}
C {iopin.sym} -900 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -1280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -1260 0 0 {name=p3 lab=EN}
C {iopin.sym} -900 -1240 0 0 {name=p4 lab=INJ_OFF}
C {iopin.sym} -900 -1220 0 0 {name=p5 lab=VDET}
C {iopin.sym} -900 -1200 0 0 {name=p6 lab=VTAP_HI}
C {iopin.sym} -900 -1180 0 0 {name=p7 lab=VTAP_LO}
C {iopin.sym} -900 -1160 0 0 {name=p8 lab=VB}
C {iopin.sym} -900 -1140 0 0 {name=p9 lab=PG}
C {iopin.sym} -900 -1120 0 0 {name=p10 lab=HOLD}
C {iopin.sym} -900 -1100 0 0 {name=p11 lab=READY}
T {Supply check: READY also needs VDD above 1.2 VA, with VA raised by the injector (about 0.84 V typical, 0.93 V slow)} -640 640 0 0 0.22 0.22 {}
T {Below that the amplifier cannot hold the loop, and on a slow ramp the core collapsed after each release and the injector fired again} -640 662 0 0 0.22 0.22 {}
T {SUPTAP = 10/16 VDD against VTAP_HI = 0.75 VA, with VTAP_HI on the input side so an unbiased check reads not OK} -640 684 0 0 0.22 0.22 {}
T {RDIV 16 x (0.5 x 160 um) rppd, about 1.3 MOhm: 0.9 uA at 1.2 V, switched off with EN} -640 706 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=MDIVEN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 770 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} -620 800 0 0 {name=l302 lab=EN_B}
C {lab_pin.sym} -580 830 0 1 {name=l303 lab=DIV_TOP}
C {lab_pin.sym} -580 800 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/rppd.sym} -340 800 0 0 {name=RDIV_TOP[5:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 770 0 0 {name=l305 lab=DIV_TOP,div_top[4:0]}
C {lab_pin.sym} -340 830 0 0 {name=l306 lab=div_top[4:0],SUPTAP}
C {sg13g2_pr/rppd.sym} -80 800 0 0 {name=RDIV_BOT[9:0] w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 770 0 0 {name=l307 lab=SUPTAP,div_bot[8:0]}
C {lab_pin.sym} -80 830 0 0 {name=l308 lab=div_bot[8:0],VSS}
T {MSTAIL 1 x 10 um on PG like MTAIL. Pair 4 x 2 um: offset of a few mV is small against the 0.15 V margin at slow} 180 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 800 0 0 {name=MSTAIL l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 160 800 0 0 {name=l310 lab=PG}
C {lab_pin.sym} 200 830 0 1 {name=l311 lab=STAIL}
C {lab_pin.sym} 200 800 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MSIN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l313 lab=STAIL}
C {lab_pin.sym} 420 800 0 0 {name=l314 lab=VTAP_HI}
C {lab_pin.sym} 460 830 0 1 {name=l315 lab=SUP1}
C {lab_pin.sym} 460 800 0 1 {name=l316 lab=STAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MSREF l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l317 lab=STAIL}
C {lab_pin.sym} 680 800 0 0 {name=l318 lab=SUPTAP}
C {lab_pin.sym} 720 830 0 1 {name=l319 lab=SMIR}
C {lab_pin.sym} 720 800 0 1 {name=l320 lab=STAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MSMIR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l321 lab=SMIR}
C {lab_pin.sym} 940 800 0 0 {name=l322 lab=SMIR}
C {lab_pin.sym} 980 830 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 980 800 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 800 0 0 {name=MSMIRO l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 770 0 1 {name=l325 lab=SUP1}
C {lab_pin.sym} 1200 800 0 0 {name=l326 lab=SMIR}
C {lab_pin.sym} 1240 830 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1240 800 0 1 {name=l328 lab=VSS}
T {Second stage as in the level comparator. MPU_SUP 0.15 x 40 um holds SUP_OUT high (not OK) until the check is biased} 1560 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MSGAIN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l329 lab=SUP_OUT}
C {lab_pin.sym} 1540 800 0 0 {name=l330 lab=SUP1}
C {lab_pin.sym} 1580 830 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1580 800 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MSSRC l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 1800 800 0 0 {name=l334 lab=PG}
C {lab_pin.sym} 1840 830 0 1 {name=l335 lab=SUP_OUT}
C {lab_pin.sym} 1840 800 0 1 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=MPU_SUP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 2060 800 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 2100 830 0 1 {name=l339 lab=SUP_OUT}
C {lab_pin.sym} 2100 800 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=MSUPAP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 2320 800 0 0 {name=l342 lab=SUP_OUT}
C {lab_pin.sym} 2360 830 0 1 {name=l343 lab=SUP_OK}
C {lab_pin.sym} 2360 800 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 960 0 0 {name=MSUPAN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 930 0 1 {name=l345 lab=SUP_OK}
C {lab_pin.sym} 2320 960 0 0 {name=l346 lab=SUP_OUT}
C {lab_pin.sym} 2360 990 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2360 960 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 800 0 0 {name=MRSUP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 770 0 1 {name=l357 lab=rdy_s3}
C {lab_pin.sym} 2840 800 0 0 {name=l358 lab=SUP_OK}
C {lab_pin.sym} 2880 830 0 1 {name=l359 lab=rdy_s4}
C {lab_pin.sym} 2880 800 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 960 0 0 {name=MPSUP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 930 0 1 {name=l361 lab=sup_pu}
C {lab_pin.sym} 2840 960 0 0 {name=l362 lab=SUP_OK}
C {lab_pin.sym} 2880 990 0 1 {name=l363 lab=RDY_B}
C {lab_pin.sym} 2880 960 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 960 0 0 {name=MPSUPEN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 930 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 3100 960 0 0 {name=l402 lab=RDY}
C {lab_pin.sym} 3140 990 0 1 {name=l403 lab=sup_pu}
C {lab_pin.sym} 3140 960 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 800 0 0 {name=MRSUPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 770 0 1 {name=l405 lab=rdy_s3}
C {lab_pin.sym} 3100 800 0 0 {name=l406 lab=RDY}
C {lab_pin.sym} 3140 830 0 1 {name=l407 lab=rdy_s4}
C {lab_pin.sym} 3140 800 0 1 {name=l408 lab=VSS}
T {MRSUPB, MPSUPEN: once READY is high the supply check is out of the gate, so the bias step at release cannot bounce READY} 2860 640 0 0 0.22 0.22 {}
