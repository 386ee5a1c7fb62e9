v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp: typed out by scripts/typeout_sch.tcl from cells/error_amp.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {Error amplifier, one gain stage into an NMOS follower} 0 -120 0 0 0.25 0.25 {}
T {The follower gate A1 is referred to VSS, so a VDDA edge does not have to} 0 -90 0 0 0.25 0.25 {}
T {move it. A1 follows INN (the XMN1 side), so INN is listed first and takes} 0 -60 0 0 0.25 0.25 {}
T {LOAD2, the input that must raise VREF. A1 is a port, so that the window} 0 -30 0 0 0.25 0.25 {}
T {comparator can see the gate reach the high rail.} 0 0 0 0 0.25 0.25 {}
T {first stage, referenced to VDDA} 0 30 0 0 0.25 0.25 {}
T {degeneration caps the transconductance when the floor is on} 0 60 0 0 0.25 0.25 {}
T {Degeneration divides the mirror's Vt mismatch by 1 + gm R, about 2 here.} 0 90 0 0 0.25 0.25 {}
T {The floor raises the mirror current to about 2 uA, and across the} 0 120 0 0 0.25 0.25 {}
T {degeneration that would put X below the sources of the pair, where the} 0 150 0 0 0.25 0.25 {}
T {loop stalls near VREF 0.8 V. The resistors are shorted while FLOOR is up,} 0 180 0 0 0.25 0.25 {}
T {and the inverter releases them only below 0.5 to 0.7 V, where the floor} 0 210 0 0 0.25 0.25 {}
T {carries almost nothing.} 0 240 0 0 0.25 0.25 {}
T {dominant pole on the follower gate} 0 270 0 0 0.25 0.25 {}
T {output follower} 0 300 0 0 0.25 0.25 {}
T {power-down} 0 330 0 0 0.25 0.25 {}
T {With A1 held low, the pair would pass about 10 uA from X through both} 0 360 0 0 0.25 0.25 {}
T {degeneration resistors into A1, so the tail path is opened instead.} 0 390 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=INN}
C {iopin.sym} -200 30 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 90 0 0 {name=p3 lab=A1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=NB}
C {iopin.sym} -200 150 0 0 {name=p5 lab=FLOOR}
C {iopin.sym} -200 180 0 0 {name=p6 lab=PD_HV}
C {iopin.sym} -200 210 0 0 {name=p7 lab=PD_HVB}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 270 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 490 0 0 {name=p10 lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=p11 lab=NB}
C {lab_pin.sym} 20 550 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=p13 lab=VSS}
T {1 uA PTAT tail} 40 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MFL model=sg13_hv_nmos spiceprefix=X w=0.3u l=20u ng=1 m=1}
C {lab_pin.sym} 440 490 0 0 {name=p14 lab=TAIL}
C {lab_pin.sym} 400 520 0 0 {name=p15 lab=FLOOR}
C {lab_pin.sym} 440 550 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=p17 lab=VSS}
T {wake-up floor, off once running} 460 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=28u l=4u ng=1 m=1}
C {lab_pin.sym} 860 490 0 0 {name=p18 lab=X}
C {lab_pin.sym} 820 520 0 0 {name=p19 lab=INN}
C {lab_pin.sym} 860 550 0 0 {name=p20 lab=S1}
C {lab_pin.sym} 860 520 0 0 {name=p21 lab=VSS}
T {area for offset, and the long channel halves the Vid that the A1-to-X gap costs} 880 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=28u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=p22 lab=A1}
C {lab_pin.sym} 1240 520 0 0 {name=p23 lab=INP}
C {lab_pin.sym} 1280 550 0 0 {name=p24 lab=S2}
C {lab_pin.sym} 1280 520 0 0 {name=p25 lab=VSS}
T {matched to MN1} 1300 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=RS1 model=rppd spiceprefix=X w=0.5u l=196u b=0 m=1 body=VSS}
C {lab_pin.sym} 1680 490 0 0 {name=p26 lab=S1}
C {lab_pin.sym} 1680 550 0 0 {name=p27 lab=D1}
T {100 kOhm} 1720 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=RS2 model=rppd spiceprefix=X w=0.5u l=196u b=0 m=1 body=VSS}
C {lab_pin.sym} 2100 490 0 0 {name=p28 lab=S2}
C {lab_pin.sym} 2100 550 0 0 {name=p29 lab=D2}
T {matched to RS1} 2140 565 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 750 0 0 {name=p30 lab=X}
C {lab_pin.sym} -20 720 0 0 {name=p31 lab=X}
C {lab_pin.sym} 20 690 0 0 {name=p32 lab=P1}
C {lab_pin.sym} 20 720 0 0 {name=p33 lab=VDDA}
T {mirror load} 40 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 720 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 440 750 0 0 {name=p34 lab=A1}
C {lab_pin.sym} 400 720 0 0 {name=p35 lab=X}
C {lab_pin.sym} 440 690 0 0 {name=p36 lab=P2}
C {lab_pin.sym} 440 720 0 0 {name=p37 lab=VDDA}
T {mirror load} 460 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 840 720 0 0 {name=RP1 model=rppd spiceprefix=X w=0.5u l=588u b=0 m=1 body=VSS}
C {lab_pin.sym} 840 690 0 0 {name=p38 lab=VDDA}
C {lab_pin.sym} 840 750 0 0 {name=p39 lab=P1}
T {300 kOhm} 880 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 1260 720 0 0 {name=RP2 model=rppd spiceprefix=X w=0.5u l=588u b=0 m=1 body=VSS}
C {lab_pin.sym} 1260 690 0 0 {name=p40 lab=VDDA}
C {lab_pin.sym} 1260 750 0 0 {name=p41 lab=P2}
T {matched to RP1} 1300 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 720 0 0 {name=FN model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1700 690 0 0 {name=p42 lab=FLOORB}
C {lab_pin.sym} 1660 720 0 0 {name=p43 lab=FLOOR}
C {lab_pin.sym} 1700 750 0 0 {name=p44 lab=VSS}
C {lab_pin.sym} 1700 720 0 0 {name=p45 lab=VSS}
T {strong, for a low threshold} 1720 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 720 0 0 {name=FP model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 m=1}
C {lab_pin.sym} 2120 750 0 0 {name=p46 lab=FLOORB}
C {lab_pin.sym} 2080 720 0 0 {name=p47 lab=FLOOR}
C {lab_pin.sym} 2120 690 0 0 {name=p48 lab=VDDA}
C {lab_pin.sym} 2120 720 0 0 {name=p49 lab=VDDA}
T {weak} 2140 765 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=BP1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 950 0 0 {name=p50 lab=P1}
C {lab_pin.sym} -20 920 0 0 {name=p51 lab=FLOORB}
C {lab_pin.sym} 20 890 0 0 {name=p52 lab=VDDA}
C {lab_pin.sym} 20 920 0 0 {name=p53 lab=VDDA}
T {bypass of RP1} 40 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 920 0 0 {name=BP2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 950 0 0 {name=p54 lab=P2}
C {lab_pin.sym} 400 920 0 0 {name=p55 lab=FLOORB}
C {lab_pin.sym} 440 890 0 0 {name=p56 lab=VDDA}
C {lab_pin.sym} 440 920 0 0 {name=p57 lab=VDDA}
T {matched to BP1} 460 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 840 920 0 0 {name=CA model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {lab_pin.sym} 840 890 0 0 {name=p58 lab=A1}
C {lab_pin.sym} 840 950 0 0 {name=p59 lab=VSS}
T {2.4 pF} 880 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 920 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {lab_pin.sym} 1280 890 0 0 {name=p60 lab=VDDA}
C {lab_pin.sym} 1240 920 0 0 {name=p61 lab=A1}
C {lab_pin.sym} 1280 950 0 0 {name=p62 lab=OUT}
C {lab_pin.sym} 1280 920 0 0 {name=p63 lab=VSS}
T {gate near 2.2 V at ss and -40 C} 1300 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 920 0 0 {name=MNO model=sg13_hv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 890 0 0 {name=p64 lab=OUT}
C {lab_pin.sym} 1660 920 0 0 {name=p65 lab=NB}
C {lab_pin.sym} 1700 950 0 0 {name=p66 lab=VSS}
C {lab_pin.sym} 1700 920 0 0 {name=p67 lab=VSS}
T {2 uA sink} 1720 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 920 0 0 {name=SA1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 890 0 0 {name=p68 lab=A1}
C {lab_pin.sym} 2080 920 0 0 {name=p69 lab=PD_HV}
C {lab_pin.sym} 2120 950 0 0 {name=p70 lab=VSS}
C {lab_pin.sym} 2120 920 0 0 {name=p71 lab=VSS}
T {follower off} 2140 965 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=SX model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1150 0 0 {name=p72 lab=X}
C {lab_pin.sym} -20 1120 0 0 {name=p73 lab=PD_HVB}
C {lab_pin.sym} 20 1090 0 0 {name=p74 lab=VDDA}
C {lab_pin.sym} 20 1120 0 0 {name=p75 lab=VDDA}
T {mirror gate to its rail} 40 1165 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1120 0 0 {name=SD1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1090 0 0 {name=p76 lab=D1}
C {lab_pin.sym} 400 1120 0 0 {name=p77 lab=PD_HVB}
C {lab_pin.sym} 440 1150 0 0 {name=p78 lab=TAIL}
C {lab_pin.sym} 440 1120 0 0 {name=p79 lab=VSS}
T {a few kOhm in series with RS1} 460 1165 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=SD2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1090 0 0 {name=p80 lab=D2}
C {lab_pin.sym} 820 1120 0 0 {name=p81 lab=PD_HVB}
C {lab_pin.sym} 860 1150 0 0 {name=p82 lab=TAIL}
C {lab_pin.sym} 860 1120 0 0 {name=p83 lab=VSS}
T {matched to SD1} 880 1165 0 0 0.15 0.15 {layer=8}
