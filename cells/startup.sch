v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: typed out by scripts/typeout_sch.tcl from cells/startup.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {Start-up kick, release on the core's own current, power-down of VREF} 0 -120 0 0 0.25 0.25 {}
T {Q3S current mirrored against a weak sink} 0 -90 0 0 0.25 0.25 {}
T {fixed floor of the sink, so a dead core always reads as not ok} 0 -60 0 0 0.25 0.25 {}
T {The gates sit on VDDA, not PD_HVB. Switched at PD release, their 120 um2} 0 -30 0 0 0.25 0.25 {}
T {of channel pushed OKN up, and at tt the kick let go at VREF 1.07 V and had} 0 0 0 0 0.25 0.25 {}
T {to start again.} 0 30 0 0 0.25 0.25 {}
T {KICK = NOR(OKN, PD_HV)} 0 60 0 0 0.25 0.25 {}
T {CORE_OK = NOR(KICK, PD_HV)} 0 90 0 0 0.25 0.25 {}
T {kick} 0 120 0 0 0.25 0.25 {}
T {amplifier floor} 0 150 0 0 0.25 0.25 {}
T {The floor fades over about 2 us after the kick stops, because the} 0 180 0 0 0.25 0.25 {}
T {amplifier slews at a starved rate until VREF is close to its target.} 0 210 0 0 0.25 0.25 {}
T {power-down} 0 240 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=SENSE}
C {iopin.sym} -200 30 0 0 {name=p1 lab=PB}
C {iopin.sym} -200 60 0 0 {name=p2 lab=NB}
C {iopin.sym} -200 90 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 120 0 0 {name=p4 lab=FLOOR}
C {iopin.sym} -200 150 0 0 {name=p5 lab=CORE_OK}
C {iopin.sym} -200 180 0 0 {name=p6 lab=PD_HV}
C {iopin.sym} -200 210 0 0 {name=p7 lab=PD_HVB}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 270 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 430 0 0 {name=p10 lab=SENSE}
C {lab_pin.sym} -20 400 0 0 {name=p11 lab=SENSE}
C {lab_pin.sym} 20 370 0 0 {name=p12 lab=VDDA}
C {lab_pin.sym} 20 400 0 0 {name=p13 lab=VDDA}
T {diode of the sense branch} 40 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MPS2 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {lab_pin.sym} 440 430 0 0 {name=p14 lab=OKN}
C {lab_pin.sym} 400 400 0 0 {name=p15 lab=SENSE}
C {lab_pin.sym} 440 370 0 0 {name=p16 lab=VDDA}
C {lab_pin.sym} 440 400 0 0 {name=p17 lab=VDDA}
T {twice the Q3S current} 460 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MW model=sg13_hv_nmos spiceprefix=X w=0.4u l=4u ng=1 m=1}
C {lab_pin.sym} 860 370 0 0 {name=p18 lab=OKN}
C {lab_pin.sym} 820 400 0 0 {name=p19 lab=NB}
C {lab_pin.sym} 860 430 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=p21 lab=VSS}
T {0.2 of the bias diode current, counts the kick too} 880 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MF1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=p22 lab=OKN}
C {lab_pin.sym} 1240 400 0 0 {name=p23 lab=VDDA}
C {lab_pin.sym} 1280 430 0 0 {name=p24 lab=F1}
C {lab_pin.sym} 1280 400 0 0 {name=p25 lab=VSS}
T {four in series give about 0.2 uA} 1300 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MF2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=p26 lab=F1}
C {lab_pin.sym} 1660 400 0 0 {name=p27 lab=VDDA}
C {lab_pin.sym} 1700 430 0 0 {name=p28 lab=F2}
C {lab_pin.sym} 1700 400 0 0 {name=p29 lab=VSS}
T {series} 1720 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MF3 model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 2120 370 0 0 {name=p30 lab=F2}
C {lab_pin.sym} 2080 400 0 0 {name=p31 lab=VDDA}
C {lab_pin.sym} 2120 430 0 0 {name=p32 lab=F3}
C {lab_pin.sym} 2120 400 0 0 {name=p33 lab=VSS}
T {series} 2140 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MF4 model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=p34 lab=F3}
C {lab_pin.sym} -20 600 0 0 {name=p35 lab=VDDA}
C {lab_pin.sym} 20 630 0 0 {name=p36 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p37 lab=VSS}
T {series} 40 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=COK model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 420 570 0 0 {name=p38 lab=OKN}
C {lab_pin.sym} 420 630 0 0 {name=p39 lab=VSS}
T {holds OKN low through a supply ramp} 460 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=SOK model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 570 0 0 {name=p40 lab=OKN}
C {lab_pin.sym} 820 600 0 0 {name=p41 lab=PD_HV}
C {lab_pin.sym} 860 630 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=p43 lab=VSS}
T {low in power-down} 880 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=SPS model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=p44 lab=SENSE}
C {lab_pin.sym} 1240 600 0 0 {name=p45 lab=PD_HVB}
C {lab_pin.sym} 1280 570 0 0 {name=p46 lab=VDDA}
C {lab_pin.sym} 1280 600 0 0 {name=p47 lab=VDDA}
T {sense diode gate to VDDA} 1300 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=KP1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 630 0 0 {name=p48 lab=KP}
C {lab_pin.sym} 1660 600 0 0 {name=p49 lab=OKN}
C {lab_pin.sym} 1700 570 0 0 {name=p50 lab=VDDA}
C {lab_pin.sym} 1700 600 0 0 {name=p51 lab=VDDA}
T {logic} 1720 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=KP2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 630 0 0 {name=p52 lab=KICK}
C {lab_pin.sym} 2080 600 0 0 {name=p53 lab=PD_HV}
C {lab_pin.sym} 2120 570 0 0 {name=p54 lab=KP}
C {lab_pin.sym} 2120 600 0 0 {name=p55 lab=VDDA}
T {logic} 2140 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=KN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 770 0 0 {name=p56 lab=KICK}
C {lab_pin.sym} -20 800 0 0 {name=p57 lab=OKN}
C {lab_pin.sym} 20 830 0 0 {name=p58 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=p59 lab=VSS}
T {logic} 40 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=KN2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 770 0 0 {name=p60 lab=KICK}
C {lab_pin.sym} 400 800 0 0 {name=p61 lab=PD_HV}
C {lab_pin.sym} 440 830 0 0 {name=p62 lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=p63 lab=VSS}
T {logic} 460 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=IKP model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 830 0 0 {name=p64 lab=KICKB}
C {lab_pin.sym} 820 800 0 0 {name=p65 lab=KICK}
C {lab_pin.sym} 860 770 0 0 {name=p66 lab=VDDA}
C {lab_pin.sym} 860 800 0 0 {name=p67 lab=VDDA}
T {logic} 880 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=IKN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=p68 lab=KICKB}
C {lab_pin.sym} 1240 800 0 0 {name=p69 lab=KICK}
C {lab_pin.sym} 1280 830 0 0 {name=p70 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=p71 lab=VSS}
T {logic} 1300 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=OP1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 830 0 0 {name=p72 lab=OP}
C {lab_pin.sym} 1660 800 0 0 {name=p73 lab=KICK}
C {lab_pin.sym} 1700 770 0 0 {name=p74 lab=VDDA}
C {lab_pin.sym} 1700 800 0 0 {name=p75 lab=VDDA}
T {logic} 1720 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=OP2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 830 0 0 {name=p76 lab=CORE_OK}
C {lab_pin.sym} 2080 800 0 0 {name=p77 lab=PD_HV}
C {lab_pin.sym} 2120 770 0 0 {name=p78 lab=OP}
C {lab_pin.sym} 2120 800 0 0 {name=p79 lab=VDDA}
T {logic} 2140 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=ON1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=p80 lab=CORE_OK}
C {lab_pin.sym} -20 1000 0 0 {name=p81 lab=KICK}
C {lab_pin.sym} 20 1030 0 0 {name=p82 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p83 lab=VSS}
T {logic} 40 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=ON2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 970 0 0 {name=p84 lab=CORE_OK}
C {lab_pin.sym} 400 1000 0 0 {name=p85 lab=PD_HV}
C {lab_pin.sym} 440 1030 0 0 {name=p86 lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=p87 lab=VSS}
T {logic} 460 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MK1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 860 970 0 0 {name=p88 lab=PB}
C {lab_pin.sym} 820 1000 0 0 {name=p89 lab=KICK}
C {lab_pin.sym} 860 1030 0 0 {name=p90 lab=VSS}
C {lab_pin.sym} 860 1000 0 0 {name=p91 lab=VSS}
T {pulls about 0.7 uA from the PTAT gate} 880 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MK2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1 m=1}
C {lab_pin.sym} 1280 1030 0 0 {name=p92 lab=VREF}
C {lab_pin.sym} 1240 1000 0 0 {name=p93 lab=KICKB}
C {lab_pin.sym} 1280 970 0 0 {name=p94 lab=VDDA}
C {lab_pin.sym} 1280 1000 0 0 {name=p95 lab=VDDA}
T {about 6 uA lifts VREF and VB through the divider} 1300 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=FLP model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 1030 0 0 {name=p96 lab=FLOOR}
C {lab_pin.sym} 1660 1000 0 0 {name=p97 lab=KICKB}
C {lab_pin.sym} 1700 970 0 0 {name=p98 lab=VDDA}
C {lab_pin.sym} 1700 1000 0 0 {name=p99 lab=VDDA}
T {floor on at once} 1720 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=FLN model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 2120 970 0 0 {name=p100 lab=FLOOR}
C {lab_pin.sym} 2080 1000 0 0 {name=p101 lab=KICKB}
C {lab_pin.sym} 2120 1030 0 0 {name=p102 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=p103 lab=VSS}
T {slow discharge sets the fade} 2140 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CFL model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p104 lab=FLOOR}
C {lab_pin.sym} 0 1230 0 0 {name=p105 lab=VSS}
T {fade capacitor} 40 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=FPD model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=p106 lab=FLOOR}
C {lab_pin.sym} 400 1200 0 0 {name=p107 lab=PD_HV}
C {lab_pin.sym} 440 1230 0 0 {name=p108 lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=p109 lab=VSS}
T {floor off at once in power-down} 460 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MPD model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1170 0 0 {name=p110 lab=VREF}
C {lab_pin.sym} 820 1200 0 0 {name=p111 lab=PD_HV}
C {lab_pin.sym} 860 1230 0 0 {name=p112 lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=p113 lab=VSS}
T {VREF to VSS} 880 1245 0 0 0.15 0.15 {layer=8}
