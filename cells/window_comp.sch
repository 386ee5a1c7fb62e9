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
T {ready logic} 0 300 0 0 0.25 0.25 {}
T {level-down to VDD_CORE} 0 330 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=Cpbias model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 0 430 0 0 {name=p11 lab=PBIAS}
C {lab_pin.sym} 0 490 0 0 {name=p12 lab=VDDA}
T {0.15 pF, steadies PBIAS against drain kicks} 40 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 460 0 0 {name=Mbias_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 490 0 0 {name=p13 lab=nbias}
C {lab_pin.sym} 400 460 0 0 {name=p14 lab=PBIAS}
C {lab_pin.sym} 440 430 0 0 {name=p15 lab=VDDA}
C {lab_pin.sym} 440 460 0 0 {name=p16 lab=VDDA}
T {half the bias diode, 0.5 uA} 460 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 460 0 0 {name=Mbias_diode model=sg13_hv_nmos spiceprefix=X w=1u l=40u ng=2 m=1}
C {lab_pin.sym} 860 430 0 0 {name=p17 lab=nbias}
C {lab_pin.sym} 820 460 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 860 490 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 860 460 0 0 {name=p20 lab=VSS}
T {0.5u fingers like the sinks, long for matching} 880 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 460 0 0 {name=Mbias_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 430 0 0 {name=p21 lab=nbias}
C {lab_pin.sym} 1240 460 0 0 {name=p22 lab=PD_HV}
C {lab_pin.sym} 1280 490 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 1280 460 0 0 {name=p24 lab=VSS}
T {small, only clamps nbias in power-down} 1300 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 460 0 0 {name=Mfollow1 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 1700 430 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 1660 460 0 0 {name=p26 lab=LOAD1}
C {lab_pin.sym} 1700 490 0 0 {name=p27 lab=shift1}
C {lab_pin.sym} 1700 460 0 0 {name=p28 lab=VSS}
T {50 um2, the most that keeps LOAD1 below 50 fF} 1720 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 460 0 0 {name=Rwindow1 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 2100 430 0 0 {name=p29 lab=shift1}
C {lab_pin.sym} 2100 490 0 0 {name=p30 lab=window1}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 2140 505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=Msink1 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 20 630 0 0 {name=p31 lab=window1}
C {lab_pin.sym} -20 660 0 0 {name=p32 lab=nbias}
C {lab_pin.sym} 20 690 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=p34 lab=VSS}
T {1 uA, twice the diode, long for matching} 40 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=Mfollow2 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 440 630 0 0 {name=p35 lab=VDDA}
C {lab_pin.sym} 400 660 0 0 {name=p36 lab=LOAD2}
C {lab_pin.sym} 440 690 0 0 {name=p37 lab=shift2}
C {lab_pin.sym} 440 660 0 0 {name=p38 lab=VSS}
T {50 um2, the most that keeps LOAD2 below 50 fF} 460 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=Rwindow2 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 840 630 0 0 {name=p39 lab=shift2}
C {lab_pin.sym} 840 690 0 0 {name=p40 lab=window2}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 880 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 660 0 0 {name=Msink2 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=p41 lab=window2}
C {lab_pin.sym} 1240 660 0 0 {name=p42 lab=nbias}
C {lab_pin.sym} 1280 690 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=p44 lab=VSS}
T {1 uA, twice the diode, long for matching} 1300 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 660 0 0 {name=Mupper_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 690 0 0 {name=p45 lab=upper_tail}
C {lab_pin.sym} 1660 660 0 0 {name=p46 lab=PBIAS}
C {lab_pin.sym} 1700 630 0 0 {name=p47 lab=VDDA}
C {lab_pin.sym} 1700 660 0 0 {name=p48 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 660 0 0 {name=Mupper_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 2120 690 0 0 {name=p49 lab=upper_pre_plus}
C {lab_pin.sym} 2080 660 0 0 {name=p50 lab=shift2}
C {lab_pin.sym} 2120 630 0 0 {name=p51 lab=upper_tail}
C {lab_pin.sym} 2120 660 0 0 {name=p52 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 2140 705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=Mupper_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 20 890 0 0 {name=p53 lab=upper_pre_minus}
C {lab_pin.sym} -20 860 0 0 {name=p54 lab=window1}
C {lab_pin.sym} 20 830 0 0 {name=p55 lab=upper_tail}
C {lab_pin.sym} 20 860 0 0 {name=p56 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 40 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 860 0 0 {name=Mupper_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 440 890 0 0 {name=p57 lab=upper_trim_drain}
C {lab_pin.sym} 400 860 0 0 {name=p58 lab=window1}
C {lab_pin.sym} 440 830 0 0 {name=p59 lab=upper_tail}
C {lab_pin.sym} 440 860 0 0 {name=p60 lab=upper_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 460 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 860 0 0 {name=Mupper_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 890 0 0 {name=p61 lab=upper_pre_minus}
C {lab_pin.sym} 820 860 0 0 {name=p62 lab=upper_fault}
C {lab_pin.sym} 860 830 0 0 {name=p63 lab=upper_trim_drain}
C {lab_pin.sym} 860 860 0 0 {name=p64 lab=upper_tail}
T {minimum, passes only the trim current} 880 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 860 0 0 {name=Mupper_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 830 0 0 {name=p65 lab=upper_pre_plus}
C {lab_pin.sym} 1240 860 0 0 {name=p66 lab=upper_fault}
C {lab_pin.sym} 1280 890 0 0 {name=p67 lab=upper_trim_drain}
C {lab_pin.sym} 1280 860 0 0 {name=p68 lab=VSS}
T {minimum, passes only the trim current} 1300 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 860 0 0 {name=Mupper_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1700 830 0 0 {name=p69 lab=upper_pre_plus}
C {lab_pin.sym} 1660 860 0 0 {name=p70 lab=upper_pre_plus}
C {lab_pin.sym} 1700 890 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 1700 860 0 0 {name=p72 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1720 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 860 0 0 {name=Mupper_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 2120 830 0 0 {name=p73 lab=upper_pre_minus}
C {lab_pin.sym} 2080 860 0 0 {name=p74 lab=upper_pre_minus}
C {lab_pin.sym} 2120 890 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 2120 860 0 0 {name=p76 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 2140 905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=Mupper_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1090 0 0 {name=p77 lab=upper_second_tail}
C {lab_pin.sym} -20 1060 0 0 {name=p78 lab=PBIAS}
C {lab_pin.sym} 20 1030 0 0 {name=p79 lab=VDDA}
C {lab_pin.sym} 20 1060 0 0 {name=p80 lab=VDDA}
T {1 uA, copy of the bias diode} 40 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1060 0 0 {name=Mupper_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 440 1090 0 0 {name=p81 lab=upper_gain_plus}
C {lab_pin.sym} 400 1060 0 0 {name=p82 lab=upper_pre_plus}
C {lab_pin.sym} 440 1030 0 0 {name=p83 lab=upper_second_tail}
C {lab_pin.sym} 440 1060 0 0 {name=p84 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 460 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1060 0 0 {name=Mupper_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 860 1090 0 0 {name=p85 lab=upper_gain_minus}
C {lab_pin.sym} 820 1060 0 0 {name=p86 lab=upper_pre_minus}
C {lab_pin.sym} 860 1030 0 0 {name=p87 lab=upper_second_tail}
C {lab_pin.sym} 860 1060 0 0 {name=p88 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 880 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1060 0 0 {name=Mupper_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1030 0 0 {name=p89 lab=upper_gain_plus}
C {lab_pin.sym} 1240 1060 0 0 {name=p90 lab=upper_gain_plus}
C {lab_pin.sym} 1280 1090 0 0 {name=p91 lab=VSS}
C {lab_pin.sym} 1280 1060 0 0 {name=p92 lab=VSS}
T {short, keeps this node fast} 1300 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1060 0 0 {name=Mupper_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1030 0 0 {name=p93 lab=upper_gain_minus}
C {lab_pin.sym} 1660 1060 0 0 {name=p94 lab=upper_gain_minus}
C {lab_pin.sym} 1700 1090 0 0 {name=p95 lab=VSS}
C {lab_pin.sym} 1700 1060 0 0 {name=p96 lab=VSS}
T {short, keeps this node fast} 1720 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1060 0 0 {name=Mupper_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1030 0 0 {name=p97 lab=upper_gain_plus}
C {lab_pin.sym} 2080 1060 0 0 {name=p98 lab=upper_gain_minus}
C {lab_pin.sym} 2120 1090 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 2120 1060 0 0 {name=p100 lab=VSS}
T {half the diode, doubles the gain without latching} 2140 1105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=Mupper_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=p101 lab=upper_gain_minus}
C {lab_pin.sym} -20 1260 0 0 {name=p102 lab=upper_gain_plus}
C {lab_pin.sym} 20 1290 0 0 {name=p103 lab=VSS}
C {lab_pin.sym} 20 1260 0 0 {name=p104 lab=VSS}
T {half the diode, doubles the gain without latching} 40 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1260 0 0 {name=Mupper_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1230 0 0 {name=p105 lab=upper_return}
C {lab_pin.sym} 400 1260 0 0 {name=p106 lab=upper_gain_plus}
C {lab_pin.sym} 440 1290 0 0 {name=p107 lab=VSS}
C {lab_pin.sym} 440 1260 0 0 {name=p108 lab=VSS}
T {half the diode, output current near 0.3 uA} 460 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1260 0 0 {name=Mupper_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1230 0 0 {name=p109 lab=upper_stage2}
C {lab_pin.sym} 820 1260 0 0 {name=p110 lab=upper_gain_minus}
C {lab_pin.sym} 860 1290 0 0 {name=p111 lab=VSS}
C {lab_pin.sym} 860 1260 0 0 {name=p112 lab=VSS}
T {half the diode, output current near 0.3 uA} 880 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1260 0 0 {name=Mupper_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1290 0 0 {name=p113 lab=upper_return}
C {lab_pin.sym} 1240 1260 0 0 {name=p114 lab=upper_return}
C {lab_pin.sym} 1280 1230 0 0 {name=p115 lab=VDDA}
C {lab_pin.sym} 1280 1260 0 0 {name=p116 lab=VDDA}
T {small, fast mirror} 1300 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1260 0 0 {name=Mupper_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 1290 0 0 {name=p117 lab=upper_stage2}
C {lab_pin.sym} 1660 1260 0 0 {name=p118 lab=upper_return}
C {lab_pin.sym} 1700 1230 0 0 {name=p119 lab=VDDA}
C {lab_pin.sym} 1700 1260 0 0 {name=p120 lab=VDDA}
T {small, fast mirror} 1720 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1260 0 0 {name=Mupper_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1230 0 0 {name=p121 lab=upper_stage2}
C {lab_pin.sym} 2080 1260 0 0 {name=p122 lab=PD_HV}
C {lab_pin.sym} 2120 1290 0 0 {name=p123 lab=VSS}
C {lab_pin.sym} 2120 1260 0 0 {name=p124 lab=VSS}
T {small, only sets a level in power-down} 2140 1305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1460 0 0 {name=Mupper_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1430 0 0 {name=p125 lab=upper_fault}
C {lab_pin.sym} -20 1460 0 0 {name=p126 lab=upper_stage2}
C {lab_pin.sym} 20 1490 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} 20 1460 0 0 {name=p128 lab=VSS}
T {minimum logic} 40 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1460 0 0 {name=Mupper_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1490 0 0 {name=p129 lab=upper_fault}
C {lab_pin.sym} 400 1460 0 0 {name=p130 lab=upper_stage2}
C {lab_pin.sym} 440 1430 0 0 {name=p131 lab=VDDA}
C {lab_pin.sym} 440 1460 0 0 {name=p132 lab=VDDA}
T {minimum logic} 460 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1460 0 0 {name=Mlower_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1490 0 0 {name=p133 lab=lower_tail}
C {lab_pin.sym} 820 1460 0 0 {name=p134 lab=PBIAS}
C {lab_pin.sym} 860 1430 0 0 {name=p135 lab=VDDA}
C {lab_pin.sym} 860 1460 0 0 {name=p136 lab=VDDA}
T {1 uA, copy of the bias diode} 880 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1460 0 0 {name=Mlower_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1280 1490 0 0 {name=p137 lab=lower_pre_plus}
C {lab_pin.sym} 1240 1460 0 0 {name=p138 lab=shift1}
C {lab_pin.sym} 1280 1430 0 0 {name=p139 lab=lower_tail}
C {lab_pin.sym} 1280 1460 0 0 {name=p140 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1300 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1460 0 0 {name=Mlower_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1700 1490 0 0 {name=p141 lab=lower_pre_minus}
C {lab_pin.sym} 1660 1460 0 0 {name=p142 lab=window2}
C {lab_pin.sym} 1700 1430 0 0 {name=p143 lab=lower_tail}
C {lab_pin.sym} 1700 1460 0 0 {name=p144 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1720 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1460 0 0 {name=Mlower_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 2120 1490 0 0 {name=p145 lab=lower_trim_drain}
C {lab_pin.sym} 2080 1460 0 0 {name=p146 lab=window2}
C {lab_pin.sym} 2120 1430 0 0 {name=p147 lab=lower_tail}
C {lab_pin.sym} 2120 1460 0 0 {name=p148 lab=lower_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 2140 1505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1660 0 0 {name=Mlower_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1690 0 0 {name=p149 lab=lower_pre_minus}
C {lab_pin.sym} -20 1660 0 0 {name=p150 lab=lower_fault}
C {lab_pin.sym} 20 1630 0 0 {name=p151 lab=lower_trim_drain}
C {lab_pin.sym} 20 1660 0 0 {name=p152 lab=lower_tail}
T {minimum, passes only the trim current} 40 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1660 0 0 {name=Mlower_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1630 0 0 {name=p153 lab=lower_pre_plus}
C {lab_pin.sym} 400 1660 0 0 {name=p154 lab=lower_fault}
C {lab_pin.sym} 440 1690 0 0 {name=p155 lab=lower_trim_drain}
C {lab_pin.sym} 440 1660 0 0 {name=p156 lab=VSS}
T {minimum, passes only the trim current} 460 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1660 0 0 {name=Mlower_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 860 1630 0 0 {name=p157 lab=lower_pre_plus}
C {lab_pin.sym} 820 1660 0 0 {name=p158 lab=lower_pre_plus}
C {lab_pin.sym} 860 1690 0 0 {name=p159 lab=VSS}
C {lab_pin.sym} 860 1660 0 0 {name=p160 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 880 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1660 0 0 {name=Mlower_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1280 1630 0 0 {name=p161 lab=lower_pre_minus}
C {lab_pin.sym} 1240 1660 0 0 {name=p162 lab=lower_pre_minus}
C {lab_pin.sym} 1280 1690 0 0 {name=p163 lab=VSS}
C {lab_pin.sym} 1280 1660 0 0 {name=p164 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1300 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1660 0 0 {name=Mlower_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1690 0 0 {name=p165 lab=lower_second_tail}
C {lab_pin.sym} 1660 1660 0 0 {name=p166 lab=PBIAS}
C {lab_pin.sym} 1700 1630 0 0 {name=p167 lab=VDDA}
C {lab_pin.sym} 1700 1660 0 0 {name=p168 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1660 0 0 {name=Mlower_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1690 0 0 {name=p169 lab=lower_gain_plus}
C {lab_pin.sym} 2080 1660 0 0 {name=p170 lab=lower_pre_plus}
C {lab_pin.sym} 2120 1630 0 0 {name=p171 lab=lower_second_tail}
C {lab_pin.sym} 2120 1660 0 0 {name=p172 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 2140 1705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1860 0 0 {name=Mlower_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1890 0 0 {name=p173 lab=lower_gain_minus}
C {lab_pin.sym} -20 1860 0 0 {name=p174 lab=lower_pre_minus}
C {lab_pin.sym} 20 1830 0 0 {name=p175 lab=lower_second_tail}
C {lab_pin.sym} 20 1860 0 0 {name=p176 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 40 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1860 0 0 {name=Mlower_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1830 0 0 {name=p177 lab=lower_gain_plus}
C {lab_pin.sym} 400 1860 0 0 {name=p178 lab=lower_gain_plus}
C {lab_pin.sym} 440 1890 0 0 {name=p179 lab=VSS}
C {lab_pin.sym} 440 1860 0 0 {name=p180 lab=VSS}
T {short, keeps this node fast} 460 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1860 0 0 {name=Mlower_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1830 0 0 {name=p181 lab=lower_gain_minus}
C {lab_pin.sym} 820 1860 0 0 {name=p182 lab=lower_gain_minus}
C {lab_pin.sym} 860 1890 0 0 {name=p183 lab=VSS}
C {lab_pin.sym} 860 1860 0 0 {name=p184 lab=VSS}
T {short, keeps this node fast} 880 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1860 0 0 {name=Mlower_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1830 0 0 {name=p185 lab=lower_gain_plus}
C {lab_pin.sym} 1240 1860 0 0 {name=p186 lab=lower_gain_minus}
C {lab_pin.sym} 1280 1890 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 1280 1860 0 0 {name=p188 lab=VSS}
T {half the diode, doubles the gain without latching} 1300 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1860 0 0 {name=Mlower_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1830 0 0 {name=p189 lab=lower_gain_minus}
C {lab_pin.sym} 1660 1860 0 0 {name=p190 lab=lower_gain_plus}
C {lab_pin.sym} 1700 1890 0 0 {name=p191 lab=VSS}
C {lab_pin.sym} 1700 1860 0 0 {name=p192 lab=VSS}
T {half the diode, doubles the gain without latching} 1720 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1860 0 0 {name=Mlower_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1830 0 0 {name=p193 lab=lower_return}
C {lab_pin.sym} 2080 1860 0 0 {name=p194 lab=lower_gain_plus}
C {lab_pin.sym} 2120 1890 0 0 {name=p195 lab=VSS}
C {lab_pin.sym} 2120 1860 0 0 {name=p196 lab=VSS}
T {half the diode, output current near 0.3 uA} 2140 1905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2060 0 0 {name=Mlower_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 2030 0 0 {name=p197 lab=lower_stage2}
C {lab_pin.sym} -20 2060 0 0 {name=p198 lab=lower_gain_minus}
C {lab_pin.sym} 20 2090 0 0 {name=p199 lab=VSS}
C {lab_pin.sym} 20 2060 0 0 {name=p200 lab=VSS}
T {half the diode, output current near 0.3 uA} 40 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2060 0 0 {name=Mlower_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2090 0 0 {name=p201 lab=lower_return}
C {lab_pin.sym} 400 2060 0 0 {name=p202 lab=lower_return}
C {lab_pin.sym} 440 2030 0 0 {name=p203 lab=VDDA}
C {lab_pin.sym} 440 2060 0 0 {name=p204 lab=VDDA}
T {small, fast mirror} 460 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2060 0 0 {name=Mlower_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2090 0 0 {name=p205 lab=lower_stage2}
C {lab_pin.sym} 820 2060 0 0 {name=p206 lab=lower_return}
C {lab_pin.sym} 860 2030 0 0 {name=p207 lab=VDDA}
C {lab_pin.sym} 860 2060 0 0 {name=p208 lab=VDDA}
T {small, fast mirror} 880 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2060 0 0 {name=Mlower_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2030 0 0 {name=p209 lab=lower_stage2}
C {lab_pin.sym} 1240 2060 0 0 {name=p210 lab=PD_HV}
C {lab_pin.sym} 1280 2090 0 0 {name=p211 lab=VSS}
C {lab_pin.sym} 1280 2060 0 0 {name=p212 lab=VSS}
T {small, only sets a level in power-down} 1300 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2060 0 0 {name=Mlower_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2030 0 0 {name=p213 lab=lower_fault}
C {lab_pin.sym} 1660 2060 0 0 {name=p214 lab=lower_stage2}
C {lab_pin.sym} 1700 2090 0 0 {name=p215 lab=VSS}
C {lab_pin.sym} 1700 2060 0 0 {name=p216 lab=VSS}
T {minimum logic} 1720 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2060 0 0 {name=Mlower_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2090 0 0 {name=p217 lab=lower_fault}
C {lab_pin.sym} 2080 2060 0 0 {name=p218 lab=lower_stage2}
C {lab_pin.sym} 2120 2030 0 0 {name=p219 lab=VDDA}
C {lab_pin.sym} 2120 2060 0 0 {name=p220 lab=VDDA}
T {minimum logic} 2140 2105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2260 0 0 {name=Mvref_low_pull1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 2290 0 0 {name=p221 lab=vref_low_stack}
C {lab_pin.sym} -20 2260 0 0 {name=p222 lab=PBIAS}
C {lab_pin.sym} 20 2230 0 0 {name=p223 lab=VDDA}
C {lab_pin.sym} 20 2260 0 0 {name=p224 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 40 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2260 0 0 {name=Mvref_low_pull2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 2290 0 0 {name=p225 lab=vref_low}
C {lab_pin.sym} 400 2260 0 0 {name=p226 lab=PBIAS}
C {lab_pin.sym} 440 2230 0 0 {name=p227 lab=vref_low_stack}
C {lab_pin.sym} 440 2260 0 0 {name=p228 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 460 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2260 0 0 {name=Mvref_low_gate model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2230 0 0 {name=p229 lab=vref_low}
C {lab_pin.sym} 820 2260 0 0 {name=p230 lab=VREF}
C {lab_pin.sym} 860 2290 0 0 {name=p231 lab=VSS}
C {lab_pin.sym} 860 2260 0 0 {name=p232 lab=VSS}
T {wide, trips near 0.5 V at 0.15 uA} 880 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2260 0 0 {name=Mvref_low_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2230 0 0 {name=p233 lab=vref_low}
C {lab_pin.sym} 1240 2260 0 0 {name=p234 lab=PD_HV}
C {lab_pin.sym} 1280 2290 0 0 {name=p235 lab=VSS}
C {lab_pin.sym} 1280 2260 0 0 {name=p236 lab=VSS}
T {small, only sets a level in power-down} 1300 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 2260 0 0 {name=Rgate_level model=rppd spiceprefix=X w=0.5u l=960u b=0 m=1 body=VSS}
C {lab_pin.sym} 1680 2230 0 0 {name=p237 lab=VDDA}
C {lab_pin.sym} 1680 2290 0 0 {name=p238 lab=gate_level}
T {500 kOhm, 0.5 V at 1 uA} 1720 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2260 0 0 {name=Mgate_level_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 2120 2230 0 0 {name=p239 lab=gate_level}
C {lab_pin.sym} 2080 2260 0 0 {name=p240 lab=nbias}
C {lab_pin.sym} 2120 2290 0 0 {name=p241 lab=VSS}
C {lab_pin.sym} 2120 2260 0 0 {name=p242 lab=VSS}
T {1 uA, twice the diode, short because every um2 on nbias slows the wake-up} 2140 2305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2460 0 0 {name=Mgate_tail model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 2430 0 0 {name=p243 lab=gate_tail}
C {lab_pin.sym} -20 2460 0 0 {name=p244 lab=nbias}
C {lab_pin.sym} 20 2490 0 0 {name=p245 lab=VSS}
C {lab_pin.sym} 20 2460 0 0 {name=p246 lab=VSS}
T {0.25 uA} 40 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2460 0 0 {name=Mgate_sense model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2430 0 0 {name=p247 lab=gate_mirror}
C {lab_pin.sym} 400 2460 0 0 {name=p248 lab=AMP_GATE}
C {lab_pin.sym} 440 2490 0 0 {name=p249 lab=gate_tail}
C {lab_pin.sym} 440 2460 0 0 {name=p250 lab=VSS}
T {small, because its drain and source follow VDDA and couple a supply step into A1} 460 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2460 0 0 {name=Mgate_reference model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2430 0 0 {name=p251 lab=VDDA}
C {lab_pin.sym} 820 2460 0 0 {name=p252 lab=gate_level}
C {lab_pin.sym} 860 2490 0 0 {name=p253 lab=gate_tail}
C {lab_pin.sym} 860 2460 0 0 {name=p254 lab=VSS}
T {matched to the sense device} 880 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2460 0 0 {name=Mgate_diode model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 2490 0 0 {name=p255 lab=gate_mirror}
C {lab_pin.sym} 1240 2460 0 0 {name=p256 lab=gate_mirror}
C {lab_pin.sym} 1280 2430 0 0 {name=p257 lab=VDDA}
C {lab_pin.sym} 1280 2460 0 0 {name=p258 lab=VDDA}
T {carries the sense share of the tail} 1300 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2460 0 0 {name=Mgate_copy model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2490 0 0 {name=p259 lab=gate_high}
C {lab_pin.sym} 1660 2460 0 0 {name=p260 lab=gate_mirror}
C {lab_pin.sym} 1700 2430 0 0 {name=p261 lab=VDDA}
C {lab_pin.sym} 1700 2460 0 0 {name=p262 lab=VDDA}
T {twice the sense share against the sink, trips at a balanced pair} 1720 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2460 0 0 {name=Mgate_bleed model=sg13_hv_nmos spiceprefix=X w=0.3u l=100u ng=1 m=1}
C {lab_pin.sym} 2120 2430 0 0 {name=p263 lab=gate_mirror}
C {lab_pin.sym} 2080 2460 0 0 {name=p264 lab=nbias}
C {lab_pin.sym} 2120 2490 0 0 {name=p265 lab=VSS}
C {lab_pin.sym} 2120 2460 0 0 {name=p266 lab=VSS}
T {about 0.05 uA keeps the diode on when A1 is far below the level, where the DC sweeps of the drift bench at 3.6 V did not converge} 2140 2505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2660 0 0 {name=Mgate_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 2630 0 0 {name=p267 lab=gate_high}
C {lab_pin.sym} -20 2660 0 0 {name=p268 lab=nbias}
C {lab_pin.sym} 20 2690 0 0 {name=p269 lab=VSS}
C {lab_pin.sym} 20 2660 0 0 {name=p270 lab=VSS}
T {0.25 uA, equal to the tail} 40 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2660 0 0 {name=Mpd_n_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2630 0 0 {name=p271 lab=pd_n}
C {lab_pin.sym} 400 2660 0 0 {name=p272 lab=PD_HV}
C {lab_pin.sym} 440 2690 0 0 {name=p273 lab=VSS}
C {lab_pin.sym} 440 2660 0 0 {name=p274 lab=VSS}
T {minimum logic} 460 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2660 0 0 {name=Mpd_n_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2690 0 0 {name=p275 lab=pd_n}
C {lab_pin.sym} 820 2660 0 0 {name=p276 lab=PD_HV}
C {lab_pin.sym} 860 2630 0 0 {name=p277 lab=VDDA}
C {lab_pin.sym} 860 2660 0 0 {name=p278 lab=VDDA}
T {minimum logic} 880 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2660 0 0 {name=Mgate_off model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2690 0 0 {name=p279 lab=gate_high}
C {lab_pin.sym} 1240 2660 0 0 {name=p280 lab=pd_n}
C {lab_pin.sym} 1280 2630 0 0 {name=p281 lab=VDDA}
C {lab_pin.sym} 1280 2660 0 0 {name=p282 lab=VDDA}
T {small, reads as high in power-down} 1300 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2660 0 0 {name=Mgate_ok_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2630 0 0 {name=p283 lab=amp_gate_ok}
C {lab_pin.sym} 1660 2660 0 0 {name=p284 lab=gate_high}
C {lab_pin.sym} 1700 2690 0 0 {name=p285 lab=VSS}
C {lab_pin.sym} 1700 2660 0 0 {name=p286 lab=VSS}
T {minimum logic} 1720 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2660 0 0 {name=Mgate_ok_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2690 0 0 {name=p287 lab=amp_gate_ok}
C {lab_pin.sym} 2080 2660 0 0 {name=p288 lab=gate_high}
C {lab_pin.sym} 2120 2630 0 0 {name=p289 lab=VDDA}
C {lab_pin.sym} 2120 2660 0 0 {name=p290 lab=VDDA}
T {minimum logic} 2140 2705 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=Mlimits_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2890 0 0 {name=p291 lab=limits_stack1}
C {lab_pin.sym} -20 2860 0 0 {name=p292 lab=upper_fault}
C {lab_pin.sym} 20 2830 0 0 {name=p293 lab=VDDA}
C {lab_pin.sym} 20 2860 0 0 {name=p294 lab=VDDA}
T {minimum logic} 40 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=Mlimits_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2890 0 0 {name=p295 lab=limits_stack2}
C {lab_pin.sym} 400 2860 0 0 {name=p296 lab=lower_fault}
C {lab_pin.sym} 440 2830 0 0 {name=p297 lab=limits_stack1}
C {lab_pin.sym} 440 2860 0 0 {name=p298 lab=VDDA}
T {minimum logic} 460 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2860 0 0 {name=Mlimits_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2890 0 0 {name=p299 lab=limits_ok}
C {lab_pin.sym} 820 2860 0 0 {name=p300 lab=vref_low}
C {lab_pin.sym} 860 2830 0 0 {name=p301 lab=limits_stack2}
C {lab_pin.sym} 860 2860 0 0 {name=p302 lab=VDDA}
T {minimum logic} 880 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=Mlimits_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2830 0 0 {name=p303 lab=limits_ok}
C {lab_pin.sym} 1240 2860 0 0 {name=p304 lab=upper_fault}
C {lab_pin.sym} 1280 2890 0 0 {name=p305 lab=VSS}
C {lab_pin.sym} 1280 2860 0 0 {name=p306 lab=VSS}
T {minimum logic} 1300 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2860 0 0 {name=Mlimits_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2830 0 0 {name=p307 lab=limits_ok}
C {lab_pin.sym} 1660 2860 0 0 {name=p308 lab=lower_fault}
C {lab_pin.sym} 1700 2890 0 0 {name=p309 lab=VSS}
C {lab_pin.sym} 1700 2860 0 0 {name=p310 lab=VSS}
T {minimum logic} 1720 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2860 0 0 {name=Mlimits_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2830 0 0 {name=p311 lab=limits_ok}
C {lab_pin.sym} 2080 2860 0 0 {name=p312 lab=vref_low}
C {lab_pin.sym} 2120 2890 0 0 {name=p313 lab=VSS}
C {lab_pin.sym} 2120 2860 0 0 {name=p314 lab=VSS}
T {minimum logic} 2140 2905 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3060 0 0 {name=Mnot_ready_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3090 0 0 {name=p315 lab=not_ready}
C {lab_pin.sym} -20 3060 0 0 {name=p316 lab=limits_ok}
C {lab_pin.sym} 20 3030 0 0 {name=p317 lab=VDDA}
C {lab_pin.sym} 20 3060 0 0 {name=p318 lab=VDDA}
T {minimum logic} 40 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3060 0 0 {name=Mnot_ready_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3090 0 0 {name=p319 lab=not_ready}
C {lab_pin.sym} 400 3060 0 0 {name=p320 lab=amp_gate_ok}
C {lab_pin.sym} 440 3030 0 0 {name=p321 lab=VDDA}
C {lab_pin.sym} 440 3060 0 0 {name=p322 lab=VDDA}
T {minimum logic} 460 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3060 0 0 {name=Mnot_ready_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3090 0 0 {name=p323 lab=not_ready}
C {lab_pin.sym} 820 3060 0 0 {name=p324 lab=CORE_OK}
C {lab_pin.sym} 860 3030 0 0 {name=p325 lab=VDDA}
C {lab_pin.sym} 860 3060 0 0 {name=p326 lab=VDDA}
T {minimum logic} 880 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3060 0 0 {name=Mnot_ready_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3030 0 0 {name=p327 lab=not_ready}
C {lab_pin.sym} 1240 3060 0 0 {name=p328 lab=limits_ok}
C {lab_pin.sym} 1280 3090 0 0 {name=p329 lab=ready_stack1}
C {lab_pin.sym} 1280 3060 0 0 {name=p330 lab=VSS}
T {minimum logic} 1300 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3060 0 0 {name=Mnot_ready_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3030 0 0 {name=p331 lab=ready_stack1}
C {lab_pin.sym} 1660 3060 0 0 {name=p332 lab=amp_gate_ok}
C {lab_pin.sym} 1700 3090 0 0 {name=p333 lab=ready_stack2}
C {lab_pin.sym} 1700 3060 0 0 {name=p334 lab=VSS}
T {minimum logic} 1720 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3060 0 0 {name=Mnot_ready_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3030 0 0 {name=p335 lab=ready_stack2}
C {lab_pin.sym} 2080 3060 0 0 {name=p336 lab=CORE_OK}
C {lab_pin.sym} 2120 3090 0 0 {name=p337 lab=VSS}
C {lab_pin.sym} 2120 3060 0 0 {name=p338 lab=VSS}
T {minimum logic} 2140 3105 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3260 0 0 {name=Mwin_limit model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 20 3290 0 0 {name=p339 lab=win_stack1}
C {lab_pin.sym} -20 3260 0 0 {name=p340 lab=PBIAS}
C {lab_pin.sym} 20 3230 0 0 {name=p341 lab=VDDA}
C {lab_pin.sym} 20 3260 0 0 {name=p342 lab=VDDA}
T {0.5 uA, so WIN_HV can rise only while biased} 40 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3260 0 0 {name=Mwin_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3290 0 0 {name=p343 lab=win_stack2}
C {lab_pin.sym} 400 3260 0 0 {name=p344 lab=PD_HV}
C {lab_pin.sym} 440 3230 0 0 {name=p345 lab=win_stack1}
C {lab_pin.sym} 440 3260 0 0 {name=p346 lab=VDDA}
T {minimum logic} 460 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3260 0 0 {name=Mwin_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3290 0 0 {name=p347 lab=win_hv}
C {lab_pin.sym} 820 3260 0 0 {name=p348 lab=not_ready}
C {lab_pin.sym} 860 3230 0 0 {name=p349 lab=win_stack2}
C {lab_pin.sym} 860 3260 0 0 {name=p350 lab=VDDA}
T {minimum logic} 880 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3260 0 0 {name=Mwin_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3230 0 0 {name=p351 lab=win_hv}
C {lab_pin.sym} 1240 3260 0 0 {name=p352 lab=not_ready}
C {lab_pin.sym} 1280 3290 0 0 {name=p353 lab=VSS}
C {lab_pin.sym} 1280 3260 0 0 {name=p354 lab=VSS}
T {minimum logic} 1300 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3260 0 0 {name=Mwin_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3230 0 0 {name=p355 lab=win_hv}
C {lab_pin.sym} 1660 3260 0 0 {name=p356 lab=PD_HV}
C {lab_pin.sym} 1700 3290 0 0 {name=p357 lab=VSS}
C {lab_pin.sym} 1700 3260 0 0 {name=p358 lab=VSS}
T {minimum logic} 1720 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3260 0 0 {name=Mwin_weak model=sg13_hv_nmos spiceprefix=X w=0.5u l=50u ng=1 m=1}
C {lab_pin.sym} 2120 3230 0 0 {name=p359 lab=win_hv}
C {lab_pin.sym} 2080 3260 0 0 {name=p360 lab=VDD_CORE}
C {lab_pin.sym} 2120 3290 0 0 {name=p361 lab=VSS}
C {lab_pin.sym} 2120 3260 0 0 {name=p362 lab=VSS}
T {long, about 0.15 uA, holds WIN_HV low without VDDA or bias} 2140 3305 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3460 0 0 {name=Mwin_n_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3430 0 0 {name=p363 lab=win_n}
C {lab_pin.sym} -20 3460 0 0 {name=p364 lab=win_hv}
C {lab_pin.sym} 20 3490 0 0 {name=p365 lab=VSS}
C {lab_pin.sym} 20 3460 0 0 {name=p366 lab=VSS}
T {thick oxide takes the VDDA swing at the gate} 40 3505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3460 0 0 {name=Mwin_n_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3490 0 0 {name=p367 lab=win_n}
C {lab_pin.sym} 400 3460 0 0 {name=p368 lab=win_hv}
C {lab_pin.sym} 440 3430 0 0 {name=p369 lab=VDD_CORE}
C {lab_pin.sym} 440 3460 0 0 {name=p370 lab=VDD_CORE}
T {thick oxide takes the VDDA swing at the gate} 460 3505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3460 0 0 {name=Mwin_out_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3430 0 0 {name=p371 lab=WIN}
C {lab_pin.sym} 820 3460 0 0 {name=p372 lab=win_n}
C {lab_pin.sym} 860 3490 0 0 {name=p373 lab=VSS}
C {lab_pin.sym} 860 3460 0 0 {name=p374 lab=VSS}
T {drives the core logic input} 880 3505 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3460 0 0 {name=Mwin_out_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 3490 0 0 {name=p375 lab=WIN}
C {lab_pin.sym} 1240 3460 0 0 {name=p376 lab=win_n}
C {lab_pin.sym} 1280 3430 0 0 {name=p377 lab=VDD_CORE}
C {lab_pin.sym} 1280 3460 0 0 {name=p378 lab=VDD_CORE}
T {drives the core logic input} 1300 3505 0 0 0.15 0.15 {layer=8}
