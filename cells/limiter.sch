v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guevolt limiter} 0 -140 0 0 0.5 0.5 {}
T {trip 2.62 V slow -40 C, 2.40 V typical, 2.22 V fast 85 C (1 mA, LA on VRECT)} 0 -80 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -500 0 0 0 {name=p0 lab=VRECT}
C {iopin.sym} -500 40 0 0 {name=p1 lab=LA}
C {iopin.sym} -500 80 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=SENSE1}
T {1.1 MOhm in four units, 0.6 to 1.1 uA at the trip over corners} 60 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=R2 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l3 sig_type=std_logic lab=SENSE1}
C {lab_pin.sym} 0 210 0 0 {name=l4 sig_type=std_logic lab=SENSE2}
C {sg13g2_pr/rhigh.sym} 0 360 0 0 {name=R3 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l5 sig_type=std_logic lab=SENSE2}
C {lab_pin.sym} 0 390 0 0 {name=l6 sig_type=std_logic lab=SENSE3}
C {sg13g2_pr/rhigh.sym} 0 540 0 0 {name=R4 w=0.5u l=85u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l7 sig_type=std_logic lab=SENSE3}
C {lab_pin.sym} 0 570 0 0 {name=l8 sig_type=std_logic lab=SENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MD1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l9 sig_type=std_logic lab=STACK}
C {lab_pin.sym} -20 720 0 0 {name=l10 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 20 690 0 1 {name=l11 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 720 0 1 {name=l12 sig_type=std_logic lab=SENSE}
T {1.08 V at every corner, because its current rises as rhigh falls} 60 710 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MD2 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l13 sig_type=std_logic lab=STACK}
C {lab_pin.sym} -20 900 0 0 {name=l14 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 20 930 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {0.71 to 0.81 V at the trip} 60 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP w=20u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VRECT}
T {gain stage, wide so that a field step lifts the clamp gate within a few cycles} 660 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 600 180 0 0 {name=RG1 w=0.5u l=25u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 600 210 0 0 {name=l22 sig_type=std_logic lab=GATE1}
T {160 kOhm, holds the clamp off, low so that the wide MP keeps its trip} 660 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 600 360 0 0 {name=RG2 w=0.5u l=25u m=1 b=0 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l23 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 600 390 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 540 0 0 {name=CC w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 510 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 600 570 0 0 {name=l26 sig_type=std_logic lab=VRECT}
T {1.35 pF against 0.2 pF of clamp gate, a field-on kick that lasts about 0.2 us through RG} 660 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MC w=200u l=0.45u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {sinks the 9 mW surplus at 4 V EMF with its gate near 1.1 V} 1260 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l31 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1800 30 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {wire load} 1860 -10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1800 180 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 150 0 0 {name=l33 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1800 210 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 360 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 330 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1800 390 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 540 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l37 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1800 570 0 0 {name=l38 sig_type=std_logic lab=VSS}
