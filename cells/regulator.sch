v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guevolt regulator} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -500 0 0 0 {name=p0 lab=VRECT}
C {opin.sym} -500 40 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -500 80 0 0 {name=p2 lab=VFB}
C {ipin.sym} -500 120 0 0 {name=p3 lab=VREF}
C {iopin.sym} -500 160 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -500 200 0 0 {name=p5 lab=START}
C {iopin.sym} -500 240 0 0 {name=p6 lab=VSS}
T {bias mirror, 1 uA units} 0 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VRECT}
T {takes the 1 uA bias, gate of every PMOS source} 60 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MB1 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VRECT}
T {tail 0.5 uA, pair in weak inversion} 60 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MB2 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MB3 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=VRECT}
T {0.5 uA into the sink reference} 60 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MB4 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=THROTTLE_TAIL}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=VRECT}
T {0.5 uA throttle tail} 60 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN0 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sink reference} 60 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MBLEED w=10u l=4u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 1080 0 0 {name=l26 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 1110 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {5 uA bleed, keeps the gate pole up at no load} 60 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MFLOOR w=5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l29 sig_type=std_logic lab=DRIVE_SOURCE}
C {lab_pin.sym} -20 1260 0 0 {name=l30 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 1290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {1.25 uA driver floor, the gate floor plus 0.25 uA} 60 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MGF w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l33 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1470 0 1 {name=l35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 1440 0 1 {name=l36 sig_type=std_logic lab=VRECT}
T {1 uA gate floor, driver gm up at no load} 60 1430 0 0 0.2 0.2 {layer=4}
T {error amplifier} 520 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP1 w=10u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l38 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 30 0 1 {name=l39 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 540 0 0 1 {name=l40 sig_type=std_logic lab=TAIL}
T {40 um2, reference side, into the cascode source for headroom} 580 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 180 0 0 {name=MP2 w=10u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 180 0 0 {name=l42 sig_type=std_logic lab=FB}
C {lab_pin.sym} 540 210 0 1 {name=l43 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 540 180 0 1 {name=l44 sig_type=std_logic lab=TAIL}
T {40 um2, sense side} 580 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=MX1 w=20u l=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l45 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 500 360 0 0 {name=l46 sig_type=std_logic lab=HELPER_BIAS}
C {lab_pin.sym} 540 390 0 1 {name=l47 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 540 360 0 1 {name=l48 sig_type=std_logic lab=VRECT}
T {2.5 uA a side for the cascode gm, 400 um2 in strong inversion} 580 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 540 0 0 {name=MX2 w=20u l=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l49 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 500 540 0 0 {name=l50 sig_type=std_logic lab=HELPER_BIAS}
C {lab_pin.sym} 540 570 0 1 {name=l51 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 540 540 0 1 {name=l52 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=MN1 w=6u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l53 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 500 720 0 0 {name=l54 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 540 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {180 um2 mirror in strong inversion, low gm against the pair} 580 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MN2 w=6u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l57 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 500 900 0 0 {name=l58 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 540 930 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {180 um2 mirror} 580 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 1080 0 0 {name=CC w=51.6u l=51.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1050 0 0 {name=l61 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 520 1110 0 0 {name=l62 sig_type=std_logic lab=VFB}
T {4 pF indirect compensation into the cascode source} 580 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 1260 0 0 {name=CA w=73u l=73u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l63 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 520 1290 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {8 pF, inner loop crossover below the gate pole} 580 1250 0 0 0.2 0.2 {layer=4}
T {sense divider, ABBA} 1040 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RA1 w=1u l=200u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l65 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1040 30 0 0 {name=l66 sig_type=std_logic lab=FA}
T {upper leg, 2 x 200 um2} 1100 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 1040 180 0 0 {name=RB1 w=1u l=200u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=l67 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1040 210 0 0 {name=l68 sig_type=std_logic lab=FC}
T {lower leg, 2 x 200 um2} 1100 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 1040 360 0 0 {name=RB2 w=1u l=200u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l69 sig_type=std_logic lab=FC}
C {lab_pin.sym} 1040 390 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1040 540 0 0 {name=RA2 w=1u l=200u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 510 0 0 {name=l71 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1040 570 0 0 {name=l72 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CFF w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l73 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1040 750 0 0 {name=l74 sig_type=std_logic lab=FB}
T {0.25 pF, FB follows VOUT for the clamp} 1100 710 0 0 0.2 0.2 {layer=4}
T {driver and pass} 1560 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MD w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l75 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1540 0 0 0 {name=l76 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 1580 30 0 1 {name=l77 sig_type=std_logic lab=DRIVER_DEGENERATION}
C {lab_pin.sym} 1580 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {driver, 7.7 uA at 200 uA load} 1620 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 1560 180 0 0 {name=RD w=1u l=14u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1560 150 0 0 {name=l79 sig_type=std_logic lab=DRIVER_DEGENERATION}
C {lab_pin.sym} 1560 210 0 0 {name=l80 sig_type=std_logic lab=DRIVE_SOURCE}
T {20 kOhm, flattens the driver gm over load} 1620 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 360 0 0 {name=MPD w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l81 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1540 360 0 0 {name=l82 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1580 390 0 1 {name=l83 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1580 360 0 1 {name=l84 sig_type=std_logic lab=VRECT}
T {pass mirror diode} 1620 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 540 0 0 {name=MPASS w=30u l=0.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l85 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1540 540 0 0 {name=l86 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1580 570 0 1 {name=l87 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1580 540 0 1 {name=l88 sig_type=std_logic lab=VRECT}
T {pass, 30 x the diode, 0.35 V dropout at 200 uA} 1620 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 720 0 0 {name=MLIMIT w=100u l=2u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l89 sig_type=std_logic lab=DRIVE_SOURCE}
C {lab_pin.sym} 1540 720 0 0 {name=l90 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 1580 750 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 720 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {driver current limit, 100 x the throttle current} 1620 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=MLD w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l93 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 1540 900 0 0 {name=l94 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 1580 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {throttle current in} 1620 890 0 0 0.2 0.2 {layer=4}
T {throttle} 2080 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MT1 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l97 sig_type=std_logic lab=THROTTLE_TAIL}
C {lab_pin.sym} 2060 0 0 0 {name=l98 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 30 0 1 {name=l99 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 2100 0 0 1 {name=l100 sig_type=std_logic lab=THROTTLE_TAIL}
T {takes the tail above VRECT 1.3 V} 2140 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 180 0 0 {name=MT2 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=l101 sig_type=std_logic lab=THROTTLE_TAIL}
C {lab_pin.sym} 2060 180 0 0 {name=l102 sig_type=std_logic lab=RAIL_SENSE}
C {lab_pin.sym} 2100 210 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 180 0 1 {name=l104 sig_type=std_logic lab=THROTTLE_TAIL}
T {takes the tail below VRECT 1.3 V} 2140 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 360 0 0 {name=RT1 w=0.5u l=700u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l105 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2080 390 0 0 {name=l106 sig_type=std_logic lab=T1}
T {7 over 6, balance at VRECT 1.3 V} 2140 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 540 0 0 {name=RT2 w=0.5u l=700u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 510 0 0 {name=l107 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2080 570 0 0 {name=l108 sig_type=std_logic lab=RAIL_SENSE}
T {split, a single 1400 um bar stalls the slow_cold operating point} 2140 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 720 0 0 {name=RU1 w=0.5u l=600u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 690 0 0 {name=l109 sig_type=std_logic lab=RAIL_SENSE}
C {lab_pin.sym} 2080 750 0 0 {name=l110 sig_type=std_logic lab=U1}
C {sg13g2_pr/rhigh.sym} 2080 900 0 0 {name=RU2 w=0.5u l=600u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 870 0 0 {name=l111 sig_type=std_logic lab=U1}
C {lab_pin.sym} 2080 930 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {overshoot clamp} 2600 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MHT w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l113 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2580 0 0 0 {name=l114 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2620 30 0 1 {name=l115 sig_type=std_logic lab=HIGH_TAIL}
C {lab_pin.sym} 2620 0 0 1 {name=l116 sig_type=std_logic lab=VRECT}
T {1.5 uA} 2660 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 180 0 0 {name=MHA w=12u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 1 {name=l117 sig_type=std_logic lab=HIGH_TAIL}
C {lab_pin.sym} 2580 180 0 0 {name=l118 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2620 210 0 1 {name=l119 sig_type=std_logic lab=HIGH_DIODE}
C {lab_pin.sym} 2620 180 0 1 {name=l120 sig_type=std_logic lab=HIGH_TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 360 0 0 {name=MHB w=12u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l121 sig_type=std_logic lab=HIGH_TAIL}
C {lab_pin.sym} 2580 360 0 0 {name=l122 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2620 390 0 1 {name=l123 sig_type=std_logic lab=HIGH_TRIP}
C {lab_pin.sym} 2620 360 0 1 {name=l124 sig_type=std_logic lab=HIGH_TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 540 0 0 {name=MHN0 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 510 0 1 {name=l125 sig_type=std_logic lab=HIGH_DIODE}
C {lab_pin.sym} 2580 540 0 0 {name=l126 sig_type=std_logic lab=HIGH_DIODE}
C {lab_pin.sym} 2620 570 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 540 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1.35:1 mirror sets the trip about 35 mV above regulation at VOUT} 2660 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 720 0 0 {name=MHN1 w=2.7u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l129 sig_type=std_logic lab=HIGH_TRIP}
C {lab_pin.sym} 2580 720 0 0 {name=l130 sig_type=std_logic lab=HIGH_DIODE}
C {lab_pin.sym} 2620 750 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 720 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 900 0 0 {name=MH2N w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l133 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 2580 900 0 0 {name=l134 sig_type=std_logic lab=HIGH_TRIP}
C {lab_pin.sym} 2620 930 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1080 0 0 {name=MH2P w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=l137 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2580 1080 0 0 {name=l138 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2620 1110 0 1 {name=l139 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 2620 1080 0 1 {name=l140 sig_type=std_logic lab=VRECT}
T {0.25 uA, no current while idle} 2660 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1260 0 0 {name=MH3S w=32u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 1 {name=l141 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2580 1260 0 0 {name=l142 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2620 1290 0 1 {name=l143 sig_type=std_logic lab=CLAMP_SOURCE}
C {lab_pin.sym} 2620 1260 0 1 {name=l144 sig_type=std_logic lab=VRECT}
T {8 uA into the clamp gate} 2660 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1440 0 0 {name=MH3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1410 0 1 {name=l145 sig_type=std_logic lab=CLAMP_SOURCE}
C {lab_pin.sym} 2580 1440 0 0 {name=l146 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 2620 1470 0 1 {name=l147 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2620 1440 0 1 {name=l148 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1620 0 0 {name=MCD w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1590 0 1 {name=l149 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2580 1620 0 0 {name=l150 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2620 1650 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1620 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1800 0 0 {name=MCLAMP w=30u l=0.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l153 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2580 1800 0 0 {name=l154 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2620 1830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {30 x 8 uA from VOUT} 2660 1790 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1980 0 0 {name=MSINK w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1950 0 1 {name=l157 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 2580 1980 0 0 {name=l158 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2620 2010 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1980 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {pulls the driver down while clamping} 2660 1970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2160 0 0 {name=MCR w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2130 0 1 {name=l273 sig_type=std_logic lab=CLAMP_G}
C {lab_pin.sym} 2580 2160 0 0 {name=l274 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 2620 2190 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2160 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {empties the clamp gate once the trip clears, the diode alone takes tens of us} 2660 2150 0 0 0.2 0.2 {layer=4}
T {start boost} 3120 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=MLT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l161 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3100 0 0 0 {name=l162 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3140 30 0 1 {name=l163 sig_type=std_logic lab=LOW_TAIL}
C {lab_pin.sym} 3140 0 0 1 {name=l164 sig_type=std_logic lab=VRECT}
T {1 uA} 3180 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 180 0 0 {name=MLA w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 150 0 1 {name=l165 sig_type=std_logic lab=LOW_TAIL}
C {lab_pin.sym} 3100 180 0 0 {name=l166 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3140 210 0 1 {name=l167 sig_type=std_logic lab=LOW_DIODE}
C {lab_pin.sym} 3140 180 0 1 {name=l168 sig_type=std_logic lab=LOW_TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 360 0 0 {name=MLB w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 330 0 1 {name=l169 sig_type=std_logic lab=LOW_TAIL}
C {lab_pin.sym} 3100 360 0 0 {name=l170 sig_type=std_logic lab=FB}
C {lab_pin.sym} 3140 390 0 1 {name=l171 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 3140 360 0 1 {name=l172 sig_type=std_logic lab=LOW_TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 540 0 0 {name=MLN0 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 510 0 1 {name=l173 sig_type=std_logic lab=LOW_DIODE}
C {lab_pin.sym} 3100 540 0 0 {name=l174 sig_type=std_logic lab=LOW_DIODE}
C {lab_pin.sym} 3140 570 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 540 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {3:2 mirror sets the trip about 30 mV below regulation} 3180 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 720 0 0 {name=MLN1 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 690 0 1 {name=l177 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 3100 720 0 0 {name=l178 sig_type=std_logic lab=LOW_DIODE}
C {lab_pin.sym} 3140 750 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 720 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 900 0 0 {name=MLN2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 870 0 1 {name=l181 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 3100 900 0 0 {name=l182 sig_type=std_logic lab=LOW_DIODE}
C {lab_pin.sym} 3140 930 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 900 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1080 0 0 {name=MBS w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1050 0 1 {name=l185 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3100 1080 0 0 {name=l186 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 3140 1110 0 1 {name=l187 sig_type=std_logic lab=BOOST_ENABLE}
C {lab_pin.sym} 3140 1080 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1260 0 0 {name=MBE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1230 0 1 {name=l189 sig_type=std_logic lab=BOOST_ENABLE}
C {lab_pin.sym} 3100 1260 0 0 {name=l190 sig_type=std_logic lab=START}
C {lab_pin.sym} 3140 1290 0 1 {name=l191 sig_type=std_logic lab=BOOST_LIMIT}
C {lab_pin.sym} 3140 1260 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {no boost while START is low} 3180 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1440 0 0 {name=MBL w=6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1410 0 1 {name=l193 sig_type=std_logic lab=BOOST_LIMIT}
C {lab_pin.sym} 3100 1440 0 0 {name=l194 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3140 1470 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 1440 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {3 uA, VOUT ramp near 1 V/us through CC} 3180 1430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1620 0 0 {name=MBD w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1590 0 1 {name=l197 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3100 1620 0 0 {name=l198 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3140 1650 0 1 {name=l199 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3140 1620 0 1 {name=l200 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1800 0 0 {name=MBM w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1770 0 1 {name=l201 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3100 1800 0 0 {name=l202 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3140 1830 0 1 {name=l203 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 3140 1800 0 1 {name=l204 sig_type=std_logic lab=VRECT}
T {start} 3640 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 0 0 0 {name=MSP w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l205 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3620 0 0 0 {name=l206 sig_type=std_logic lab=START}
C {lab_pin.sym} 3660 30 0 1 {name=l207 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 3660 0 0 1 {name=l208 sig_type=std_logic lab=VRECT}
T {inverter} 3700 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 180 0 0 {name=MSN w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 150 0 1 {name=l209 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 3620 180 0 0 {name=l210 sig_type=std_logic lab=START}
C {lab_pin.sym} 3660 210 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 180 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 360 0 0 {name=MOFF w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 330 0 1 {name=l213 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 3620 360 0 0 {name=l214 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 3660 390 0 1 {name=l215 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3660 360 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {holds the amplifier output at the driver threshold} 3700 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 540 0 0 {name=MPRE w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 510 0 1 {name=l217 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3620 540 0 0 {name=l218 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3660 570 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 540 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 720 0 0 {name=MGATE w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 690 0 1 {name=l221 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3620 720 0 0 {name=l222 sig_type=std_logic lab=START}
C {lab_pin.sym} 3660 750 0 1 {name=l223 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3660 720 0 1 {name=l224 sig_type=std_logic lab=VRECT}
T {holds the pass off} 3700 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 900 0 0 {name=MHOLD w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 870 0 1 {name=l225 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 3620 900 0 0 {name=l226 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 3660 930 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 900 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {holds VOUT at VSS while the pass is off} 3700 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1080 0 0 {name=MCP w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1050 0 1 {name=l277 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 3620 1080 0 0 {name=l278 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 3660 1110 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 1080 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {holds CC's lower plate while the pass is off, a dumped VOUT would kick it below VSS and cut the start ramp's feedback} 3700 1070 0 0 0.2 0.2 {layer=4}
T {wire loads} 4160 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 4160 0 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 -30 0 0 {name=l229 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 4160 30 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 180 0 0 {name=CW2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 150 0 0 {name=l231 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 4160 210 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 360 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 330 0 0 {name=l233 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 4160 390 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 540 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 510 0 0 {name=l235 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 4160 570 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 720 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 690 0 0 {name=l237 sig_type=std_logic lab=FB}
C {lab_pin.sym} 4160 750 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 900 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 870 0 0 {name=l239 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4160 930 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1080 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1050 0 0 {name=l241 sig_type=std_logic lab=DRIVE_SOURCE}
C {lab_pin.sym} 4160 1110 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1260 0 0 {name=CW8 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1230 0 0 {name=l243 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 4160 1290 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1440 0 0 {name=CW9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1410 0 0 {name=l245 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 4160 1470 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1620 0 0 {name=CW10 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1590 0 0 {name=l247 sig_type=std_logic lab=RAIL_SENSE}
C {lab_pin.sym} 4160 1650 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1800 0 0 {name=CW11 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1770 0 0 {name=l249 sig_type=std_logic lab=HIGH_TRIP}
C {lab_pin.sym} 4160 1830 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 1980 0 0 {name=CW12 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4160 1950 0 0 {name=l251 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 4160 2010 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MC1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l253 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 500 1440 0 0 {name=l254 sig_type=std_logic lab=CASCODE_BIAS}
C {lab_pin.sym} 540 1470 0 1 {name=l255 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 540 1440 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {cascode, weak inversion, its gm carries the compensation current} 580 1430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1620 0 0 {name=MBC w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l257 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 500 1620 0 0 {name=l258 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 1650 0 1 {name=l259 sig_type=std_logic lab=CASCODE_BIAS}
C {lab_pin.sym} 540 1620 0 1 {name=l260 sig_type=std_logic lab=VRECT}
T {0.5 uA for the cascode bias} 580 1610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MNC w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l261 sig_type=std_logic lab=CASCODE_BIAS}
C {lab_pin.sym} 500 1800 0 0 {name=l262 sig_type=std_logic lab=CASCODE_BIAS}
C {lab_pin.sym} 540 1830 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {cascode bias, keeps MN1 out of triode} 580 1790 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1980 0 0 {name=MXD w=4u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l265 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 500 1980 0 0 {name=l266 sig_type=std_logic lab=HELPER_BIAS}
C {lab_pin.sym} 540 2010 0 1 {name=l267 sig_type=std_logic lab=HELPER_BIAS}
C {lab_pin.sym} 540 1980 0 1 {name=l268 sig_type=std_logic lab=VRECT}
T {helper diode, one fifth of MX1} 580 1970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2160 0 0 {name=MXS w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l269 sig_type=std_logic lab=HELPER_BIAS}
C {lab_pin.sym} 500 2160 0 0 {name=l270 sig_type=std_logic lab=CASCODE_BIAS}
C {lab_pin.sym} 540 2190 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2160 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {0.5 uA into the helper diode} 580 2150 0 0 0.2 0.2 {layer=4}
T {undershoot path} 4680 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 0 0 0 {name=MUS w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 1 {name=l273 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 4660 0 0 0 {name=l274 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 4700 30 0 1 {name=l275 sig_type=std_logic lab=UNDERSHOOT_ENABLE}
C {lab_pin.sym} 4700 0 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {pulls the pass gate while VOUT is low, small to keep LOW_TRIP fast} 4740 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 180 0 0 {name=MUE w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 150 0 1 {name=l277 sig_type=std_logic lab=UNDERSHOOT_ENABLE}
C {lab_pin.sym} 4660 180 0 0 {name=l278 sig_type=std_logic lab=START}
C {lab_pin.sym} 4700 210 0 1 {name=l279 sig_type=std_logic lab=UNDERSHOOT_LIMIT}
C {lab_pin.sym} 4700 180 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {no pull against MGATE while START is low} 4740 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 360 0 0 {name=MUL w=32u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 330 0 1 {name=l281 sig_type=std_logic lab=UNDERSHOOT_LIMIT}
C {lab_pin.sym} 4660 360 0 0 {name=l282 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 4700 390 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 360 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {32 x the throttle current, 16 uA split between the gate and the handover} 4740 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 4680 540 0 0 {name=CW13 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4680 510 0 0 {name=l285 sig_type=std_logic lab=UNDERSHOOT_LIMIT}
C {lab_pin.sym} 4680 570 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 720 0 0 {name=MUH w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 690 0 1 {name=l287 sig_type=std_logic lab=HANDOVER}
C {lab_pin.sym} 4660 720 0 0 {name=l288 sig_type=std_logic lab=LOW_TRIP}
C {lab_pin.sym} 4700 750 0 1 {name=l289 sig_type=std_logic lab=UNDERSHOOT_ENABLE}
C {lab_pin.sym} 4700 720 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {same as MUS, so AMP_OUT gets a copy of the gate pull} 4740 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 900 0 0 {name=MUD w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 870 0 1 {name=l291 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4660 900 0 0 {name=l292 sig_type=std_logic lab=HANDOVER}
C {lab_pin.sym} 4700 930 0 1 {name=l293 sig_type=std_logic lab=HANDOVER}
C {lab_pin.sym} 4700 900 0 1 {name=l294 sig_type=std_logic lab=VRECT}
T {handover diode, under 1.2 V at 8 uA} 4740 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 1080 0 0 {name=MUM w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 1050 0 1 {name=l295 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4660 1080 0 0 {name=l296 sig_type=std_logic lab=HANDOVER}
C {lab_pin.sym} 4700 1110 0 1 {name=l297 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 4700 1080 0 1 {name=l298 sig_type=std_logic lab=VRECT}
T {twice the diode, wide to stay saturated 0.6 V under VRECT} 4740 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 4680 1260 0 0 {name=CTRIP w=11.6u l=11.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4680 1230 0 0 {name=l299 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 4680 1290 0 0 {name=l300 sig_type=std_logic lab=LOW_DIODE}
T {0.2 pF, a fast fall starves the trip mirror so the comparator decides early} 4740 1250 0 0 0.2 0.2 {layer=4}
