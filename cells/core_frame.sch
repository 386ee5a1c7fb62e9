v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_frame: typed out by scripts/typeout_sch.tcl from cells/core_frame.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {Cascodes, PTAT bias and the curvature feed around bgr_core} 0 -120 0 0 0.25 0.25 {}
T {collector cascodes} 0 -90 0 0 0.25 0.25 {}
T {PTAT diode and bias copies} 0 -60 0 0 0.25 0.25 {}
T {zero-TC feed, I = VB / R4} 0 -30 0 0 0.25 0.25 {}
T {stiff drive of the curvature node} 0 0 0 0 0.25 0.25 {}
T {power-down clamps} 0 30 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -200 30 0 0 {name=p1 lab=VB}
C {iopin.sym} -200 60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 90 0 0 {name=p3 lab=C1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=C2}
C {iopin.sym} -200 150 0 0 {name=p5 lab=C3}
C {iopin.sym} -200 180 0 0 {name=p6 lab=C3S}
C {iopin.sym} -200 210 0 0 {name=p7 lab=C4}
C {iopin.sym} -200 240 0 0 {name=p8 lab=N4}
C {iopin.sym} -200 270 0 0 {name=p9 lab=LOAD1}
C {iopin.sym} -200 300 0 0 {name=p10 lab=LOAD2}
C {iopin.sym} -200 330 0 0 {name=p11 lab=SENSE}
C {iopin.sym} -200 360 0 0 {name=p12 lab=PB}
C {iopin.sym} -200 390 0 0 {name=p13 lab=NB}
C {iopin.sym} -200 420 0 0 {name=p14 lab=PCAS}
C {iopin.sym} -200 450 0 0 {name=p15 lab=VCAS}
C {iopin.sym} -200 480 0 0 {name=p16 lab=PD_HV}
C {iopin.sym} -200 510 0 0 {name=p17 lab=PD_HVB}
C {iopin.sym} -200 540 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 670 0 0 {name=M1C model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 20 640 0 0 {name=p19 lab=LOAD1}
C {lab_pin.sym} -20 670 0 0 {name=p20 lab=VCAS}
C {lab_pin.sym} 20 700 0 0 {name=p21 lab=C1}
C {lab_pin.sym} 20 670 0 0 {name=p22 lab=VSS}
T {4 uA at the replica density} 40 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 670 0 0 {name=M2C model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 440 640 0 0 {name=p23 lab=LOAD2}
C {lab_pin.sym} 400 670 0 0 {name=p24 lab=VCAS}
C {lab_pin.sym} 440 700 0 0 {name=p25 lab=C2}
C {lab_pin.sym} 440 670 0 0 {name=p26 lab=VSS}
T {matched to M1C} 460 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 670 0 0 {name=M3C model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 640 0 0 {name=p27 lab=PB}
C {lab_pin.sym} 820 670 0 0 {name=p28 lab=VCAS}
C {lab_pin.sym} 860 700 0 0 {name=p29 lab=C3}
C {lab_pin.sym} 860 670 0 0 {name=p30 lab=VSS}
T {1 uA at the replica density} 880 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 670 0 0 {name=M3SC model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 640 0 0 {name=p31 lab=SENSE}
C {lab_pin.sym} 1240 670 0 0 {name=p32 lab=VCAS}
C {lab_pin.sym} 1280 700 0 0 {name=p33 lab=C3S}
C {lab_pin.sym} 1280 670 0 0 {name=p34 lab=VSS}
T {keeps Q3S out of saturation} 1300 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 670 0 0 {name=M4C model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 640 0 0 {name=p35 lab=G4}
C {lab_pin.sym} 1660 670 0 0 {name=p36 lab=VCAS}
C {lab_pin.sym} 1700 700 0 0 {name=p37 lab=C4}
C {lab_pin.sym} 1700 670 0 0 {name=p38 lab=VSS}
T {1 uA at the replica density holds Q4's collector at VREF, and below VCAS less a VGS while Q4 starves} 1720 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 670 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 700 0 0 {name=p39 lab=PB}
C {lab_pin.sym} 2080 670 0 0 {name=p40 lab=PB}
C {lab_pin.sym} 2120 640 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 2120 670 0 0 {name=p42 lab=VDDA}
T {reference diode, 1 uA} 2140 715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 870 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 900 0 0 {name=p43 lab=VCAS}
C {lab_pin.sym} -20 870 0 0 {name=p44 lab=PB}
C {lab_pin.sym} 20 840 0 0 {name=p45 lab=VDDA}
C {lab_pin.sym} 20 870 0 0 {name=p46 lab=VDDA}
T {1 uA into the replica} 40 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 870 0 0 {name=MR model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 840 0 0 {name=p47 lab=VCAS}
C {lab_pin.sym} 400 870 0 0 {name=p48 lab=VCAS}
C {lab_pin.sym} 440 900 0 0 {name=p49 lab=VREF}
C {lab_pin.sym} 440 870 0 0 {name=p50 lab=VSS}
T {puts the collectors near VREF} 460 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 870 0 0 {name=MPN model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 860 900 0 0 {name=p51 lab=NB}
C {lab_pin.sym} 820 870 0 0 {name=p52 lab=PB}
C {lab_pin.sym} 860 840 0 0 {name=p53 lab=VDDA}
C {lab_pin.sym} 860 870 0 0 {name=p54 lab=VDDA}
T {1 uA into the NMOS diode} 880 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 870 0 0 {name=MNB model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 840 0 0 {name=p55 lab=NB}
C {lab_pin.sym} 1240 870 0 0 {name=p56 lab=NB}
C {lab_pin.sym} 1280 900 0 0 {name=p57 lab=VSS}
C {lab_pin.sym} 1280 870 0 0 {name=p58 lab=VSS}
T {NMOS bias diode} 1300 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 870 0 0 {name=MNPC model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 840 0 0 {name=p59 lab=PCAS}
C {lab_pin.sym} 1660 870 0 0 {name=p60 lab=NB}
C {lab_pin.sym} 1700 900 0 0 {name=p61 lab=VSS}
C {lab_pin.sym} 1700 870 0 0 {name=p62 lab=VSS}
T {0.5 uA for the DAC cascode bias} 1720 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 870 0 0 {name=MPPC model=sg13_hv_pmos spiceprefix=X w=0.5u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 900 0 0 {name=p63 lab=PCAS}
C {lab_pin.sym} 2080 870 0 0 {name=p64 lab=PCAS}
C {lab_pin.sym} 2120 840 0 0 {name=p65 lab=VDDA}
C {lab_pin.sym} 2120 870 0 0 {name=p66 lab=VDDA}
T {weak diode, about 1.4 V below VDDA} 2140 915 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1070 0 0 {name=MPT model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1100 0 0 {name=p67 lab=T4}
C {lab_pin.sym} -20 1070 0 0 {name=p68 lab=PB}
C {lab_pin.sym} 20 1040 0 0 {name=p69 lab=VDDA}
C {lab_pin.sym} 20 1070 0 0 {name=p70 lab=VDDA}
T {1 uA tail} 40 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1070 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 440 1100 0 0 {name=p71 lab=D4}
C {lab_pin.sym} 400 1070 0 0 {name=p72 lab=VB}
C {lab_pin.sym} 440 1040 0 0 {name=p73 lab=T4}
C {lab_pin.sym} 440 1070 0 0 {name=p74 lab=VDDA}
T {input on VB} 460 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1070 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 860 1100 0 0 {name=p75 lab=OZ}
C {lab_pin.sym} 820 1070 0 0 {name=p76 lab=S4}
C {lab_pin.sym} 860 1040 0 0 {name=p77 lab=T4}
C {lab_pin.sym} 860 1070 0 0 {name=p78 lab=VDDA}
T {input on the R4 node} 880 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1070 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1040 0 0 {name=p79 lab=D4}
C {lab_pin.sym} 1240 1070 0 0 {name=p80 lab=D4}
C {lab_pin.sym} 1280 1100 0 0 {name=p81 lab=VSS}
C {lab_pin.sym} 1280 1070 0 0 {name=p82 lab=VSS}
T {mirror load} 1300 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1070 0 0 {name=MNM model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1040 0 0 {name=p83 lab=OZ}
C {lab_pin.sym} 1660 1070 0 0 {name=p84 lab=D4}
C {lab_pin.sym} 1700 1100 0 0 {name=p85 lab=VSS}
C {lab_pin.sym} 1700 1070 0 0 {name=p86 lab=VSS}
T {mirror load} 1720 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 1070 0 0 {name=CZ model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 2100 1040 0 0 {name=p87 lab=OZ}
C {lab_pin.sym} 2100 1100 0 0 {name=p88 lab=VSS}
T {dominant pole of the V-I loop} 2140 1115 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1270 0 0 {name=MZ model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1240 0 0 {name=p89 lab=PZ}
C {lab_pin.sym} -20 1270 0 0 {name=p90 lab=OZ}
C {lab_pin.sym} 20 1300 0 0 {name=p91 lab=S4}
C {lab_pin.sym} 20 1270 0 0 {name=p92 lab=VSS}
T {follower into R4} 40 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 420 1270 0 0 {name=R4 model=rppd spiceprefix=X w=0.5u l=482u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1240 0 0 {name=p93 lab=S4}
C {lab_pin.sym} 420 1300 0 0 {name=p94 lab=VSS}
T {4 uA from VB} 460 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1270 0 0 {name=MPZ model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1300 0 0 {name=p95 lab=PZ}
C {lab_pin.sym} 820 1270 0 0 {name=p96 lab=PZ}
C {lab_pin.sym} 860 1240 0 0 {name=p97 lab=VDDA}
C {lab_pin.sym} 860 1270 0 0 {name=p98 lab=VDDA}
T {4 uA diode} 880 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1270 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1300 0 0 {name=p99 lab=G4}
C {lab_pin.sym} 1240 1270 0 0 {name=p100 lab=PZ}
C {lab_pin.sym} 1280 1240 0 0 {name=p101 lab=VDDA}
C {lab_pin.sym} 1280 1270 0 0 {name=p102 lab=VDDA}
T {1 uA into Q4} 1300 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1270 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=1u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 1240 0 0 {name=p103 lab=N4}
C {lab_pin.sym} 1660 1270 0 0 {name=p104 lab=G4}
C {lab_pin.sym} 1700 1300 0 0 {name=p105 lab=VSS}
C {lab_pin.sym} 1700 1270 0 0 {name=p106 lab=VSS}
T {1.7 to 2.1 V of VGS at 4 uA from -40 to 125 C leaves XM4C 0.5 V or more} 1720 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1270 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X w=6u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1300 0 0 {name=p107 lab=N4}
C {lab_pin.sym} 2080 1270 0 0 {name=p108 lab=PB}
C {lab_pin.sym} 2120 1240 0 0 {name=p109 lab=VDDA}
C {lab_pin.sym} 2120 1270 0 0 {name=p110 lab=VDDA}
T {3 uA PTAT into N4 holds the XMF current near 4 uA over temperature} 2140 1315 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1470 0 0 {name=CF model=cap_cmim spiceprefix=X w=5u l=5u m=1}
C {lab_pin.sym} 0 1440 0 0 {name=p111 lab=G4}
C {lab_pin.sym} 0 1500 0 0 {name=p112 lab=VSS}
T {settles the Q4 loop} 40 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1470 0 0 {name=SPB model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1500 0 0 {name=p113 lab=PB}
C {lab_pin.sym} 400 1470 0 0 {name=p114 lab=PD_HVB}
C {lab_pin.sym} 440 1440 0 0 {name=p115 lab=VDDA}
C {lab_pin.sym} 440 1470 0 0 {name=p116 lab=VDDA}
T {mirrors off} 460 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1470 0 0 {name=SNB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1440 0 0 {name=p117 lab=NB}
C {lab_pin.sym} 820 1470 0 0 {name=p118 lab=PD_HV}
C {lab_pin.sym} 860 1500 0 0 {name=p119 lab=VSS}
C {lab_pin.sym} 860 1470 0 0 {name=p120 lab=VSS}
T {NMOS bias off} 880 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1470 0 0 {name=SCAS model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 1440 0 0 {name=p121 lab=VCAS}
C {lab_pin.sym} 1240 1470 0 0 {name=p122 lab=PD_HV}
C {lab_pin.sym} 1280 1500 0 0 {name=p123 lab=VSS}
C {lab_pin.sym} 1280 1470 0 0 {name=p124 lab=VSS}
T {cascode gate to VSS, never VDDA} 1300 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1470 0 0 {name=SPC model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 1500 0 0 {name=p125 lab=PCAS}
C {lab_pin.sym} 1660 1470 0 0 {name=p126 lab=PD_HVB}
C {lab_pin.sym} 1700 1440 0 0 {name=p127 lab=VDDA}
C {lab_pin.sym} 1700 1470 0 0 {name=p128 lab=VDDA}
T {DAC cascodes off} 1720 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1470 0 0 {name=SPZ model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 1500 0 0 {name=p129 lab=PZ}
C {lab_pin.sym} 2080 1470 0 0 {name=p130 lab=PD_HVB}
C {lab_pin.sym} 2120 1440 0 0 {name=p131 lab=VDDA}
C {lab_pin.sym} 2120 1470 0 0 {name=p132 lab=VDDA}
T {zero-TC feed off} 2140 1515 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1670 0 0 {name=SOZ model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1640 0 0 {name=p133 lab=OZ}
C {lab_pin.sym} -20 1670 0 0 {name=p134 lab=PD_HV}
C {lab_pin.sym} 20 1700 0 0 {name=p135 lab=VSS}
C {lab_pin.sym} 20 1670 0 0 {name=p136 lab=VSS}
T {follower off} 40 1715 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1670 0 0 {name=SC4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1640 0 0 {name=p137 lab=G4}
C {lab_pin.sym} 400 1670 0 0 {name=p138 lab=PD_HV}
C {lab_pin.sym} 440 1700 0 0 {name=p139 lab=VSS}
C {lab_pin.sym} 440 1670 0 0 {name=p140 lab=VSS}
T {Q4 loop off} 460 1715 0 0 0.15 0.15 {layer=8}
