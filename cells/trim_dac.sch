v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: typed out by scripts/typeout_sch.tcl from cells/trim_dac.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {5-bit PTAT current DAC into the top of R1} 0 -120 0 0 0.25 0.25 {}
T {unit sources, 2^k for bit k} 0 -90 0 0 0.25 0.25 {}
T {cascodes} 0 -60 0 0 0.25 0.25 {}
T {steering, bit high sends its current into OUT} 0 -30 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=PB}
C {iopin.sym} -200 30 0 0 {name=p1 lab=PCAS}
C {iopin.sym} -200 60 0 0 {name=p2 lab=T0}
C {iopin.sym} -200 90 0 0 {name=p3 lab=T1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=T2}
C {iopin.sym} -200 150 0 0 {name=p5 lab=T3}
C {iopin.sym} -200 180 0 0 {name=p6 lab=T4}
C {iopin.sym} -200 210 0 0 {name=p7 lab=TB0}
C {iopin.sym} -200 240 0 0 {name=p8 lab=TB1}
C {iopin.sym} -200 270 0 0 {name=p9 lab=TB2}
C {iopin.sym} -200 300 0 0 {name=p10 lab=TB3}
C {iopin.sym} -200 330 0 0 {name=p11 lab=TB4}
C {iopin.sym} -200 360 0 0 {name=p12 lab=OUT}
C {iopin.sym} -200 390 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -200 420 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=MU0_1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 580 0 0 {name=p15 lab=S0}
C {lab_pin.sym} -20 550 0 0 {name=p16 lab=PB}
C {lab_pin.sym} 20 520 0 0 {name=p17 lab=VDDA}
C {lab_pin.sym} 20 550 0 0 {name=p18 lab=VDDA}
T {50 nA unit, 1/20 of the diode} 40 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 550 0 0 {name=MU1_1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 440 580 0 0 {name=p19 lab=S1}
C {lab_pin.sym} 400 550 0 0 {name=p20 lab=PB}
C {lab_pin.sym} 440 520 0 0 {name=p21 lab=VDDA}
C {lab_pin.sym} 440 550 0 0 {name=p22 lab=VDDA}
T {unit} 460 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 550 0 0 {name=MU1_2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 860 580 0 0 {name=p23 lab=S1}
C {lab_pin.sym} 820 550 0 0 {name=p24 lab=PB}
C {lab_pin.sym} 860 520 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 860 550 0 0 {name=p26 lab=VDDA}
T {unit} 880 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 550 0 0 {name=MU2_1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1280 580 0 0 {name=p27 lab=S2}
C {lab_pin.sym} 1240 550 0 0 {name=p28 lab=PB}
C {lab_pin.sym} 1280 520 0 0 {name=p29 lab=VDDA}
C {lab_pin.sym} 1280 550 0 0 {name=p30 lab=VDDA}
T {unit} 1300 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 550 0 0 {name=MU2_2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 580 0 0 {name=p31 lab=S2}
C {lab_pin.sym} 1660 550 0 0 {name=p32 lab=PB}
C {lab_pin.sym} 1700 520 0 0 {name=p33 lab=VDDA}
C {lab_pin.sym} 1700 550 0 0 {name=p34 lab=VDDA}
T {unit} 1720 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 550 0 0 {name=MU2_3 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 580 0 0 {name=p35 lab=S2}
C {lab_pin.sym} 2080 550 0 0 {name=p36 lab=PB}
C {lab_pin.sym} 2120 520 0 0 {name=p37 lab=VDDA}
C {lab_pin.sym} 2120 550 0 0 {name=p38 lab=VDDA}
T {unit} 2140 595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MU2_4 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 780 0 0 {name=p39 lab=S2}
C {lab_pin.sym} -20 750 0 0 {name=p40 lab=PB}
C {lab_pin.sym} 20 720 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 20 750 0 0 {name=p42 lab=VDDA}
T {unit} 40 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 750 0 0 {name=MU3_1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 440 780 0 0 {name=p43 lab=S3}
C {lab_pin.sym} 400 750 0 0 {name=p44 lab=PB}
C {lab_pin.sym} 440 720 0 0 {name=p45 lab=VDDA}
C {lab_pin.sym} 440 750 0 0 {name=p46 lab=VDDA}
T {unit} 460 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 750 0 0 {name=MU3_2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 860 780 0 0 {name=p47 lab=S3}
C {lab_pin.sym} 820 750 0 0 {name=p48 lab=PB}
C {lab_pin.sym} 860 720 0 0 {name=p49 lab=VDDA}
C {lab_pin.sym} 860 750 0 0 {name=p50 lab=VDDA}
T {unit} 880 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 750 0 0 {name=MU3_3 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1280 780 0 0 {name=p51 lab=S3}
C {lab_pin.sym} 1240 750 0 0 {name=p52 lab=PB}
C {lab_pin.sym} 1280 720 0 0 {name=p53 lab=VDDA}
C {lab_pin.sym} 1280 750 0 0 {name=p54 lab=VDDA}
T {unit} 1300 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 750 0 0 {name=MU3_4 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 780 0 0 {name=p55 lab=S3}
C {lab_pin.sym} 1660 750 0 0 {name=p56 lab=PB}
C {lab_pin.sym} 1700 720 0 0 {name=p57 lab=VDDA}
C {lab_pin.sym} 1700 750 0 0 {name=p58 lab=VDDA}
T {unit} 1720 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 750 0 0 {name=MU3_5 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 780 0 0 {name=p59 lab=S3}
C {lab_pin.sym} 2080 750 0 0 {name=p60 lab=PB}
C {lab_pin.sym} 2120 720 0 0 {name=p61 lab=VDDA}
C {lab_pin.sym} 2120 750 0 0 {name=p62 lab=VDDA}
T {unit} 2140 795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MU3_6 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 980 0 0 {name=p63 lab=S3}
C {lab_pin.sym} -20 950 0 0 {name=p64 lab=PB}
C {lab_pin.sym} 20 920 0 0 {name=p65 lab=VDDA}
C {lab_pin.sym} 20 950 0 0 {name=p66 lab=VDDA}
T {unit} 40 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 950 0 0 {name=MU3_7 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 440 980 0 0 {name=p67 lab=S3}
C {lab_pin.sym} 400 950 0 0 {name=p68 lab=PB}
C {lab_pin.sym} 440 920 0 0 {name=p69 lab=VDDA}
C {lab_pin.sym} 440 950 0 0 {name=p70 lab=VDDA}
T {unit} 460 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 950 0 0 {name=MU3_8 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 860 980 0 0 {name=p71 lab=S3}
C {lab_pin.sym} 820 950 0 0 {name=p72 lab=PB}
C {lab_pin.sym} 860 920 0 0 {name=p73 lab=VDDA}
C {lab_pin.sym} 860 950 0 0 {name=p74 lab=VDDA}
T {unit} 880 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 950 0 0 {name=MU4_1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1280 980 0 0 {name=p75 lab=S4}
C {lab_pin.sym} 1240 950 0 0 {name=p76 lab=PB}
C {lab_pin.sym} 1280 920 0 0 {name=p77 lab=VDDA}
C {lab_pin.sym} 1280 950 0 0 {name=p78 lab=VDDA}
T {unit} 1300 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 950 0 0 {name=MU4_2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 980 0 0 {name=p79 lab=S4}
C {lab_pin.sym} 1660 950 0 0 {name=p80 lab=PB}
C {lab_pin.sym} 1700 920 0 0 {name=p81 lab=VDDA}
C {lab_pin.sym} 1700 950 0 0 {name=p82 lab=VDDA}
T {unit} 1720 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 950 0 0 {name=MU4_3 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 980 0 0 {name=p83 lab=S4}
C {lab_pin.sym} 2080 950 0 0 {name=p84 lab=PB}
C {lab_pin.sym} 2120 920 0 0 {name=p85 lab=VDDA}
C {lab_pin.sym} 2120 950 0 0 {name=p86 lab=VDDA}
T {unit} 2140 995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1150 0 0 {name=MU4_4 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 1180 0 0 {name=p87 lab=S4}
C {lab_pin.sym} -20 1150 0 0 {name=p88 lab=PB}
C {lab_pin.sym} 20 1120 0 0 {name=p89 lab=VDDA}
C {lab_pin.sym} 20 1150 0 0 {name=p90 lab=VDDA}
T {unit} 40 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1150 0 0 {name=MU4_5 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 440 1180 0 0 {name=p91 lab=S4}
C {lab_pin.sym} 400 1150 0 0 {name=p92 lab=PB}
C {lab_pin.sym} 440 1120 0 0 {name=p93 lab=VDDA}
C {lab_pin.sym} 440 1150 0 0 {name=p94 lab=VDDA}
T {unit} 460 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1150 0 0 {name=MU4_6 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 860 1180 0 0 {name=p95 lab=S4}
C {lab_pin.sym} 820 1150 0 0 {name=p96 lab=PB}
C {lab_pin.sym} 860 1120 0 0 {name=p97 lab=VDDA}
C {lab_pin.sym} 860 1150 0 0 {name=p98 lab=VDDA}
T {unit} 880 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1150 0 0 {name=MU4_7 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1280 1180 0 0 {name=p99 lab=S4}
C {lab_pin.sym} 1240 1150 0 0 {name=p100 lab=PB}
C {lab_pin.sym} 1280 1120 0 0 {name=p101 lab=VDDA}
C {lab_pin.sym} 1280 1150 0 0 {name=p102 lab=VDDA}
T {unit} 1300 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1150 0 0 {name=MU4_8 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 1180 0 0 {name=p103 lab=S4}
C {lab_pin.sym} 1660 1150 0 0 {name=p104 lab=PB}
C {lab_pin.sym} 1700 1120 0 0 {name=p105 lab=VDDA}
C {lab_pin.sym} 1700 1150 0 0 {name=p106 lab=VDDA}
T {unit} 1720 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1150 0 0 {name=MU4_9 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 1180 0 0 {name=p107 lab=S4}
C {lab_pin.sym} 2080 1150 0 0 {name=p108 lab=PB}
C {lab_pin.sym} 2120 1120 0 0 {name=p109 lab=VDDA}
C {lab_pin.sym} 2120 1150 0 0 {name=p110 lab=VDDA}
T {unit} 2140 1195 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1350 0 0 {name=MU4_10 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 1380 0 0 {name=p111 lab=S4}
C {lab_pin.sym} -20 1350 0 0 {name=p112 lab=PB}
C {lab_pin.sym} 20 1320 0 0 {name=p113 lab=VDDA}
C {lab_pin.sym} 20 1350 0 0 {name=p114 lab=VDDA}
T {unit} 40 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1350 0 0 {name=MU4_11 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 440 1380 0 0 {name=p115 lab=S4}
C {lab_pin.sym} 400 1350 0 0 {name=p116 lab=PB}
C {lab_pin.sym} 440 1320 0 0 {name=p117 lab=VDDA}
C {lab_pin.sym} 440 1350 0 0 {name=p118 lab=VDDA}
T {unit} 460 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1350 0 0 {name=MU4_12 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 860 1380 0 0 {name=p119 lab=S4}
C {lab_pin.sym} 820 1350 0 0 {name=p120 lab=PB}
C {lab_pin.sym} 860 1320 0 0 {name=p121 lab=VDDA}
C {lab_pin.sym} 860 1350 0 0 {name=p122 lab=VDDA}
T {unit} 880 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1350 0 0 {name=MU4_13 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1280 1380 0 0 {name=p123 lab=S4}
C {lab_pin.sym} 1240 1350 0 0 {name=p124 lab=PB}
C {lab_pin.sym} 1280 1320 0 0 {name=p125 lab=VDDA}
C {lab_pin.sym} 1280 1350 0 0 {name=p126 lab=VDDA}
T {unit} 1300 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1350 0 0 {name=MU4_14 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 1700 1380 0 0 {name=p127 lab=S4}
C {lab_pin.sym} 1660 1350 0 0 {name=p128 lab=PB}
C {lab_pin.sym} 1700 1320 0 0 {name=p129 lab=VDDA}
C {lab_pin.sym} 1700 1350 0 0 {name=p130 lab=VDDA}
T {unit} 1720 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1350 0 0 {name=MU4_15 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 2120 1380 0 0 {name=p131 lab=S4}
C {lab_pin.sym} 2080 1350 0 0 {name=p132 lab=PB}
C {lab_pin.sym} 2120 1320 0 0 {name=p133 lab=VDDA}
C {lab_pin.sym} 2120 1350 0 0 {name=p134 lab=VDDA}
T {unit} 2140 1395 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1550 0 0 {name=MU4_16 model=sg13_hv_pmos spiceprefix=X w=0.3u l=12u ng=1 m=1}
C {lab_pin.sym} 20 1580 0 0 {name=p135 lab=S4}
C {lab_pin.sym} -20 1550 0 0 {name=p136 lab=PB}
C {lab_pin.sym} 20 1520 0 0 {name=p137 lab=VDDA}
C {lab_pin.sym} 20 1550 0 0 {name=p138 lab=VDDA}
T {unit} 40 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1550 0 0 {name=MC0 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
C {lab_pin.sym} 440 1580 0 0 {name=p139 lab=D0}
C {lab_pin.sym} 400 1550 0 0 {name=p140 lab=PCAS}
C {lab_pin.sym} 440 1520 0 0 {name=p141 lab=S0}
C {lab_pin.sym} 440 1550 0 0 {name=p142 lab=VDDA}
T {raises the output resistance} 460 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1550 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X w=0.6u l=2u ng=1 m=1}
C {lab_pin.sym} 860 1580 0 0 {name=p143 lab=D1}
C {lab_pin.sym} 820 1550 0 0 {name=p144 lab=PCAS}
C {lab_pin.sym} 860 1520 0 0 {name=p145 lab=S1}
C {lab_pin.sym} 860 1550 0 0 {name=p146 lab=VDDA}
T {width follows the bit current} 880 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1550 0 0 {name=MC2 model=sg13_hv_pmos spiceprefix=X w=1.2u l=2u ng=1 m=1}
C {lab_pin.sym} 1280 1580 0 0 {name=p147 lab=D2}
C {lab_pin.sym} 1240 1550 0 0 {name=p148 lab=PCAS}
C {lab_pin.sym} 1280 1520 0 0 {name=p149 lab=S2}
C {lab_pin.sym} 1280 1550 0 0 {name=p150 lab=VDDA}
T {width follows the bit current} 1300 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1550 0 0 {name=MC3 model=sg13_hv_pmos spiceprefix=X w=2.4u l=2u ng=1 m=1}
C {lab_pin.sym} 1700 1580 0 0 {name=p151 lab=D3}
C {lab_pin.sym} 1660 1550 0 0 {name=p152 lab=PCAS}
C {lab_pin.sym} 1700 1520 0 0 {name=p153 lab=S3}
C {lab_pin.sym} 1700 1550 0 0 {name=p154 lab=VDDA}
T {width follows the bit current} 1720 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1550 0 0 {name=MC4 model=sg13_hv_pmos spiceprefix=X w=4.8u l=2u ng=1 m=1}
C {lab_pin.sym} 2120 1580 0 0 {name=p155 lab=D4}
C {lab_pin.sym} 2080 1550 0 0 {name=p156 lab=PCAS}
C {lab_pin.sym} 2120 1520 0 0 {name=p157 lab=S4}
C {lab_pin.sym} 2120 1550 0 0 {name=p158 lab=VDDA}
T {width follows the bit current} 2140 1595 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=SA0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1780 0 0 {name=p159 lab=OUT}
C {lab_pin.sym} -20 1750 0 0 {name=p160 lab=TB0}
C {lab_pin.sym} 20 1720 0 0 {name=p161 lab=D0}
C {lab_pin.sym} 20 1750 0 0 {name=p162 lab=VDDA}
T {switch} 40 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1750 0 0 {name=SB0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1780 0 0 {name=p163 lab=VSS}
C {lab_pin.sym} 400 1750 0 0 {name=p164 lab=T0}
C {lab_pin.sym} 440 1720 0 0 {name=p165 lab=D0}
C {lab_pin.sym} 440 1750 0 0 {name=p166 lab=VDDA}
T {dump} 460 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1750 0 0 {name=SA1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1780 0 0 {name=p167 lab=OUT}
C {lab_pin.sym} 820 1750 0 0 {name=p168 lab=TB1}
C {lab_pin.sym} 860 1720 0 0 {name=p169 lab=D1}
C {lab_pin.sym} 860 1750 0 0 {name=p170 lab=VDDA}
T {switch} 880 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1750 0 0 {name=SB1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 1780 0 0 {name=p171 lab=VSS}
C {lab_pin.sym} 1240 1750 0 0 {name=p172 lab=T1}
C {lab_pin.sym} 1280 1720 0 0 {name=p173 lab=D1}
C {lab_pin.sym} 1280 1750 0 0 {name=p174 lab=VDDA}
T {dump} 1300 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1750 0 0 {name=SA2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 1780 0 0 {name=p175 lab=OUT}
C {lab_pin.sym} 1660 1750 0 0 {name=p176 lab=TB2}
C {lab_pin.sym} 1700 1720 0 0 {name=p177 lab=D2}
C {lab_pin.sym} 1700 1750 0 0 {name=p178 lab=VDDA}
T {switch} 1720 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1750 0 0 {name=SB2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 1780 0 0 {name=p179 lab=VSS}
C {lab_pin.sym} 2080 1750 0 0 {name=p180 lab=T2}
C {lab_pin.sym} 2120 1720 0 0 {name=p181 lab=D2}
C {lab_pin.sym} 2120 1750 0 0 {name=p182 lab=VDDA}
T {dump} 2140 1795 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1950 0 0 {name=SA3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1980 0 0 {name=p183 lab=OUT}
C {lab_pin.sym} -20 1950 0 0 {name=p184 lab=TB3}
C {lab_pin.sym} 20 1920 0 0 {name=p185 lab=D3}
C {lab_pin.sym} 20 1950 0 0 {name=p186 lab=VDDA}
T {switch} 40 1995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1950 0 0 {name=SB3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1980 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 400 1950 0 0 {name=p188 lab=T3}
C {lab_pin.sym} 440 1920 0 0 {name=p189 lab=D3}
C {lab_pin.sym} 440 1950 0 0 {name=p190 lab=VDDA}
T {dump} 460 1995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1950 0 0 {name=SA4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1980 0 0 {name=p191 lab=OUT}
C {lab_pin.sym} 820 1950 0 0 {name=p192 lab=TB4}
C {lab_pin.sym} 860 1920 0 0 {name=p193 lab=D4}
C {lab_pin.sym} 860 1950 0 0 {name=p194 lab=VDDA}
T {switch} 880 1995 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1950 0 0 {name=SB4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 1980 0 0 {name=p195 lab=VSS}
C {lab_pin.sym} 1240 1950 0 0 {name=p196 lab=T4}
C {lab_pin.sym} 1280 1920 0 0 {name=p197 lab=D4}
C {lab_pin.sym} 1280 1950 0 0 {name=p198 lab=VDDA}
T {dump} 1300 1995 0 0 0.15 0.15 {layer=8}
