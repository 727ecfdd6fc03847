v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guevolt power-good detector} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -500 0 0 0 {name=p0 lab=VRECT}
C {ipin.sym} -500 40 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -500 80 0 0 {name=p2 lab=VREF}
C {iopin.sym} -500 120 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -500 160 0 0 {name=p4 lab=VROK}
C {opin.sym} -500 200 0 0 {name=p5 lab=PG}
C {iopin.sym} -500 240 0 0 {name=p6 lab=VSS}
T {bias from IBPG} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VRECT}
T {diode for two 0.47 uA bias units} 60 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MT1 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VRECT}
T {tail 2.4 uA at VRECT 1.4 V in three units} 60 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MT2 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MT3 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CB w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l17 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 0 750 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
T {IBIAS follows VRECT in a 0.8 V/us fall} 60 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MS w=7.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l19 sig_type=std_logic lab=good}
C {lab_pin.sym} -20 900 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 900 0 1 {name=l22 sig_type=std_logic lab=VRECT}
T {second stage load, 2.5 uA at VRECT 1.4 V, small drain} 60 890 0 0 0.2 0.2 {layer=4}
T {comparator} 480 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP1 w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l23 sig_type=std_logic lab=diode}
C {lab_pin.sym} 500 0 0 0 {name=l24 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 540 -30 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l26 sig_type=std_logic lab=tail}
T {160 um2, 0.35 mV sigma each} 580 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 180 0 0 {name=MP2 w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l27 sig_type=std_logic lab=first}
C {lab_pin.sym} 500 180 0 0 {name=l28 sig_type=std_logic lab=out_tap}
C {lab_pin.sym} 540 150 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 180 0 1 {name=l30 sig_type=std_logic lab=tail}
T {matched to MP1, body on tail} 580 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 360 0 0 {name=MN1 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l31 sig_type=std_logic lab=src1}
C {lab_pin.sym} 500 360 0 0 {name=l32 sig_type=std_logic lab=diode}
C {lab_pin.sym} 540 330 0 1 {name=l33 sig_type=std_logic lab=diode}
C {lab_pin.sym} 540 360 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {wide and short, weak inversion for headroom} 580 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 540 0 0 {name=MN2 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l35 sig_type=std_logic lab=src2}
C {lab_pin.sym} 500 540 0 0 {name=l36 sig_type=std_logic lab=diode}
C {lab_pin.sym} 540 510 0 1 {name=l37 sig_type=std_logic lab=first}
C {lab_pin.sym} 540 540 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {matched to MN1} 580 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 520 720 0 0 {name=RS1 w=1u l=35u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l39 sig_type=std_logic lab=src1}
C {lab_pin.sym} 520 750 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {50 kOhm, 70 mV cuts the load offset by 3} 580 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 520 900 0 0 {name=RS2 w=1u l=35u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l41 sig_type=std_logic lab=src2}
C {lab_pin.sym} 520 930 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {matched to RS1} 580 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 520 1080 0 0 {name=RF w=0.5u l=170u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 520 1050 0 0 {name=l43 sig_type=std_logic lab=first}
C {lab_pin.sym} 520 1110 0 0 {name=l44 sig_type=std_logic lab=trip_level}
T {500 kOhm to the trip level, gain near 20 and a faster first node} 580 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1260 0 0 {name=MCL w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l45 sig_type=std_logic lab=first}
C {lab_pin.sym} 500 1260 0 0 {name=l46 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 1230 0 1 {name=l47 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 540 1260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {holds first near 0.5 V while VOUT is high} 580 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MN3 w=4.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1440 0 0 {name=l50 sig_type=std_logic lab=first}
C {lab_pin.sym} 540 1410 0 1 {name=l51 sig_type=std_logic lab=casc}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MC3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1830 0 1 {name=l151 sig_type=std_logic lab=casc}
C {lab_pin.sym} 500 1800 0 0 {name=l152 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 540 1770 0 1 {name=l153 sig_type=std_logic lab=good}
C {lab_pin.sym} 540 1800 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {trips with first at trip_level} 580 1430 0 0 0.2 0.2 {layer=4}
T {output on VOUT} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MQ1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l53 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1020 0 0 0 {name=l54 sig_type=std_logic lab=good}
C {lab_pin.sym} 1060 -30 0 1 {name=l55 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1060 0 0 1 {name=l56 sig_type=std_logic lab=VOUT}
T {NAND of good and VROK, MQ1 wide for a fast fall at ss -40 C} 1100 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 180 0 0 {name=MQ2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l57 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1020 180 0 0 {name=l58 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 1060 150 0 1 {name=l59 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1060 180 0 1 {name=l60 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 360 0 0 {name=MQ3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l61 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} 1020 360 0 0 {name=l62 sig_type=std_logic lab=good}
C {lab_pin.sym} 1060 330 0 1 {name=l63 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1060 360 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 540 0 0 {name=MQ4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 540 0 0 {name=l66 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 1060 510 0 1 {name=l67 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} 1060 540 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MI1 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 720 0 0 {name=l70 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1060 690 0 1 {name=l71 sig_type=std_logic lab=pg_supply}
C {lab_pin.sym} 1060 720 0 1 {name=l72 sig_type=std_logic lab=VOUT}
T {lv inverter, weaker than MK} 1100 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MI2 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 900 0 0 {name=l74 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1060 870 0 1 {name=l75 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1040 1080 0 0 {name=RK w=0.5u l=2500u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1040 1050 0 0 {name=l77 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1040 1110 0 0 {name=l78 sig_type=std_logic lab=kill}
T {8 MOhm, PG held low by default} 1100 1070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1260 0 0 {name=MK1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l79 sig_type=std_logic lab=kill_stack}
C {lab_pin.sym} 1020 1260 0 0 {name=l80 sig_type=std_logic lab=good}
C {lab_pin.sym} 1060 1230 0 1 {name=l81 sig_type=std_logic lab=kill}
C {lab_pin.sym} 1060 1260 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {released only by a decision} 1100 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=MK2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1440 0 0 {name=l84 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 1060 1410 0 1 {name=l85 sig_type=std_logic lab=kill_stack}
C {lab_pin.sym} 1060 1440 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {and VROK} 1100 1430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1620 0 0 {name=MK w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1620 0 0 {name=l88 sig_type=std_logic lab=kill}
C {lab_pin.sym} 1060 1590 0 1 {name=l89 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 1620 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {PG to VSS while the rails come up} 1100 1610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l91 sig_type=std_logic lab=top}
C {lab_pin.sym} 1020 1800 0 0 {name=l92 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 1060 1770 0 1 {name=l93 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1060 1800 0 1 {name=l94 sig_type=std_logic lab=VOUT}
T {shorts RH while PG is high} 1100 1790 0 0 0.2 0.2 {layer=4}
T {VOUT divider, 8 units of 425 kOhm} 2040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2080 0 0 0 {name=RH w=1u l=61u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l95 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2080 30 0 0 {name=l96 sig_type=std_logic lab=top}
T {hysteresis, 0.203 unit: 8.203 units rising, 8 falling} 2140 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 180 0 0 {name=RV1 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 2080 210 0 0 {name=l98 sig_type=std_logic lab=out7}
T {identical units} 2140 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 360 0 0 {name=RV2 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l99 sig_type=std_logic lab=out7}
C {lab_pin.sym} 2080 390 0 0 {name=l100 sig_type=std_logic lab=out6}
C {sg13g2_pr/rhigh.sym} 2080 540 0 0 {name=RV3 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 510 0 0 {name=l101 sig_type=std_logic lab=out6}
C {lab_pin.sym} 2080 570 0 0 {name=l102 sig_type=std_logic lab=out5}
C {sg13g2_pr/rhigh.sym} 2080 720 0 0 {name=RV4 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 690 0 0 {name=l103 sig_type=std_logic lab=out5}
C {lab_pin.sym} 2080 750 0 0 {name=l104 sig_type=std_logic lab=out4}
C {sg13g2_pr/rhigh.sym} 2080 900 0 0 {name=RV5 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 870 0 0 {name=l105 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2080 930 0 0 {name=l106 sig_type=std_logic lab=out3}
C {sg13g2_pr/rhigh.sym} 2080 1080 0 0 {name=RV6 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 1050 0 0 {name=l107 sig_type=std_logic lab=out3}
C {lab_pin.sym} 2080 1110 0 0 {name=l108 sig_type=std_logic lab=out2}
C {sg13g2_pr/rhigh.sym} 2080 1260 0 0 {name=RV7 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 1230 0 0 {name=l109 sig_type=std_logic lab=out2}
C {lab_pin.sym} 2080 1290 0 0 {name=l110 sig_type=std_logic lab=out_tap}
C {sg13g2_pr/rhigh.sym} 2080 1440 0 0 {name=RV8 w=1u l=300u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 1410 0 0 {name=l111 sig_type=std_logic lab=out_tap}
C {lab_pin.sym} 2080 1470 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {out_tap one unit from VSS} 2140 1430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2080 1620 0 0 {name=CFF w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 1590 0 0 {name=l113 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2080 1650 0 0 {name=l114 sig_type=std_logic lab=out_tap}
T {a little above 1:7 with CFB, leads the comparator delay} 2140 1610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2080 1800 0 0 {name=CFB w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 1770 0 0 {name=l115 sig_type=std_logic lab=out_tap}
C {lab_pin.sym} 2080 1830 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {swamps the gate and resistor loads} 2140 1790 0 0 0.2 0.2 {layer=4}
T {VREF divider} 3080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3120 0 0 0 {name=RR1 w=1u l=651.15u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l117 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3120 30 0 0 {name=l118 sig_type=std_logic lab=ref_tap}
T {ref_tap 0.1398 V, 0.5 uA from VREF} 3180 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 3120 180 0 0 {name=RR2 w=1u l=197.85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 3120 150 0 0 {name=l119 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 3120 210 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3120 360 0 0 {name=CREF w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3120 330 0 0 {name=l121 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 3120 390 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {3.7 pF, holds ref_tap while the tail moves} 3180 350 0 0 0.2 0.2 {layer=4}
T {wire loads} 3600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3640 0 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 -30 0 0 {name=l123 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3640 30 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 180 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 150 0 0 {name=l125 sig_type=std_logic lab=diode}
C {lab_pin.sym} 3640 210 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 360 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 330 0 0 {name=l127 sig_type=std_logic lab=first}
C {lab_pin.sym} 3640 390 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 540 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 510 0 0 {name=l129 sig_type=std_logic lab=good}
C {lab_pin.sym} 3640 570 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 720 0 0 {name=CW5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 690 0 0 {name=l131 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 3640 750 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 900 0 0 {name=CW6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 870 0 0 {name=l133 sig_type=std_logic lab=kill}
C {lab_pin.sym} 3640 930 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 1080 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1050 0 0 {name=l135 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3640 1110 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 1260 0 0 {name=CW8 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1230 0 0 {name=l137 sig_type=std_logic lab=out_tap}
C {lab_pin.sym} 3640 1290 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 1440 0 0 {name=CW9 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1410 0 0 {name=l139 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 3640 1470 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3640 1620 0 0 {name=CW10 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1590 0 0 {name=l141 sig_type=std_logic lab=top}
C {lab_pin.sym} 3640 1650 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1980 0 0 {name=MQ5 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 1 {name=l143 sig_type=std_logic lab=pg_supply}
C {lab_pin.sym} 1020 1980 0 0 {name=l144 sig_type=std_logic lab=kill}
C {lab_pin.sym} 1060 1950 0 1 {name=l145 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1060 1980 0 1 {name=l146 sig_type=std_logic lab=VOUT}
T {inverter supply off until kill falls, so MI1 never fights MK} 1100 1970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 3640 1800 0 0 {name=CW11 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1770 0 0 {name=l147 sig_type=std_logic lab=pg_supply}
C {lab_pin.sym} 3640 1830 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {cascode on VRECT, keeps good off the Miller load of first and works with VOUT at 0 V} 580 1790 0 0 0.2 0.2 {layer=4}
T {slope path, armed while PG is high} 480 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1980 0 0 {name=MZ w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 0 1 {name=l201 sig_type=std_logic lab=slope}
C {lab_pin.sym} 500 1980 0 0 {name=l202 sig_type=std_logic lab=pg_bar}
C {lab_pin.sym} 540 1950 0 1 {name=l203 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 1980 0 1 {name=l204 sig_type=std_logic lab=VOUT}
T {2 um: off while PG is low, so a rising VOUT cannot bring PG forward; the fall delay with it is 8 to 19 ns} 580 1970 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 2160 0 0 {name=CZ w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=l205 sig_type=std_logic lab=slope}
C {lab_pin.sym} 520 2190 0 0 {name=l206 sig_type=std_logic lab=diode}
T {150 fF, a falling VOUT pulled from the load mirror cancels most of the first-stage lag} 580 2150 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 3640 1980 0 0 {name=CW12 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 1950 0 0 {name=l213 sig_type=std_logic lab=slope}
C {lab_pin.sym} 3640 2010 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {trip level} 480 2260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2340 0 0 {name=MSR w=1.875u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l215 sig_type=std_logic lab=trip_level}
C {lab_pin.sym} 500 2340 0 0 {name=l216 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 2310 0 1 {name=l217 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 540 2340 0 1 {name=l218 sig_type=std_logic lab=VRECT}
T {a quarter of MS} 580 2330 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2520 0 0 {name=MN3R w=1.125u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l219 sig_type=std_logic lab=trip_level}
C {lab_pin.sym} 500 2520 0 0 {name=l220 sig_type=std_logic lab=trip_level}
C {lab_pin.sym} 540 2550 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2520 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {a quarter of MN3, so trip_level is first's level at the trip for any bias current, corner and VRECT} 580 2510 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 3640 2160 0 0 {name=CW13 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 3640 2130 0 0 {name=l223 sig_type=std_logic lab=trip_level}
C {lab_pin.sym} 3640 2190 0 0 {name=l224 sig_type=std_logic lab=VSS}
