v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guevolt rectifier} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -500 0 0 0 {name=p0 lab=LA}
C {iopin.sym} -500 40 0 0 {name=p1 lab=LB}
C {opin.sym} -500 80 0 0 {name=p2 lab=VRECT}
C {iopin.sym} -500 120 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -500 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {0.15 V drop at 1.4 mA peak, 0.32 pF gate} 60 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M2 w=600u l=0.4u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VRECT}
T {0.18 V drop at 1.3 mA peak, 0.7 pF gate} 60 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CP1 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l9 sig_type=std_logic lab=LB}
C {lab_pin.sym} 0 390 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {16 x 6.25 pF pump, 92 pF resonates the coil; a MIM may not exceed 5625 um2} 60 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=CP2 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l11 sig_type=std_logic lab=LB}
C {lab_pin.sym} 0 570 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CP3 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l13 sig_type=std_logic lab=LB}
C {lab_pin.sym} 0 750 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CP4 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l15 sig_type=std_logic lab=LB}
C {lab_pin.sym} 0 930 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MSN1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l17 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=LA}
C {lab_pin.sym} 440 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {strong pull-down, trip near 0.6 V} 480 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 180 0 0 {name=MSP1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l21 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 400 180 0 0 {name=l22 sig_type=std_logic lab=LA}
C {lab_pin.sym} 440 150 0 1 {name=l23 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 180 0 1 {name=l24 sig_type=std_logic lab=VDRV}
T {weak pull-up} 480 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 360 0 0 {name=MSN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 400 360 0 0 {name=l26 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 440 390 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 540 0 0 {name=MSP2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 400 540 0 0 {name=l30 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 440 510 0 1 {name=l31 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 540 0 1 {name=l32 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 720 0 0 {name=MNA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l33 sig_type=std_logic lab=OND}
C {lab_pin.sym} 400 720 0 0 {name=l34 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 750 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 720 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NOR pair, one gate of dead time} 480 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MNA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l37 sig_type=std_logic lab=OND}
C {lab_pin.sym} 400 900 0 0 {name=l38 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 440 930 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1080 0 0 {name=MPA1 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1110 0 1 {name=l41 sig_type=std_logic lab=NA}
C {lab_pin.sym} 400 1080 0 0 {name=l42 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 1050 0 1 {name=l43 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 1080 0 1 {name=l44 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1260 0 0 {name=MPA2 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l45 sig_type=std_logic lab=OND}
C {lab_pin.sym} 400 1260 0 0 {name=l46 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 440 1230 0 1 {name=l47 sig_type=std_logic lab=NA}
C {lab_pin.sym} 440 1260 0 1 {name=l48 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MNB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l49 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 820 720 0 0 {name=l50 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 860 750 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MNB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l53 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 820 900 0 0 {name=l54 sig_type=std_logic lab=OND}
C {lab_pin.sym} 860 930 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 900 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1080 0 0 {name=MPB1 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1110 0 1 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 1080 0 0 {name=l58 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 860 1050 0 1 {name=l59 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 860 1080 0 1 {name=l60 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1260 0 0 {name=MPB2 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l61 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 820 1260 0 0 {name=l62 sig_type=std_logic lab=OND}
C {lab_pin.sym} 860 1230 0 1 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 860 1260 0 1 {name=l64 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=SW12 w=60u l=0.45u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l65 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=OND}
C {lab_pin.sym} 860 30 0 1 {name=l67 sig_type=std_logic lab=G1}
C {lab_pin.sym} 860 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {60 um: holds G1 at VL1 against M1 drain coupling with 0.8 V of drive at VRECT 1.47 V, ss, -40 C} 900 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=SW11 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 1 {name=l69 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 180 0 0 {name=l70 sig_type=std_logic lab=OFFD}
C {lab_pin.sym} 860 210 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 180 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {G1 to VSS in 1 ns} 900 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 840 360 0 0 {name=CS1 w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 330 0 0 {name=l73 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 840 390 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {3.75 pF, ten times the M1 gate} 900 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 840 540 0 0 {name=R1 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l75 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 840 570 0 0 {name=l76 sig_type=std_logic lab=VL1}
T {250 kOhm, refills CS1} 900 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MR1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l77 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 1240 0 0 0 {name=l78 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 1280 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {replica, clamps VL1 near VTH} 1320 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=MSN3 w=0.5u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l81 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1240 180 0 0 {name=l82 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1280 210 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {weak pull-down} 1320 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 360 0 0 {name=MSP3 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l85 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1240 360 0 0 {name=l86 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1280 330 0 1 {name=l87 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 360 0 1 {name=l88 sig_type=std_logic lab=VDRV}
T {strong pull-up, trip near VRECT - 0.8 V} 1320 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 540 0 0 {name=MSN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 1 {name=l89 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1240 540 0 0 {name=l90 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1280 570 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 540 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 720 0 0 {name=MSP4 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l93 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1240 720 0 0 {name=l94 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1280 690 0 1 {name=l95 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 720 0 1 {name=l96 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=MNC1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l97 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 1240 900 0 0 {name=l98 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1280 930 0 1 {name=l99 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1280 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NAND pair, one gate of dead time} 1320 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1080 0 0 {name=MNC2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l101 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1240 1080 0 0 {name=l102 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 1280 1110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1080 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1260 0 0 {name=MPC1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l105 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 1240 1260 0 0 {name=l106 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1280 1230 0 1 {name=l107 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 1260 0 1 {name=l108 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1260 0 0 {name=MPC2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l109 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 1660 1260 0 0 {name=l110 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 1700 1230 0 1 {name=l111 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1700 1260 0 1 {name=l112 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 720 0 0 {name=MND1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l113 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 1660 720 0 0 {name=l114 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1700 750 0 1 {name=l115 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1700 720 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MND2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l117 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1660 900 0 0 {name=l118 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 1700 930 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 900 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1080 0 0 {name=MPD1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l121 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 1660 1080 0 0 {name=l122 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1700 1050 0 1 {name=l123 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1700 1080 0 1 {name=l124 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1080 0 0 {name=MPD2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l125 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 2080 1080 0 0 {name=l126 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 2120 1050 0 1 {name=l127 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 1080 0 1 {name=l128 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=SW22 w=80u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l129 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 1660 0 0 0 {name=l130 sig_type=std_logic lab=PONG}
C {lab_pin.sym} 1700 -30 0 1 {name=l131 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1700 0 0 1 {name=l132 sig_type=std_logic lab=VDRV}
T {80 um: passes VL2 with 0.75 V of drive at VRECT 1.47 V, ss, -40 C} 1740 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 180 0 0 {name=SW21 w=20u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l133 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1660 180 0 0 {name=l134 sig_type=std_logic lab=POFFG}
C {lab_pin.sym} 1700 150 0 1 {name=l135 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1700 180 0 1 {name=l136 sig_type=std_logic lab=VDRV}
T {G2 to VDRV in 1 ns} 1740 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1680 360 0 0 {name=CS2 w=70u l=70u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 330 0 0 {name=l137 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 1680 390 0 0 {name=l138 sig_type=std_logic lab=VDRV}
T {7.35 pF, ten times the M2 gate} 1740 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 1680 540 0 0 {name=R2 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 510 0 0 {name=l139 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 1680 570 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {250 kOhm, drains CS2} 1740 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MR2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l141 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 2080 0 0 0 {name=l142 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 2120 -30 0 1 {name=l143 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 0 0 1 {name=l144 sig_type=std_logic lab=VDRV}
T {replica, clamps VL2 near VDRV - |VTH|} 2160 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -880 360 0 0 {name=CP5 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -880 330 0 0 {name=lcp5a sig_type=std_logic lab=LB}
C {lab_pin.sym} -880 390 0 0 {name=lcp5b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -760 360 0 0 {name=CP6 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -760 330 0 0 {name=lcp6a sig_type=std_logic lab=LB}
C {lab_pin.sym} -760 390 0 0 {name=lcp6b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -640 360 0 0 {name=CP7 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -640 330 0 0 {name=lcp7a sig_type=std_logic lab=LB}
C {lab_pin.sym} -640 390 0 0 {name=lcp7b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -880 540 0 0 {name=CP8 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -880 510 0 0 {name=lcp8a sig_type=std_logic lab=LB}
C {lab_pin.sym} -880 570 0 0 {name=lcp8b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -760 540 0 0 {name=CP9 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -760 510 0 0 {name=lcp9a sig_type=std_logic lab=LB}
C {lab_pin.sym} -760 570 0 0 {name=lcp9b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -640 540 0 0 {name=CP10 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -640 510 0 0 {name=lcp10a sig_type=std_logic lab=LB}
C {lab_pin.sym} -640 570 0 0 {name=lcp10b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -880 720 0 0 {name=CP11 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -880 690 0 0 {name=lcp11a sig_type=std_logic lab=LB}
C {lab_pin.sym} -880 750 0 0 {name=lcp11b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -760 720 0 0 {name=CP12 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -760 690 0 0 {name=lcp12a sig_type=std_logic lab=LB}
C {lab_pin.sym} -760 750 0 0 {name=lcp12b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -640 720 0 0 {name=CP13 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -640 690 0 0 {name=lcp13a sig_type=std_logic lab=LB}
C {lab_pin.sym} -640 750 0 0 {name=lcp13b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -880 900 0 0 {name=CP14 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -880 870 0 0 {name=lcp14a sig_type=std_logic lab=LB}
C {lab_pin.sym} -880 930 0 0 {name=lcp14b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -760 900 0 0 {name=CP15 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -760 870 0 0 {name=lcp15a sig_type=std_logic lab=LB}
C {lab_pin.sym} -760 930 0 0 {name=lcp15b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -640 900 0 0 {name=CP16 w=64.55u l=64.55u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -640 870 0 0 {name=lcp16a sig_type=std_logic lab=LB}
C {lab_pin.sym} -640 930 0 0 {name=lcp16b sig_type=std_logic lab=VSS}
