v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guevolt bias and flags} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -500 0 0 0 {name=p0 lab=VRECT}
C {ipin.sym} -500 40 0 0 {name=p1 lab=EN}
C {ipin.sym} -500 80 0 0 {name=p2 lab=VREF}
C {iopin.sym} -500 120 0 0 {name=p3 lab=IBREG}
C {iopin.sym} -500 160 0 0 {name=p4 lab=IBPG}
C {opin.sym} -500 200 0 0 {name=p5 lab=START}
C {opin.sym} -500 240 0 0 {name=p6 lab=VROK}
C {iopin.sym} -500 280 0 0 {name=p7 lab=VSS}
T {beta multiplier, 0.47 uA a branch} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VRECT}
T {weak inversion, VSG 0.75 V at ss -40 C} 60 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MP2 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VRECT}
T {matched to MP1} 60 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MN1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit, 47 nA a square} 60 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MN2a w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K = 8, one of eight units} 60 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MN2b w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN2c w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MN2d w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1080 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1110 0 1 {name=l27 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 1080 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MN2e w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1260 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1290 0 1 {name=l31 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 1260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MN2f w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1440 0 0 {name=l34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1470 0 1 {name=l35 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 1440 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1620 0 0 {name=MN2g w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1620 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1650 0 1 {name=l39 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 1620 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MN2h w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l41 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1800 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1830 0 1 {name=l43 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 1800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=R1 w=0.5u l=45u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l45 sig_type=std_logic lab=degen}
C {lab_pin.sym} 520 30 0 0 {name=l46 sig_type=std_logic lab=degen_switch}
T {146 kOhm, n VT ln 8 / 0.47 uA} 580 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 180 0 0 {name=MSW1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l47 sig_type=std_logic lab=degen_switch}
C {lab_pin.sym} 500 180 0 0 {name=l48 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 210 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 180 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {EN low opens the loop, 2 kOhm} 580 170 0 0 0.2 0.2 {layer=4}
T {start-up} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MSP w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l51 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1020 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=l53 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1060 0 0 1 {name=l54 sig_type=std_logic lab=VRECT}
T {weak pull-up, about 30 nA} 1100 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 180 0 0 {name=MSD w=80u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l55 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1020 180 0 0 {name=l56 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1060 210 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 180 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {loop running pulls startup low, eight times the pull-up at VRECT 3 V} 1100 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 360 0 0 {name=MSU w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l59 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 360 0 0 {name=l60 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1060 390 0 1 {name=l61 sig_type=std_logic lab=startup_source}
C {lab_pin.sym} 1060 360 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {weak kick, avoids tail overshoot} 1100 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 540 0 0 {name=MSW2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l63 sig_type=std_logic lab=startup_source}
C {lab_pin.sym} 1020 540 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 570 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 540 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=MHP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 720 0 0 {name=l68 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 690 0 1 {name=l69 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1060 720 0 1 {name=l70 sig_type=std_logic lab=VRECT}
T {47 nA, hold released about 5 us after start-up or VREF} 1100 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 0 {name=MHN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l71 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 900 0 0 {name=l72 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1060 930 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 900 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {clears hold while the loop is off} 1100 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1040 1080 0 0 {name=CH w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1050 0 0 {name=l75 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1040 1110 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {0.34 pF, flags held off until both VREF taps settle} 1100 1070 0 0 0.2 0.2 {layer=4}
T {unit outputs, 0.94 uA each} 1520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MOR1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l77 sig_type=std_logic lab=IBREG}
C {lab_pin.sym} 1540 0 0 0 {name=l78 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {2 units of MN1} 1620 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 180 0 0 {name=MOR2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l81 sig_type=std_logic lab=IBREG}
C {lab_pin.sym} 1540 180 0 0 {name=l82 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 210 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 180 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 360 0 0 {name=MOP1 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l85 sig_type=std_logic lab=IBPG}
C {lab_pin.sym} 1540 360 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 390 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 360 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {2 units of MN1} 1620 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 540 0 0 {name=MOP2 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l89 sig_type=std_logic lab=IBPG}
C {lab_pin.sym} 1540 540 0 0 {name=l90 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 570 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 540 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {VRECT divider, 55 units of 240 kOhm in three parts} 2040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2080 0 0 0 {name=RDT w=0.5u l=3525u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l10001 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2080 30 0 0 {name=l10002 sig_type=std_logic lab=tap_uv}
T {47 units in one: tap_uv at VRECT 1.031 V} 2140 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 180 0 0 {name=RDM w=0.5u l=225u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l10003 sig_type=std_logic lab=tap_uv}
C {lab_pin.sym} 2080 210 0 0 {name=l10004 sig_type=std_logic lab=tap_start}
T {3 units} 2140 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2080 360 0 0 {name=RDB w=0.5u l=375u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l10005 sig_type=std_logic lab=tap_start}
C {lab_pin.sym} 2080 390 0 0 {name=l10006 sig_type=std_logic lab=div_bottom}
T {5 units: tap_start at VRECT 1.65 V} 2140 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 0 0 0 {name=MSW3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 1 {name=l203 sig_type=std_logic lab=div_bottom}
C {lab_pin.sym} 4660 0 0 0 {name=l204 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4700 30 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 0 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {divider off with EN} 4740 -10 0 0 0.2 0.2 {layer=4}
T {VREF divider, 12 units in two parts} 5160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 5200 0 0 0 {name=RRT w=0.5u l=675u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l10007 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 5200 30 0 0 {name=l10008 sig_type=std_logic lab=tap_ref}
T {9 units: tap_ref 0.15 V, 0.21 uA from VREF} 5260 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 5200 180 0 0 {name=RRB w=0.5u l=225u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 5200 150 0 0 {name=l10009 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 5200 210 0 0 {name=l10010 sig_type=std_logic lab=VSS}
T {3 units} 5260 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 5720 180 0 0 {name=CREF w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5720 150 0 0 {name=l231 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 5720 210 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {holds tap_ref against gate kicks} 5780 170 0 0 0.2 0.2 {layer=4}
T {undervoltage comparator} 6200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 0 0 0 {name=MTU w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 30 0 1 {name=l233 sig_type=std_logic lab=uv_tail}
C {lab_pin.sym} 6220 0 0 0 {name=l234 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 6260 -30 0 1 {name=l235 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 6260 0 0 1 {name=l236 sig_type=std_logic lab=VRECT}
T {two branches, 0.94 uA, for speed near 1 V} 6300 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 180 0 0 {name=MU1 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 210 0 1 {name=l237 sig_type=std_logic lab=uv_diode}
C {lab_pin.sym} 6220 180 0 0 {name=l238 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 6260 150 0 1 {name=l239 sig_type=std_logic lab=uv_tail}
C {lab_pin.sym} 6260 180 0 1 {name=l240 sig_type=std_logic lab=uv_tail}
T {80 um2, weak inversion, inputs at 0.15 V} 6300 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 360 0 0 {name=MU2 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 390 0 1 {name=l241 sig_type=std_logic lab=uv_out}
C {lab_pin.sym} 6220 360 0 0 {name=l242 sig_type=std_logic lab=tap_uv}
C {lab_pin.sym} 6260 330 0 1 {name=l243 sig_type=std_logic lab=uv_tail}
C {lab_pin.sym} 6260 360 0 1 {name=l244 sig_type=std_logic lab=uv_tail}
T {matched to MU1, body on tail} 6300 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 540 0 0 {name=MU3 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 510 0 1 {name=l245 sig_type=std_logic lab=uv_diode}
C {lab_pin.sym} 6220 540 0 0 {name=l246 sig_type=std_logic lab=uv_diode}
C {lab_pin.sym} 6260 570 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 540 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 720 0 0 {name=MU4 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 um2 load, about 17 mV sigma at VRECT} 6300 530 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 6260 690 0 1 {name=l249 sig_type=std_logic lab=uv_out}
C {lab_pin.sym} 6220 720 0 0 {name=l250 sig_type=std_logic lab=uv_diode}
C {lab_pin.sym} 6260 750 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 720 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {uv_out high when VRECT is low} 6300 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 900 0 0 {name=MU5 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 870 0 1 {name=l253 sig_type=std_logic lab=uv_good}
C {lab_pin.sym} 6220 900 0 0 {name=l254 sig_type=std_logic lab=uv_out}
C {lab_pin.sym} 6260 930 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 900 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {same density as MU3, trips at balance} 6300 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 1080 0 0 {name=MU6 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 1110 0 1 {name=l257 sig_type=std_logic lab=uv_good}
C {lab_pin.sym} 6220 1080 0 0 {name=l258 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 6260 1050 0 1 {name=l259 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 6260 1080 0 1 {name=l260 sig_type=std_logic lab=VRECT}
T {0.47 uA load} 6300 1070 0 0 0.2 0.2 {layer=4}
T {start comparator} 6720 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6760 0 0 0 {name=MTS w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 30 0 1 {name=l261 sig_type=std_logic lab=start_tail}
C {lab_pin.sym} 6740 0 0 0 {name=l262 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 6780 -30 0 1 {name=l263 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 6780 0 0 1 {name=l264 sig_type=std_logic lab=VRECT}
T {half a branch, 0.23 uA} 6820 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6760 180 0 0 {name=MS1 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 210 0 1 {name=l265 sig_type=std_logic lab=start_diode}
C {lab_pin.sym} 6740 180 0 0 {name=l266 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 6780 150 0 1 {name=l267 sig_type=std_logic lab=start_tail}
C {lab_pin.sym} 6780 180 0 1 {name=l268 sig_type=std_logic lab=start_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 6760 360 0 0 {name=MS2 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 390 0 1 {name=l269 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 6740 360 0 0 {name=l270 sig_type=std_logic lab=tap_start}
C {lab_pin.sym} 6780 330 0 1 {name=l271 sig_type=std_logic lab=start_tail}
C {lab_pin.sym} 6780 360 0 1 {name=l272 sig_type=std_logic lab=start_tail}
T {matched to MS1} 6820 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 540 0 0 {name=MS3 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 510 0 1 {name=l273 sig_type=std_logic lab=start_diode}
C {lab_pin.sym} 6740 540 0 0 {name=l274 sig_type=std_logic lab=start_diode}
C {lab_pin.sym} 6780 570 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6780 540 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 720 0 0 {name=MS4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 690 0 1 {name=l277 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 6740 720 0 0 {name=l278 sig_type=std_logic lab=start_diode}
C {lab_pin.sym} 6780 750 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6780 720 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 900 0 0 {name=MS5 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 870 0 1 {name=l281 sig_type=std_logic lab=start_over}
C {lab_pin.sym} 6740 900 0 0 {name=l282 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 6780 930 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6780 900 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {start_over high above 1.65 V} 6820 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 6760 1080 0 0 {name=MS6 w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 1110 0 1 {name=l285 sig_type=std_logic lab=start_over}
C {lab_pin.sym} 6740 1080 0 0 {name=l286 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 6780 1050 0 1 {name=l287 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 6780 1080 0 1 {name=l288 sig_type=std_logic lab=VRECT}
T {undervoltage flag} 7240 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 7280 0 0 0 {name=RUV w=0.5u l=1250u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 7280 -30 0 0 {name=l289 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 7280 30 0 0 {name=l290 sig_type=std_logic lab=uv_bar}
T {4 MOhm, uv_bar high without bias} 7340 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 180 0 0 {name=MUV w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 150 0 1 {name=l291 sig_type=std_logic lab=uv_bar}
C {lab_pin.sym} 7260 180 0 0 {name=l292 sig_type=std_logic lab=uv_good}
C {lab_pin.sym} 7300 210 0 1 {name=l293 sig_type=std_logic lab=uv_stack1}
C {lab_pin.sym} 7300 180 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {pull-down needs a good decision,} 7340 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 360 0 0 {name=MUE w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 330 0 1 {name=l295 sig_type=std_logic lab=uv_stack1}
C {lab_pin.sym} 7260 360 0 0 {name=l296 sig_type=std_logic lab=EN}
C {lab_pin.sym} 7300 390 0 1 {name=l297 sig_type=std_logic lab=uv_stack2}
C {lab_pin.sym} 7300 360 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {EN high,} 7340 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 540 0 0 {name=MUB w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 510 0 1 {name=l299 sig_type=std_logic lab=uv_stack2}
C {lab_pin.sym} 7260 540 0 0 {name=l300 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 7300 570 0 1 {name=l301 sig_type=std_logic lab=uv_stack3}
C {lab_pin.sym} 7300 540 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {a running bias (4 units, 1.9 uA)} 7340 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 720 0 0 {name=MUH w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 690 0 1 {name=l303 sig_type=std_logic lab=uv_stack3}
C {lab_pin.sym} 7260 720 0 0 {name=l304 sig_type=std_logic lab=hold}
C {lab_pin.sym} 7300 750 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7300 720 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {and the hold released} 7340 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 900 0 0 {name=MVP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 930 0 1 {name=l307 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 7260 900 0 0 {name=l308 sig_type=std_logic lab=uv_bar}
C {lab_pin.sym} 7300 870 0 1 {name=l309 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 7300 900 0 1 {name=l310 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 1080 0 0 {name=MVN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 1050 0 1 {name=l311 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 7260 1080 0 0 {name=l312 sig_type=std_logic lab=uv_bar}
C {lab_pin.sym} 7300 1110 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7300 1080 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {start latch, reset by VROK} 7760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 0 0 0 {name=MLA w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 30 0 1 {name=l315 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 7780 0 0 0 {name=l316 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 7820 -30 0 1 {name=l317 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 7820 0 0 1 {name=l318 sig_type=std_logic lab=VRECT}
T {reset} 7860 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 180 0 0 {name=MLB w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 210 0 1 {name=l319 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 7780 180 0 0 {name=l320 sig_type=std_logic lab=START}
C {lab_pin.sym} 7820 150 0 1 {name=l321 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 7820 180 0 1 {name=l322 sig_type=std_logic lab=VRECT}
T {weak keeper, MLD overrides it} 7860 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 360 0 0 {name=MLC w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 330 0 1 {name=l323 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 7780 360 0 0 {name=l324 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 7820 390 0 1 {name=l325 sig_type=std_logic lab=latch_stack}
C {lab_pin.sym} 7820 360 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 540 0 0 {name=MLD w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 510 0 1 {name=l327 sig_type=std_logic lab=latch_stack}
C {lab_pin.sym} 7780 540 0 0 {name=l328 sig_type=std_logic lab=start_over}
C {lab_pin.sym} 7820 570 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 540 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {set} 7860 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 720 0 0 {name=MLE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 690 0 1 {name=l331 sig_type=std_logic lab=latch_stack}
C {lab_pin.sym} 7780 720 0 0 {name=l332 sig_type=std_logic lab=START}
C {lab_pin.sym} 7820 750 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 720 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {hold} 7860 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 900 0 0 {name=MLP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 930 0 1 {name=l335 sig_type=std_logic lab=START}
C {lab_pin.sym} 7780 900 0 0 {name=l336 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 7820 870 0 1 {name=l337 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 7820 900 0 1 {name=l338 sig_type=std_logic lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 1080 0 0 {name=MLN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 1050 0 1 {name=l339 sig_type=std_logic lab=START}
C {lab_pin.sym} 7780 1080 0 0 {name=l340 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 7820 1110 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 1080 0 1 {name=l342 sig_type=std_logic lab=VSS}
T {wire loads} 8280 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 8320 0 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 -30 0 0 {name=l343 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 8320 30 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 180 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 150 0 0 {name=l345 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 8320 210 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 360 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 330 0 0 {name=l347 sig_type=std_logic lab=startup}
C {lab_pin.sym} 8320 390 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 540 0 0 {name=CW4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 510 0 0 {name=l349 sig_type=std_logic lab=hold}
C {lab_pin.sym} 8320 570 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 720 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 690 0 0 {name=l351 sig_type=std_logic lab=tap_uv}
C {lab_pin.sym} 8320 750 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 900 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 870 0 0 {name=l353 sig_type=std_logic lab=tap_start}
C {lab_pin.sym} 8320 930 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 1080 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 1050 0 0 {name=l355 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 8320 1110 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 1260 0 0 {name=CW8 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 1230 0 0 {name=l357 sig_type=std_logic lab=uv_out}
C {lab_pin.sym} 8320 1290 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 1440 0 0 {name=CW9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 1410 0 0 {name=l359 sig_type=std_logic lab=uv_good}
C {lab_pin.sym} 8320 1470 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 1620 0 0 {name=CW10 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 1590 0 0 {name=l361 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 8320 1650 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8320 1800 0 0 {name=CW11 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8320 1770 0 0 {name=l363 sig_type=std_logic lab=start_over}
C {lab_pin.sym} 8320 1830 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8840 0 0 0 {name=CW12 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8840 -30 0 0 {name=l365 sig_type=std_logic lab=uv_bar}
C {lab_pin.sym} 8840 30 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8840 180 0 0 {name=CW13 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8840 150 0 0 {name=l367 sig_type=std_logic lab=start_bar}
C {lab_pin.sym} 8840 210 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8840 360 0 0 {name=CW14 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8840 330 0 0 {name=l369 sig_type=std_logic lab=VROK}
C {lab_pin.sym} 8840 390 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 8840 540 0 0 {name=CW15 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 8840 510 0 0 {name=l371 sig_type=std_logic lab=START}
C {lab_pin.sym} 8840 570 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CUV w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l20001 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2600 30 0 0 {name=l20002 sig_type=std_logic lab=tap_uv}
T {speed-up, about 8:47 with the tap load} 2660 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1260 0 0 {name=MRP w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l901 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 1020 1260 0 0 {name=l902 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 1230 0 1 {name=l903 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1060 1260 0 1 {name=l904 sig_type=std_logic lab=VRECT}
T {23 nA, ref_low high without VREF} 1100 1250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=MRD w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l905 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 1020 1440 0 0 {name=l906 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 1470 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1440 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {wide, wins from VREF of about 0.55 V at ss -40 C} 1100 1430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1620 0 0 {name=MHR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l909 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 1620 0 0 {name=l910 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 1060 1650 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1620 0 1 {name=l912 sig_type=std_logic lab=VSS}
T {clears hold until VREF is there} 1100 1610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=CWREF C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l913 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 1040 1830 0 0 {name=l914 sig_type=std_logic lab=VSS}
