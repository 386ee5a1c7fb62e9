v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_comp: typed out by scripts/typeout_sch.tcl from cells/window_comp.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {window_comp: READY window comparator with VREF range and level-down} 0 -120 0 0 0.25 0.25 {}
T {bias} 0 -90 0 0 0.25 0.25 {}
T {load followers} 0 -60 0 0 0.25 0.25 {}
T {upper comparator, Vid above the window} 0 -30 0 0 0.25 0.25 {}
T {lower comparator, Vid below the window} 0 0 0 0 0.25 0.25 {}
T {VREF low limit} 0 30 0 0 0.25 0.25 {}
T {amplifier gate off the high rail} 0 60 0 0 0.25 0.25 {}
T {The follower keeps VREF at least 0.87 V below VDDA, so the high-side check} 0 90 0 0 0.25 0.25 {}
T {watches its gate (A1), which the amplifier drives to VDDA when VDDA is too} 0 120 0 0 0.25 0.25 {}
T {low for the loop. The level sits I R below VDDA with a PTAT I (0.45 V at} 0 150 0 0 0.25 0.25 {}
T {slow_cold, 0.55 V at tt, 0.71 V at fast_hot), so the check trips between} 0 180 0 0 0.25 0.25 {}
T {VDDA 2.71 and 2.78 V, while at 3.0 V A1 sits 0.74 to 0.93 V below VDDA.} 0 210 0 0 0.25 0.25 {}
T {At fast_hot it also covers the collector cascodes, which run out of} 0 240 0 0 0.25 0.25 {}
T {headroom near 2.5 V there while A1 still has 0.44 V.} 0 270 0 0 0.25 0.25 {}
T {power-down levels of the comparator inputs} 0 300 0 0 0.25 0.25 {}
T {The tails also carry the n-wells of the 200 um2 pairs. A floating tail} 0 330 0 0 0.25 0.25 {}
T {leaks towards VSS in power-down, and its step back to VDDA at release} 0 360 0 0 0.25 0.25 {}
T {would lift the pair gates far above VDDA. All four sit at VDDA in} 0 390 0 0 0.25 0.25 {}
T {power-down, so the pairs stay off and every wake-up starts from the same} 0 420 0 0 0.25 0.25 {}
T {state. window1 and window2 follow through their resistors.} 0 450 0 0 0.25 0.25 {}
T {comparator pairs carrying their tails} 0 480 0 0 0.25 0.25 {}
T {A pair whose gates sit near VDDA carries no current, and its comparator} 0 510 0 0 0.25 0.25 {}
T {then reads inside the window. Each tail sits 1.1 to 1.9 V below VDDA once} 0 540 0 0 0.25 0.25 {}
T {its pair conducts and near VDDA while it is off, so WIN also waits for} 0 570 0 0 0.25 0.25 {}
T {both tails to come down.} 0 600 0 0 0.25 0.25 {}
T {ready logic} 0 630 0 0 0.25 0.25 {}
T {level-down to VDD_CORE} 0 660 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=LOAD1}
C {iopin.sym} -200 30 0 0 {name=p1 lab=LOAD2}
C {iopin.sym} -200 60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 90 0 0 {name=p3 lab=AMP_GATE}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CORE_OK}
C {iopin.sym} -200 150 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -200 180 0 0 {name=p6 lab=PD_HV}
C {iopin.sym} -200 210 0 0 {name=p7 lab=WIN}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 270 0 0 {name=p9 lab=VDD_CORE}
C {iopin.sym} -200 300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 790 0 0 {name=Cpbias model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 0 760 0 0 {name=p11 lab=PBIAS}
C {lab_pin.sym} 0 820 0 0 {name=p12 lab=VDDA}
T {0.15 pF, steadies PBIAS against drain kicks} 40 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 790 0 0 {name=Mbias_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 820 0 0 {name=p13 lab=nbias}
C {lab_pin.sym} 400 790 0 0 {name=p14 lab=PBIAS}
C {lab_pin.sym} 440 760 0 0 {name=p15 lab=VDDA}
C {lab_pin.sym} 440 790 0 0 {name=p16 lab=VDDA}
T {half the bias diode, 0.5 uA} 460 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 790 0 0 {name=Mbias_diode model=sg13_hv_nmos spiceprefix=X w=1u l=40u ng=2 m=1}
C {lab_pin.sym} 860 760 0 0 {name=p17 lab=nbias}
C {lab_pin.sym} 820 790 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 860 820 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 860 790 0 0 {name=p20 lab=VSS}
T {0.5u fingers like the sinks, long for matching} 880 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 790 0 0 {name=Mbias_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 760 0 0 {name=p21 lab=nbias}
C {lab_pin.sym} 1240 790 0 0 {name=p22 lab=PD_HV}
C {lab_pin.sym} 1280 820 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 1280 790 0 0 {name=p24 lab=VSS}
T {small, only clamps nbias in power-down} 1300 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 790 0 0 {name=Mfollow1 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 1700 760 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 1660 790 0 0 {name=p26 lab=LOAD1}
C {lab_pin.sym} 1700 820 0 0 {name=p27 lab=shift1}
C {lab_pin.sym} 1700 790 0 0 {name=p28 lab=VSS}
T {50 um2, the most that keeps LOAD1 below 50 fF} 1720 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 790 0 0 {name=Rwindow1 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 2100 760 0 0 {name=p29 lab=shift1}
C {lab_pin.sym} 2100 820 0 0 {name=p30 lab=window1}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 2140 835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 990 0 0 {name=Msink1 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 20 960 0 0 {name=p31 lab=window1}
C {lab_pin.sym} -20 990 0 0 {name=p32 lab=nbias}
C {lab_pin.sym} 20 1020 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 20 990 0 0 {name=p34 lab=VSS}
T {1 uA, twice the diode, long for matching} 40 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 990 0 0 {name=Mfollow2 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 440 960 0 0 {name=p35 lab=VDDA}
C {lab_pin.sym} 400 990 0 0 {name=p36 lab=LOAD2}
C {lab_pin.sym} 440 1020 0 0 {name=p37 lab=shift2}
C {lab_pin.sym} 440 990 0 0 {name=p38 lab=VSS}
T {50 um2, the most that keeps LOAD2 below 50 fF} 460 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 840 990 0 0 {name=Rwindow2 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 840 960 0 0 {name=p39 lab=shift2}
C {lab_pin.sym} 840 1020 0 0 {name=p40 lab=window2}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 880 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 990 0 0 {name=Msink2 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 1280 960 0 0 {name=p41 lab=window2}
C {lab_pin.sym} 1240 990 0 0 {name=p42 lab=nbias}
C {lab_pin.sym} 1280 1020 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 1280 990 0 0 {name=p44 lab=VSS}
T {1 uA, twice the diode, long for matching} 1300 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 990 0 0 {name=Mupper_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1020 0 0 {name=p45 lab=upper_tail}
C {lab_pin.sym} 1660 990 0 0 {name=p46 lab=PBIAS}
C {lab_pin.sym} 1700 960 0 0 {name=p47 lab=VDDA}
C {lab_pin.sym} 1700 990 0 0 {name=p48 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 990 0 0 {name=Mupper_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 2120 1020 0 0 {name=p49 lab=upper_pre_plus}
C {lab_pin.sym} 2080 990 0 0 {name=p50 lab=shift2}
C {lab_pin.sym} 2120 960 0 0 {name=p51 lab=upper_tail}
C {lab_pin.sym} 2120 990 0 0 {name=p52 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 2140 1035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1190 0 0 {name=Mupper_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 20 1220 0 0 {name=p53 lab=upper_pre_minus}
C {lab_pin.sym} -20 1190 0 0 {name=p54 lab=window1}
C {lab_pin.sym} 20 1160 0 0 {name=p55 lab=upper_tail}
C {lab_pin.sym} 20 1190 0 0 {name=p56 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 40 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1190 0 0 {name=Mupper_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 440 1220 0 0 {name=p57 lab=upper_trim_drain}
C {lab_pin.sym} 400 1190 0 0 {name=p58 lab=window1}
C {lab_pin.sym} 440 1160 0 0 {name=p59 lab=upper_tail}
C {lab_pin.sym} 440 1190 0 0 {name=p60 lab=upper_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 460 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1190 0 0 {name=Mupper_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 1220 0 0 {name=p61 lab=upper_pre_minus}
C {lab_pin.sym} 820 1190 0 0 {name=p62 lab=upper_fault}
C {lab_pin.sym} 860 1160 0 0 {name=p63 lab=upper_trim_drain}
C {lab_pin.sym} 860 1190 0 0 {name=p64 lab=upper_tail}
T {minimum, passes only the trim current} 880 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1190 0 0 {name=Mupper_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 1160 0 0 {name=p65 lab=upper_pre_plus}
C {lab_pin.sym} 1240 1190 0 0 {name=p66 lab=upper_fault}
C {lab_pin.sym} 1280 1220 0 0 {name=p67 lab=upper_trim_drain}
C {lab_pin.sym} 1280 1190 0 0 {name=p68 lab=VSS}
T {minimum, passes only the trim current} 1300 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1190 0 0 {name=Mupper_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1700 1160 0 0 {name=p69 lab=upper_pre_plus}
C {lab_pin.sym} 1660 1190 0 0 {name=p70 lab=upper_pre_plus}
C {lab_pin.sym} 1700 1220 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 1700 1190 0 0 {name=p72 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1720 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1190 0 0 {name=Mupper_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 2120 1160 0 0 {name=p73 lab=upper_pre_minus}
C {lab_pin.sym} 2080 1190 0 0 {name=p74 lab=upper_pre_minus}
C {lab_pin.sym} 2120 1220 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 2120 1190 0 0 {name=p76 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 2140 1235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1390 0 0 {name=Mupper_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1420 0 0 {name=p77 lab=upper_second_tail}
C {lab_pin.sym} -20 1390 0 0 {name=p78 lab=PBIAS}
C {lab_pin.sym} 20 1360 0 0 {name=p79 lab=VDDA}
C {lab_pin.sym} 20 1390 0 0 {name=p80 lab=VDDA}
T {1 uA, copy of the bias diode} 40 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1390 0 0 {name=Mupper_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 440 1420 0 0 {name=p81 lab=upper_gain_plus}
C {lab_pin.sym} 400 1390 0 0 {name=p82 lab=upper_pre_plus}
C {lab_pin.sym} 440 1360 0 0 {name=p83 lab=upper_second_tail}
C {lab_pin.sym} 440 1390 0 0 {name=p84 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 460 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1390 0 0 {name=Mupper_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 860 1420 0 0 {name=p85 lab=upper_gain_minus}
C {lab_pin.sym} 820 1390 0 0 {name=p86 lab=upper_pre_minus}
C {lab_pin.sym} 860 1360 0 0 {name=p87 lab=upper_second_tail}
C {lab_pin.sym} 860 1390 0 0 {name=p88 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 880 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1390 0 0 {name=Mupper_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1360 0 0 {name=p89 lab=upper_gain_plus}
C {lab_pin.sym} 1240 1390 0 0 {name=p90 lab=upper_gain_plus}
C {lab_pin.sym} 1280 1420 0 0 {name=p91 lab=VSS}
C {lab_pin.sym} 1280 1390 0 0 {name=p92 lab=VSS}
T {short, keeps this node fast} 1300 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1390 0 0 {name=Mupper_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1360 0 0 {name=p93 lab=upper_gain_minus}
C {lab_pin.sym} 1660 1390 0 0 {name=p94 lab=upper_gain_minus}
C {lab_pin.sym} 1700 1420 0 0 {name=p95 lab=VSS}
C {lab_pin.sym} 1700 1390 0 0 {name=p96 lab=VSS}
T {short, keeps this node fast} 1720 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1390 0 0 {name=Mupper_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1360 0 0 {name=p97 lab=upper_gain_plus}
C {lab_pin.sym} 2080 1390 0 0 {name=p98 lab=upper_gain_minus}
C {lab_pin.sym} 2120 1420 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 2120 1390 0 0 {name=p100 lab=VSS}
T {half the diode, doubles the gain without latching} 2140 1435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1590 0 0 {name=Mupper_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1560 0 0 {name=p101 lab=upper_gain_minus}
C {lab_pin.sym} -20 1590 0 0 {name=p102 lab=upper_gain_plus}
C {lab_pin.sym} 20 1620 0 0 {name=p103 lab=VSS}
C {lab_pin.sym} 20 1590 0 0 {name=p104 lab=VSS}
T {half the diode, doubles the gain without latching} 40 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1590 0 0 {name=Mupper_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1560 0 0 {name=p105 lab=upper_return}
C {lab_pin.sym} 400 1590 0 0 {name=p106 lab=upper_gain_plus}
C {lab_pin.sym} 440 1620 0 0 {name=p107 lab=VSS}
C {lab_pin.sym} 440 1590 0 0 {name=p108 lab=VSS}
T {half the diode, output current near 0.3 uA} 460 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1590 0 0 {name=Mupper_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1560 0 0 {name=p109 lab=upper_stage2}
C {lab_pin.sym} 820 1590 0 0 {name=p110 lab=upper_gain_minus}
C {lab_pin.sym} 860 1620 0 0 {name=p111 lab=VSS}
C {lab_pin.sym} 860 1590 0 0 {name=p112 lab=VSS}
T {half the diode, output current near 0.3 uA} 880 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1590 0 0 {name=Mupper_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1620 0 0 {name=p113 lab=upper_return}
C {lab_pin.sym} 1240 1590 0 0 {name=p114 lab=upper_return}
C {lab_pin.sym} 1280 1560 0 0 {name=p115 lab=VDDA}
C {lab_pin.sym} 1280 1590 0 0 {name=p116 lab=VDDA}
T {small, fast mirror} 1300 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1590 0 0 {name=Mupper_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 1620 0 0 {name=p117 lab=upper_stage2}
C {lab_pin.sym} 1660 1590 0 0 {name=p118 lab=upper_return}
C {lab_pin.sym} 1700 1560 0 0 {name=p119 lab=VDDA}
C {lab_pin.sym} 1700 1590 0 0 {name=p120 lab=VDDA}
T {small, fast mirror} 1720 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1590 0 0 {name=Mupper_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1560 0 0 {name=p121 lab=upper_stage2}
C {lab_pin.sym} 2080 1590 0 0 {name=p122 lab=PD_HV}
C {lab_pin.sym} 2120 1620 0 0 {name=p123 lab=VSS}
C {lab_pin.sym} 2120 1590 0 0 {name=p124 lab=VSS}
T {small, only sets a level in power-down} 2140 1635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1790 0 0 {name=Mupper_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1760 0 0 {name=p125 lab=upper_fault}
C {lab_pin.sym} -20 1790 0 0 {name=p126 lab=upper_stage2}
C {lab_pin.sym} 20 1820 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} 20 1790 0 0 {name=p128 lab=VSS}
T {minimum logic} 40 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1790 0 0 {name=Mupper_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1820 0 0 {name=p129 lab=upper_fault}
C {lab_pin.sym} 400 1790 0 0 {name=p130 lab=upper_stage2}
C {lab_pin.sym} 440 1760 0 0 {name=p131 lab=VDDA}
C {lab_pin.sym} 440 1790 0 0 {name=p132 lab=VDDA}
T {minimum logic} 460 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1790 0 0 {name=Mlower_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1820 0 0 {name=p133 lab=lower_tail}
C {lab_pin.sym} 820 1790 0 0 {name=p134 lab=PBIAS}
C {lab_pin.sym} 860 1760 0 0 {name=p135 lab=VDDA}
C {lab_pin.sym} 860 1790 0 0 {name=p136 lab=VDDA}
T {1 uA, copy of the bias diode} 880 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1790 0 0 {name=Mlower_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1280 1820 0 0 {name=p137 lab=lower_pre_plus}
C {lab_pin.sym} 1240 1790 0 0 {name=p138 lab=shift1}
C {lab_pin.sym} 1280 1760 0 0 {name=p139 lab=lower_tail}
C {lab_pin.sym} 1280 1790 0 0 {name=p140 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1300 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1790 0 0 {name=Mlower_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1700 1820 0 0 {name=p141 lab=lower_pre_minus}
C {lab_pin.sym} 1660 1790 0 0 {name=p142 lab=window2}
C {lab_pin.sym} 1700 1760 0 0 {name=p143 lab=lower_tail}
C {lab_pin.sym} 1700 1790 0 0 {name=p144 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1720 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1790 0 0 {name=Mlower_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 2120 1820 0 0 {name=p145 lab=lower_trim_drain}
C {lab_pin.sym} 2080 1790 0 0 {name=p146 lab=window2}
C {lab_pin.sym} 2120 1760 0 0 {name=p147 lab=lower_tail}
C {lab_pin.sym} 2120 1790 0 0 {name=p148 lab=lower_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 2140 1835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1990 0 0 {name=Mlower_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2020 0 0 {name=p149 lab=lower_pre_minus}
C {lab_pin.sym} -20 1990 0 0 {name=p150 lab=lower_fault}
C {lab_pin.sym} 20 1960 0 0 {name=p151 lab=lower_trim_drain}
C {lab_pin.sym} 20 1990 0 0 {name=p152 lab=lower_tail}
T {minimum, passes only the trim current} 40 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1990 0 0 {name=Mlower_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1960 0 0 {name=p153 lab=lower_pre_plus}
C {lab_pin.sym} 400 1990 0 0 {name=p154 lab=lower_fault}
C {lab_pin.sym} 440 2020 0 0 {name=p155 lab=lower_trim_drain}
C {lab_pin.sym} 440 1990 0 0 {name=p156 lab=VSS}
T {minimum, passes only the trim current} 460 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1990 0 0 {name=Mlower_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 860 1960 0 0 {name=p157 lab=lower_pre_plus}
C {lab_pin.sym} 820 1990 0 0 {name=p158 lab=lower_pre_plus}
C {lab_pin.sym} 860 2020 0 0 {name=p159 lab=VSS}
C {lab_pin.sym} 860 1990 0 0 {name=p160 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 880 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1990 0 0 {name=Mlower_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1280 1960 0 0 {name=p161 lab=lower_pre_minus}
C {lab_pin.sym} 1240 1990 0 0 {name=p162 lab=lower_pre_minus}
C {lab_pin.sym} 1280 2020 0 0 {name=p163 lab=VSS}
C {lab_pin.sym} 1280 1990 0 0 {name=p164 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1300 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1990 0 0 {name=Mlower_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2020 0 0 {name=p165 lab=lower_second_tail}
C {lab_pin.sym} 1660 1990 0 0 {name=p166 lab=PBIAS}
C {lab_pin.sym} 1700 1960 0 0 {name=p167 lab=VDDA}
C {lab_pin.sym} 1700 1990 0 0 {name=p168 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1990 0 0 {name=Mlower_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 2020 0 0 {name=p169 lab=lower_gain_plus}
C {lab_pin.sym} 2080 1990 0 0 {name=p170 lab=lower_pre_plus}
C {lab_pin.sym} 2120 1960 0 0 {name=p171 lab=lower_second_tail}
C {lab_pin.sym} 2120 1990 0 0 {name=p172 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 2140 2035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2190 0 0 {name=Mlower_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 20 2220 0 0 {name=p173 lab=lower_gain_minus}
C {lab_pin.sym} -20 2190 0 0 {name=p174 lab=lower_pre_minus}
C {lab_pin.sym} 20 2160 0 0 {name=p175 lab=lower_second_tail}
C {lab_pin.sym} 20 2190 0 0 {name=p176 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 40 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2190 0 0 {name=Mlower_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 2160 0 0 {name=p177 lab=lower_gain_plus}
C {lab_pin.sym} 400 2190 0 0 {name=p178 lab=lower_gain_plus}
C {lab_pin.sym} 440 2220 0 0 {name=p179 lab=VSS}
C {lab_pin.sym} 440 2190 0 0 {name=p180 lab=VSS}
T {short, keeps this node fast} 460 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2190 0 0 {name=Mlower_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 860 2160 0 0 {name=p181 lab=lower_gain_minus}
C {lab_pin.sym} 820 2190 0 0 {name=p182 lab=lower_gain_minus}
C {lab_pin.sym} 860 2220 0 0 {name=p183 lab=VSS}
C {lab_pin.sym} 860 2190 0 0 {name=p184 lab=VSS}
T {short, keeps this node fast} 880 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2190 0 0 {name=Mlower_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 2160 0 0 {name=p185 lab=lower_gain_plus}
C {lab_pin.sym} 1240 2190 0 0 {name=p186 lab=lower_gain_minus}
C {lab_pin.sym} 1280 2220 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 1280 2190 0 0 {name=p188 lab=VSS}
T {half the diode, doubles the gain without latching} 1300 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2190 0 0 {name=Mlower_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2160 0 0 {name=p189 lab=lower_gain_minus}
C {lab_pin.sym} 1660 2190 0 0 {name=p190 lab=lower_gain_plus}
C {lab_pin.sym} 1700 2220 0 0 {name=p191 lab=VSS}
C {lab_pin.sym} 1700 2190 0 0 {name=p192 lab=VSS}
T {half the diode, doubles the gain without latching} 1720 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2190 0 0 {name=Mlower_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 2160 0 0 {name=p193 lab=lower_return}
C {lab_pin.sym} 2080 2190 0 0 {name=p194 lab=lower_gain_plus}
C {lab_pin.sym} 2120 2220 0 0 {name=p195 lab=VSS}
C {lab_pin.sym} 2120 2190 0 0 {name=p196 lab=VSS}
T {half the diode, output current near 0.3 uA} 2140 2235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2390 0 0 {name=Mlower_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 2360 0 0 {name=p197 lab=lower_stage2}
C {lab_pin.sym} -20 2390 0 0 {name=p198 lab=lower_gain_minus}
C {lab_pin.sym} 20 2420 0 0 {name=p199 lab=VSS}
C {lab_pin.sym} 20 2390 0 0 {name=p200 lab=VSS}
T {half the diode, output current near 0.3 uA} 40 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2390 0 0 {name=Mlower_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2420 0 0 {name=p201 lab=lower_return}
C {lab_pin.sym} 400 2390 0 0 {name=p202 lab=lower_return}
C {lab_pin.sym} 440 2360 0 0 {name=p203 lab=VDDA}
C {lab_pin.sym} 440 2390 0 0 {name=p204 lab=VDDA}
T {small, fast mirror} 460 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2390 0 0 {name=Mlower_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2420 0 0 {name=p205 lab=lower_stage2}
C {lab_pin.sym} 820 2390 0 0 {name=p206 lab=lower_return}
C {lab_pin.sym} 860 2360 0 0 {name=p207 lab=VDDA}
C {lab_pin.sym} 860 2390 0 0 {name=p208 lab=VDDA}
T {small, fast mirror} 880 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2390 0 0 {name=Mlower_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2360 0 0 {name=p209 lab=lower_stage2}
C {lab_pin.sym} 1240 2390 0 0 {name=p210 lab=PD_HV}
C {lab_pin.sym} 1280 2420 0 0 {name=p211 lab=VSS}
C {lab_pin.sym} 1280 2390 0 0 {name=p212 lab=VSS}
T {small, only sets a level in power-down} 1300 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2390 0 0 {name=Mlower_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2360 0 0 {name=p213 lab=lower_fault}
C {lab_pin.sym} 1660 2390 0 0 {name=p214 lab=lower_stage2}
C {lab_pin.sym} 1700 2420 0 0 {name=p215 lab=VSS}
C {lab_pin.sym} 1700 2390 0 0 {name=p216 lab=VSS}
T {minimum logic} 1720 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2390 0 0 {name=Mlower_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2420 0 0 {name=p217 lab=lower_fault}
C {lab_pin.sym} 2080 2390 0 0 {name=p218 lab=lower_stage2}
C {lab_pin.sym} 2120 2360 0 0 {name=p219 lab=VDDA}
C {lab_pin.sym} 2120 2390 0 0 {name=p220 lab=VDDA}
T {minimum logic} 2140 2435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2590 0 0 {name=Mvref_low_pull1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 2620 0 0 {name=p221 lab=vref_low_stack}
C {lab_pin.sym} -20 2590 0 0 {name=p222 lab=PBIAS}
C {lab_pin.sym} 20 2560 0 0 {name=p223 lab=VDDA}
C {lab_pin.sym} 20 2590 0 0 {name=p224 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 40 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2590 0 0 {name=Mvref_low_pull2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 2620 0 0 {name=p225 lab=vref_low}
C {lab_pin.sym} 400 2590 0 0 {name=p226 lab=PBIAS}
C {lab_pin.sym} 440 2560 0 0 {name=p227 lab=vref_low_stack}
C {lab_pin.sym} 440 2590 0 0 {name=p228 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 460 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2590 0 0 {name=Mvref_low_gate model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2560 0 0 {name=p229 lab=vref_low}
C {lab_pin.sym} 820 2590 0 0 {name=p230 lab=VREF}
C {lab_pin.sym} 860 2620 0 0 {name=p231 lab=VSS}
C {lab_pin.sym} 860 2590 0 0 {name=p232 lab=VSS}
T {wide, trips near 0.5 V at 0.15 uA} 880 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2590 0 0 {name=Mvref_low_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2560 0 0 {name=p233 lab=vref_low}
C {lab_pin.sym} 1240 2590 0 0 {name=p234 lab=PD_HV}
C {lab_pin.sym} 1280 2620 0 0 {name=p235 lab=VSS}
C {lab_pin.sym} 1280 2590 0 0 {name=p236 lab=VSS}
T {small, only sets a level in power-down} 1300 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 2590 0 0 {name=Rgate_level model=rppd spiceprefix=X w=0.5u l=960u b=0 m=1 body=VSS}
C {lab_pin.sym} 1680 2560 0 0 {name=p237 lab=VDDA}
C {lab_pin.sym} 1680 2620 0 0 {name=p238 lab=gate_level}
T {500 kOhm, 0.5 V at 1 uA} 1720 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2590 0 0 {name=Mgate_level_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 2120 2560 0 0 {name=p239 lab=gate_level}
C {lab_pin.sym} 2080 2590 0 0 {name=p240 lab=nbias}
C {lab_pin.sym} 2120 2620 0 0 {name=p241 lab=VSS}
C {lab_pin.sym} 2120 2590 0 0 {name=p242 lab=VSS}
T {1 uA, twice the diode, short because every um2 on nbias slows the wake-up} 2140 2635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2790 0 0 {name=Mgate_tail model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 2760 0 0 {name=p243 lab=gate_tail}
C {lab_pin.sym} -20 2790 0 0 {name=p244 lab=nbias}
C {lab_pin.sym} 20 2820 0 0 {name=p245 lab=VSS}
C {lab_pin.sym} 20 2790 0 0 {name=p246 lab=VSS}
T {0.25 uA} 40 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2790 0 0 {name=Mgate_sense model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2760 0 0 {name=p247 lab=gate_mirror}
C {lab_pin.sym} 400 2790 0 0 {name=p248 lab=AMP_GATE}
C {lab_pin.sym} 440 2820 0 0 {name=p249 lab=gate_tail}
C {lab_pin.sym} 440 2790 0 0 {name=p250 lab=VSS}
T {small, because its drain and source follow VDDA and couple a supply step into A1} 460 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2790 0 0 {name=Mgate_reference model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2760 0 0 {name=p251 lab=VDDA}
C {lab_pin.sym} 820 2790 0 0 {name=p252 lab=gate_level}
C {lab_pin.sym} 860 2820 0 0 {name=p253 lab=gate_tail}
C {lab_pin.sym} 860 2790 0 0 {name=p254 lab=VSS}
T {matched to the sense device} 880 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2790 0 0 {name=Mgate_diode model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 2820 0 0 {name=p255 lab=gate_mirror}
C {lab_pin.sym} 1240 2790 0 0 {name=p256 lab=gate_mirror}
C {lab_pin.sym} 1280 2760 0 0 {name=p257 lab=VDDA}
C {lab_pin.sym} 1280 2790 0 0 {name=p258 lab=VDDA}
T {carries the sense share of the tail} 1300 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2790 0 0 {name=Mgate_copy model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2820 0 0 {name=p259 lab=gate_high}
C {lab_pin.sym} 1660 2790 0 0 {name=p260 lab=gate_mirror}
C {lab_pin.sym} 1700 2760 0 0 {name=p261 lab=VDDA}
C {lab_pin.sym} 1700 2790 0 0 {name=p262 lab=VDDA}
T {twice the sense share against the sink, trips at a balanced pair} 1720 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2790 0 0 {name=Mgate_bleed model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 2120 2760 0 0 {name=p263 lab=gate_mirror}
C {lab_pin.sym} 2080 2790 0 0 {name=p264 lab=nbias}
C {lab_pin.sym} 2120 2820 0 0 {name=p265 lab=VSS}
C {lab_pin.sym} 2120 2790 0 0 {name=p266 lab=VSS}
T {about 0.05 uA keeps the diode on when A1 is far below the level, where the DC sweeps of the drift bench at 3.6 V did not converge} 2140 2835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2990 0 0 {name=Mgate_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 2960 0 0 {name=p267 lab=gate_high}
C {lab_pin.sym} -20 2990 0 0 {name=p268 lab=nbias}
C {lab_pin.sym} 20 3020 0 0 {name=p269 lab=VSS}
C {lab_pin.sym} 20 2990 0 0 {name=p270 lab=VSS}
T {0.25 uA, equal to the tail} 40 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2990 0 0 {name=Mpd_n_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2960 0 0 {name=p271 lab=pd_n}
C {lab_pin.sym} 400 2990 0 0 {name=p272 lab=PD_HV}
C {lab_pin.sym} 440 3020 0 0 {name=p273 lab=VSS}
C {lab_pin.sym} 440 2990 0 0 {name=p274 lab=VSS}
T {minimum logic} 460 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2990 0 0 {name=Mpd_n_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3020 0 0 {name=p275 lab=pd_n}
C {lab_pin.sym} 820 2990 0 0 {name=p276 lab=PD_HV}
C {lab_pin.sym} 860 2960 0 0 {name=p277 lab=VDDA}
C {lab_pin.sym} 860 2990 0 0 {name=p278 lab=VDDA}
T {minimum logic} 880 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2990 0 0 {name=Mgate_off model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 3020 0 0 {name=p279 lab=gate_high}
C {lab_pin.sym} 1240 2990 0 0 {name=p280 lab=pd_n}
C {lab_pin.sym} 1280 2960 0 0 {name=p281 lab=VDDA}
C {lab_pin.sym} 1280 2990 0 0 {name=p282 lab=VDDA}
T {small, reads as high in power-down} 1300 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2990 0 0 {name=Mgate_ok_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2960 0 0 {name=p283 lab=amp_gate_ok}
C {lab_pin.sym} 1660 2990 0 0 {name=p284 lab=gate_high}
C {lab_pin.sym} 1700 3020 0 0 {name=p285 lab=VSS}
C {lab_pin.sym} 1700 2990 0 0 {name=p286 lab=VSS}
T {minimum logic} 1720 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2990 0 0 {name=Mgate_ok_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3020 0 0 {name=p287 lab=amp_gate_ok}
C {lab_pin.sym} 2080 2990 0 0 {name=p288 lab=gate_high}
C {lab_pin.sym} 2120 2960 0 0 {name=p289 lab=VDDA}
C {lab_pin.sym} 2120 2990 0 0 {name=p290 lab=VDDA}
T {minimum logic} 2140 3035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3190 0 0 {name=Mupper_tail_hold model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3220 0 0 {name=p291 lab=upper_tail}
C {lab_pin.sym} -20 3190 0 0 {name=p292 lab=pd_n}
C {lab_pin.sym} 20 3160 0 0 {name=p293 lab=VDDA}
C {lab_pin.sym} 20 3190 0 0 {name=p294 lab=VDDA}
T {minimum switch, only sets a level} 40 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3190 0 0 {name=Mlower_tail_hold model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3220 0 0 {name=p295 lab=lower_tail}
C {lab_pin.sym} 400 3190 0 0 {name=p296 lab=pd_n}
C {lab_pin.sym} 440 3160 0 0 {name=p297 lab=VDDA}
C {lab_pin.sym} 440 3190 0 0 {name=p298 lab=VDDA}
T {minimum switch, only sets a level} 460 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3190 0 0 {name=Mshift1_hold model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3220 0 0 {name=p299 lab=shift1}
C {lab_pin.sym} 820 3190 0 0 {name=p300 lab=pd_n}
C {lab_pin.sym} 860 3160 0 0 {name=p301 lab=VDDA}
C {lab_pin.sym} 860 3190 0 0 {name=p302 lab=VDDA}
T {minimum switch, only sets a level} 880 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3190 0 0 {name=Mshift2_hold model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3220 0 0 {name=p303 lab=shift2}
C {lab_pin.sym} 1240 3190 0 0 {name=p304 lab=pd_n}
C {lab_pin.sym} 1280 3160 0 0 {name=p305 lab=VDDA}
C {lab_pin.sym} 1280 3190 0 0 {name=p306 lab=VDDA}
T {minimum switch, only sets a level} 1300 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3190 0 0 {name=Mpairs_upper model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 3220 0 0 {name=p307 lab=pairs_stack}
C {lab_pin.sym} 1660 3190 0 0 {name=p308 lab=upper_tail}
C {lab_pin.sym} 1700 3160 0 0 {name=p309 lab=VDDA}
C {lab_pin.sym} 1700 3190 0 0 {name=p310 lab=VDDA}
T {wide, beats the sink with little more than a threshold of drive} 1720 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3190 0 0 {name=Mpairs_lower model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 3220 0 0 {name=p311 lab=pairs_live}
C {lab_pin.sym} 2080 3190 0 0 {name=p312 lab=lower_tail}
C {lab_pin.sym} 2120 3160 0 0 {name=p313 lab=pairs_stack}
C {lab_pin.sym} 2120 3190 0 0 {name=p314 lab=VDDA}
T {in series, so both pairs must conduct} 2140 3235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3390 0 0 {name=Mpairs_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 3360 0 0 {name=p315 lab=pairs_live}
C {lab_pin.sym} -20 3390 0 0 {name=p316 lab=nbias}
C {lab_pin.sym} 20 3420 0 0 {name=p317 lab=VSS}
C {lab_pin.sym} 20 3390 0 0 {name=p318 lab=VSS}
T {0.25 uA} 40 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3390 0 0 {name=Mpairs_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 440 3360 0 0 {name=p319 lab=pairs_live}
C {lab_pin.sym} 400 3390 0 0 {name=p320 lab=PD_HV}
C {lab_pin.sym} 440 3420 0 0 {name=p321 lab=VSS}
C {lab_pin.sym} 440 3390 0 0 {name=p322 lab=VSS}
T {small, only sets a level in power-down} 460 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3390 0 0 {name=Mpairs_idle_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3360 0 0 {name=p323 lab=pairs_idle}
C {lab_pin.sym} 820 3390 0 0 {name=p324 lab=pairs_live}
C {lab_pin.sym} 860 3420 0 0 {name=p325 lab=VSS}
C {lab_pin.sym} 860 3390 0 0 {name=p326 lab=VSS}
T {minimum logic} 880 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3390 0 0 {name=Mpairs_idle_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3420 0 0 {name=p327 lab=pairs_idle}
C {lab_pin.sym} 1240 3390 0 0 {name=p328 lab=pairs_live}
C {lab_pin.sym} 1280 3360 0 0 {name=p329 lab=VDDA}
C {lab_pin.sym} 1280 3390 0 0 {name=p330 lab=VDDA}
T {minimum logic} 1300 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3390 0 0 {name=Mlimits_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3420 0 0 {name=p331 lab=limits_stack1}
C {lab_pin.sym} 1660 3390 0 0 {name=p332 lab=upper_fault}
C {lab_pin.sym} 1700 3360 0 0 {name=p333 lab=VDDA}
C {lab_pin.sym} 1700 3390 0 0 {name=p334 lab=VDDA}
T {minimum logic} 1720 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3390 0 0 {name=Mlimits_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3420 0 0 {name=p335 lab=limits_stack2}
C {lab_pin.sym} 2080 3390 0 0 {name=p336 lab=lower_fault}
C {lab_pin.sym} 2120 3360 0 0 {name=p337 lab=limits_stack1}
C {lab_pin.sym} 2120 3390 0 0 {name=p338 lab=VDDA}
T {minimum logic} 2140 3435 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3590 0 0 {name=Mlimits_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3620 0 0 {name=p339 lab=limits_stack3}
C {lab_pin.sym} -20 3590 0 0 {name=p340 lab=vref_low}
C {lab_pin.sym} 20 3560 0 0 {name=p341 lab=limits_stack2}
C {lab_pin.sym} 20 3590 0 0 {name=p342 lab=VDDA}
T {minimum logic} 40 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3590 0 0 {name=Mlimits_p4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3620 0 0 {name=p343 lab=limits_ok}
C {lab_pin.sym} 400 3590 0 0 {name=p344 lab=pairs_idle}
C {lab_pin.sym} 440 3560 0 0 {name=p345 lab=limits_stack3}
C {lab_pin.sym} 440 3590 0 0 {name=p346 lab=VDDA}
T {minimum logic} 460 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3590 0 0 {name=Mlimits_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3560 0 0 {name=p347 lab=limits_ok}
C {lab_pin.sym} 820 3590 0 0 {name=p348 lab=upper_fault}
C {lab_pin.sym} 860 3620 0 0 {name=p349 lab=VSS}
C {lab_pin.sym} 860 3590 0 0 {name=p350 lab=VSS}
T {minimum logic} 880 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3590 0 0 {name=Mlimits_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3560 0 0 {name=p351 lab=limits_ok}
C {lab_pin.sym} 1240 3590 0 0 {name=p352 lab=lower_fault}
C {lab_pin.sym} 1280 3620 0 0 {name=p353 lab=VSS}
C {lab_pin.sym} 1280 3590 0 0 {name=p354 lab=VSS}
T {minimum logic} 1300 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3590 0 0 {name=Mlimits_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3560 0 0 {name=p355 lab=limits_ok}
C {lab_pin.sym} 1660 3590 0 0 {name=p356 lab=vref_low}
C {lab_pin.sym} 1700 3620 0 0 {name=p357 lab=VSS}
C {lab_pin.sym} 1700 3590 0 0 {name=p358 lab=VSS}
T {minimum logic} 1720 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3590 0 0 {name=Mlimits_n4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3560 0 0 {name=p359 lab=limits_ok}
C {lab_pin.sym} 2080 3590 0 0 {name=p360 lab=pairs_idle}
C {lab_pin.sym} 2120 3620 0 0 {name=p361 lab=VSS}
C {lab_pin.sym} 2120 3590 0 0 {name=p362 lab=VSS}
T {minimum logic} 2140 3635 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3790 0 0 {name=Mnot_ready_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3820 0 0 {name=p363 lab=not_ready}
C {lab_pin.sym} -20 3790 0 0 {name=p364 lab=limits_ok}
C {lab_pin.sym} 20 3760 0 0 {name=p365 lab=VDDA}
C {lab_pin.sym} 20 3790 0 0 {name=p366 lab=VDDA}
T {minimum logic} 40 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3790 0 0 {name=Mnot_ready_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3820 0 0 {name=p367 lab=not_ready}
C {lab_pin.sym} 400 3790 0 0 {name=p368 lab=amp_gate_ok}
C {lab_pin.sym} 440 3760 0 0 {name=p369 lab=VDDA}
C {lab_pin.sym} 440 3790 0 0 {name=p370 lab=VDDA}
T {minimum logic} 460 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3790 0 0 {name=Mnot_ready_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3820 0 0 {name=p371 lab=not_ready}
C {lab_pin.sym} 820 3790 0 0 {name=p372 lab=CORE_OK}
C {lab_pin.sym} 860 3760 0 0 {name=p373 lab=VDDA}
C {lab_pin.sym} 860 3790 0 0 {name=p374 lab=VDDA}
T {minimum logic} 880 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3790 0 0 {name=Mnot_ready_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3760 0 0 {name=p375 lab=not_ready}
C {lab_pin.sym} 1240 3790 0 0 {name=p376 lab=limits_ok}
C {lab_pin.sym} 1280 3820 0 0 {name=p377 lab=ready_stack1}
C {lab_pin.sym} 1280 3790 0 0 {name=p378 lab=VSS}
T {minimum logic} 1300 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3790 0 0 {name=Mnot_ready_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3760 0 0 {name=p379 lab=ready_stack1}
C {lab_pin.sym} 1660 3790 0 0 {name=p380 lab=amp_gate_ok}
C {lab_pin.sym} 1700 3820 0 0 {name=p381 lab=ready_stack2}
C {lab_pin.sym} 1700 3790 0 0 {name=p382 lab=VSS}
T {minimum logic} 1720 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3790 0 0 {name=Mnot_ready_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3760 0 0 {name=p383 lab=ready_stack2}
C {lab_pin.sym} 2080 3790 0 0 {name=p384 lab=CORE_OK}
C {lab_pin.sym} 2120 3820 0 0 {name=p385 lab=VSS}
C {lab_pin.sym} 2120 3790 0 0 {name=p386 lab=VSS}
T {minimum logic} 2140 3835 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3990 0 0 {name=Mwin_limit model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 20 4020 0 0 {name=p387 lab=win_stack1}
C {lab_pin.sym} -20 3990 0 0 {name=p388 lab=PBIAS}
C {lab_pin.sym} 20 3960 0 0 {name=p389 lab=VDDA}
C {lab_pin.sym} 20 3990 0 0 {name=p390 lab=VDDA}
T {0.5 uA, so WIN_HV can rise only while biased} 40 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3990 0 0 {name=Mwin_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 4020 0 0 {name=p391 lab=win_stack2}
C {lab_pin.sym} 400 3990 0 0 {name=p392 lab=PD_HV}
C {lab_pin.sym} 440 3960 0 0 {name=p393 lab=win_stack1}
C {lab_pin.sym} 440 3990 0 0 {name=p394 lab=VDDA}
T {minimum logic} 460 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3990 0 0 {name=Mwin_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 4020 0 0 {name=p395 lab=win_hv}
C {lab_pin.sym} 820 3990 0 0 {name=p396 lab=not_ready}
C {lab_pin.sym} 860 3960 0 0 {name=p397 lab=win_stack2}
C {lab_pin.sym} 860 3990 0 0 {name=p398 lab=VDDA}
T {minimum logic} 880 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3990 0 0 {name=Mwin_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3960 0 0 {name=p399 lab=win_hv}
C {lab_pin.sym} 1240 3990 0 0 {name=p400 lab=not_ready}
C {lab_pin.sym} 1280 4020 0 0 {name=p401 lab=VSS}
C {lab_pin.sym} 1280 3990 0 0 {name=p402 lab=VSS}
T {minimum logic} 1300 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3990 0 0 {name=Mwin_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3960 0 0 {name=p403 lab=win_hv}
C {lab_pin.sym} 1660 3990 0 0 {name=p404 lab=PD_HV}
C {lab_pin.sym} 1700 4020 0 0 {name=p405 lab=VSS}
C {lab_pin.sym} 1700 3990 0 0 {name=p406 lab=VSS}
T {minimum logic} 1720 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3990 0 0 {name=Mwin_weak model=sg13_hv_nmos spiceprefix=X w=0.5u l=50u ng=1 m=1}
C {lab_pin.sym} 2120 3960 0 0 {name=p407 lab=win_hv}
C {lab_pin.sym} 2080 3990 0 0 {name=p408 lab=VDD_CORE}
C {lab_pin.sym} 2120 4020 0 0 {name=p409 lab=VSS}
C {lab_pin.sym} 2120 3990 0 0 {name=p410 lab=VSS}
T {long, about 0.15 uA, holds WIN_HV low without VDDA or bias} 2140 4035 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4190 0 0 {name=Mwin_n_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 4160 0 0 {name=p411 lab=win_n}
C {lab_pin.sym} -20 4190 0 0 {name=p412 lab=win_hv}
C {lab_pin.sym} 20 4220 0 0 {name=p413 lab=VSS}
C {lab_pin.sym} 20 4190 0 0 {name=p414 lab=VSS}
T {thick oxide takes the VDDA swing at the gate} 40 4235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4190 0 0 {name=Mwin_n_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 4220 0 0 {name=p415 lab=win_n}
C {lab_pin.sym} 400 4190 0 0 {name=p416 lab=win_hv}
C {lab_pin.sym} 440 4160 0 0 {name=p417 lab=VDD_CORE}
C {lab_pin.sym} 440 4190 0 0 {name=p418 lab=VDD_CORE}
T {thick oxide takes the VDDA swing at the gate} 460 4235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4190 0 0 {name=Mwin_out_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 4160 0 0 {name=p419 lab=WIN}
C {lab_pin.sym} 820 4190 0 0 {name=p420 lab=win_n}
C {lab_pin.sym} 860 4220 0 0 {name=p421 lab=VSS}
C {lab_pin.sym} 860 4190 0 0 {name=p422 lab=VSS}
T {drives the core logic input} 880 4235 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4190 0 0 {name=Mwin_out_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 4220 0 0 {name=p423 lab=WIN}
C {lab_pin.sym} 1240 4190 0 0 {name=p424 lab=win_n}
C {lab_pin.sym} 1280 4160 0 0 {name=p425 lab=VDD_CORE}
C {lab_pin.sym} 1280 4190 0 0 {name=p426 lab=VDD_CORE}
T {drives the core logic input} 1300 4235 0 0 0.15 0.15 {layer=8}
