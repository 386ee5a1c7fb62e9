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
T {VREF range} 0 30 0 0 0.25 0.25 {}
T {ready logic} 0 60 0 0 0.25 0.25 {}
T {level-down to VDD_CORE} 0 90 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=LOAD1}
C {iopin.sym} -200 30 0 0 {name=p1 lab=LOAD2}
C {iopin.sym} -200 60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 90 0 0 {name=p3 lab=CORE_OK}
C {iopin.sym} -200 120 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -200 150 0 0 {name=p5 lab=PD_HV}
C {iopin.sym} -200 180 0 0 {name=p6 lab=WIN}
C {iopin.sym} -200 210 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VDD_CORE}
C {iopin.sym} -200 270 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cpbias model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 0 370 0 0 {name=p10 lab=PBIAS}
C {lab_pin.sym} 0 430 0 0 {name=p11 lab=VDDA}
T {0.15 pF, steadies PBIAS against drain kicks} 40 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=Mbias_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 430 0 0 {name=p12 lab=nbias}
C {lab_pin.sym} 400 400 0 0 {name=p13 lab=PBIAS}
C {lab_pin.sym} 440 370 0 0 {name=p14 lab=VDDA}
C {lab_pin.sym} 440 400 0 0 {name=p15 lab=VDDA}
T {half the bias diode, 0.5 uA} 460 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=Mbias_diode model=sg13_hv_nmos spiceprefix=X w=1u l=40u ng=2 m=1}
C {lab_pin.sym} 860 370 0 0 {name=p16 lab=nbias}
C {lab_pin.sym} 820 400 0 0 {name=p17 lab=nbias}
C {lab_pin.sym} 860 430 0 0 {name=p18 lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=p19 lab=VSS}
T {0.5u fingers like the sinks, long for matching} 880 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=Mbias_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=p20 lab=nbias}
C {lab_pin.sym} 1240 400 0 0 {name=p21 lab=PD_HV}
C {lab_pin.sym} 1280 430 0 0 {name=p22 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=p23 lab=VSS}
T {small, only clamps nbias in power-down} 1300 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=Mfollow1 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=p24 lab=VDDA}
C {lab_pin.sym} 1660 400 0 0 {name=p25 lab=LOAD1}
C {lab_pin.sym} 1700 430 0 0 {name=p26 lab=shift1}
C {lab_pin.sym} 1700 400 0 0 {name=p27 lab=VSS}
T {50 um2, the most that keeps LOAD1 below 50 fF} 1720 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=Rwindow1 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 2100 370 0 0 {name=p28 lab=shift1}
C {lab_pin.sym} 2100 430 0 0 {name=p29 lab=window1}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 2140 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Msink1 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 20 570 0 0 {name=p30 lab=window1}
C {lab_pin.sym} -20 600 0 0 {name=p31 lab=nbias}
C {lab_pin.sym} 20 630 0 0 {name=p32 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p33 lab=VSS}
T {1 uA, twice the diode, long for matching} 40 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=Mfollow2 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 440 570 0 0 {name=p34 lab=VDDA}
C {lab_pin.sym} 400 600 0 0 {name=p35 lab=LOAD2}
C {lab_pin.sym} 440 630 0 0 {name=p36 lab=shift2}
C {lab_pin.sym} 440 600 0 0 {name=p37 lab=VSS}
T {50 um2, the most that keeps LOAD2 below 50 fF} 460 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=Rwindow2 model=rppd spiceprefix=X w=1u l=12.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 840 570 0 0 {name=p38 lab=shift2}
C {lab_pin.sym} 840 630 0 0 {name=p39 lab=window2}
T {3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82} 880 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=Msink2 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=p40 lab=window2}
C {lab_pin.sym} 1240 600 0 0 {name=p41 lab=nbias}
C {lab_pin.sym} 1280 630 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=p43 lab=VSS}
T {1 uA, twice the diode, long for matching} 1300 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=Mupper_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 630 0 0 {name=p44 lab=upper_tail}
C {lab_pin.sym} 1660 600 0 0 {name=p45 lab=PBIAS}
C {lab_pin.sym} 1700 570 0 0 {name=p46 lab=VDDA}
C {lab_pin.sym} 1700 600 0 0 {name=p47 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=Mupper_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 2120 630 0 0 {name=p48 lab=upper_pre_plus}
C {lab_pin.sym} 2080 600 0 0 {name=p49 lab=shift2}
C {lab_pin.sym} 2120 570 0 0 {name=p50 lab=upper_tail}
C {lab_pin.sym} 2120 600 0 0 {name=p51 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 2140 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mupper_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 20 830 0 0 {name=p52 lab=upper_pre_minus}
C {lab_pin.sym} -20 800 0 0 {name=p53 lab=window1}
C {lab_pin.sym} 20 770 0 0 {name=p54 lab=upper_tail}
C {lab_pin.sym} 20 800 0 0 {name=p55 lab=upper_tail}
T {200 um2 for offset, wide for a gm/I near 22} 40 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=Mupper_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 440 830 0 0 {name=p56 lab=upper_trim_drain}
C {lab_pin.sym} 400 800 0 0 {name=p57 lab=window1}
C {lab_pin.sym} 440 770 0 0 {name=p58 lab=upper_tail}
C {lab_pin.sym} 440 800 0 0 {name=p59 lab=upper_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 460 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=Mupper_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 830 0 0 {name=p60 lab=upper_pre_minus}
C {lab_pin.sym} 820 800 0 0 {name=p61 lab=upper_fault}
C {lab_pin.sym} 860 770 0 0 {name=p62 lab=upper_trim_drain}
C {lab_pin.sym} 860 800 0 0 {name=p63 lab=upper_tail}
T {minimum, passes only the trim current} 880 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=Mupper_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=p64 lab=upper_pre_plus}
C {lab_pin.sym} 1240 800 0 0 {name=p65 lab=upper_fault}
C {lab_pin.sym} 1280 830 0 0 {name=p66 lab=upper_trim_drain}
C {lab_pin.sym} 1280 800 0 0 {name=p67 lab=VSS}
T {minimum, passes only the trim current} 1300 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=Mupper_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=p68 lab=upper_pre_plus}
C {lab_pin.sym} 1660 800 0 0 {name=p69 lab=upper_pre_plus}
C {lab_pin.sym} 1700 830 0 0 {name=p70 lab=VSS}
C {lab_pin.sym} 1700 800 0 0 {name=p71 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1720 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=Mupper_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 2120 770 0 0 {name=p72 lab=upper_pre_minus}
C {lab_pin.sym} 2080 800 0 0 {name=p73 lab=upper_pre_minus}
C {lab_pin.sym} 2120 830 0 0 {name=p74 lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=p75 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 2140 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=Mupper_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1030 0 0 {name=p76 lab=upper_second_tail}
C {lab_pin.sym} -20 1000 0 0 {name=p77 lab=PBIAS}
C {lab_pin.sym} 20 970 0 0 {name=p78 lab=VDDA}
C {lab_pin.sym} 20 1000 0 0 {name=p79 lab=VDDA}
T {1 uA, copy of the bias diode} 40 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=Mupper_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 440 1030 0 0 {name=p80 lab=upper_gain_plus}
C {lab_pin.sym} 400 1000 0 0 {name=p81 lab=upper_pre_plus}
C {lab_pin.sym} 440 970 0 0 {name=p82 lab=upper_second_tail}
C {lab_pin.sym} 440 1000 0 0 {name=p83 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 460 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=Mupper_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 860 1030 0 0 {name=p84 lab=upper_gain_minus}
C {lab_pin.sym} 820 1000 0 0 {name=p85 lab=upper_pre_minus}
C {lab_pin.sym} 860 970 0 0 {name=p86 lab=upper_second_tail}
C {lab_pin.sym} 860 1000 0 0 {name=p87 lab=upper_second_tail}
T {10 um2 is enough behind the preamp gain} 880 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=Mupper_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=p88 lab=upper_gain_plus}
C {lab_pin.sym} 1240 1000 0 0 {name=p89 lab=upper_gain_plus}
C {lab_pin.sym} 1280 1030 0 0 {name=p90 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=p91 lab=VSS}
T {short, keeps this node fast} 1300 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=Mupper_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 970 0 0 {name=p92 lab=upper_gain_minus}
C {lab_pin.sym} 1660 1000 0 0 {name=p93 lab=upper_gain_minus}
C {lab_pin.sym} 1700 1030 0 0 {name=p94 lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=p95 lab=VSS}
T {short, keeps this node fast} 1720 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=Mupper_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 970 0 0 {name=p96 lab=upper_gain_plus}
C {lab_pin.sym} 2080 1000 0 0 {name=p97 lab=upper_gain_minus}
C {lab_pin.sym} 2120 1030 0 0 {name=p98 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=p99 lab=VSS}
T {half the diode, doubles the gain without latching} 2140 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mupper_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=p100 lab=upper_gain_minus}
C {lab_pin.sym} -20 1200 0 0 {name=p101 lab=upper_gain_plus}
C {lab_pin.sym} 20 1230 0 0 {name=p102 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=p103 lab=VSS}
T {half the diode, doubles the gain without latching} 40 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=Mupper_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=p104 lab=upper_return}
C {lab_pin.sym} 400 1200 0 0 {name=p105 lab=upper_gain_plus}
C {lab_pin.sym} 440 1230 0 0 {name=p106 lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=p107 lab=VSS}
T {half the diode, output current near 0.3 uA} 460 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=Mupper_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1170 0 0 {name=p108 lab=upper_stage2}
C {lab_pin.sym} 820 1200 0 0 {name=p109 lab=upper_gain_minus}
C {lab_pin.sym} 860 1230 0 0 {name=p110 lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=p111 lab=VSS}
T {half the diode, output current near 0.3 uA} 880 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=Mupper_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1230 0 0 {name=p112 lab=upper_return}
C {lab_pin.sym} 1240 1200 0 0 {name=p113 lab=upper_return}
C {lab_pin.sym} 1280 1170 0 0 {name=p114 lab=VDDA}
C {lab_pin.sym} 1280 1200 0 0 {name=p115 lab=VDDA}
T {small, fast mirror} 1300 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=Mupper_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 1230 0 0 {name=p116 lab=upper_stage2}
C {lab_pin.sym} 1660 1200 0 0 {name=p117 lab=upper_return}
C {lab_pin.sym} 1700 1170 0 0 {name=p118 lab=VDDA}
C {lab_pin.sym} 1700 1200 0 0 {name=p119 lab=VDDA}
T {small, fast mirror} 1720 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=Mupper_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1170 0 0 {name=p120 lab=upper_stage2}
C {lab_pin.sym} 2080 1200 0 0 {name=p121 lab=PD_HV}
C {lab_pin.sym} 2120 1230 0 0 {name=p122 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=p123 lab=VSS}
T {small, only sets a level in power-down} 2140 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=Mupper_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1370 0 0 {name=p124 lab=upper_fault}
C {lab_pin.sym} -20 1400 0 0 {name=p125 lab=upper_stage2}
C {lab_pin.sym} 20 1430 0 0 {name=p126 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p127 lab=VSS}
T {minimum logic} 40 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=Mupper_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1430 0 0 {name=p128 lab=upper_fault}
C {lab_pin.sym} 400 1400 0 0 {name=p129 lab=upper_stage2}
C {lab_pin.sym} 440 1370 0 0 {name=p130 lab=VDDA}
C {lab_pin.sym} 440 1400 0 0 {name=p131 lab=VDDA}
T {minimum logic} 460 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=Mlower_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1430 0 0 {name=p132 lab=lower_tail}
C {lab_pin.sym} 820 1400 0 0 {name=p133 lab=PBIAS}
C {lab_pin.sym} 860 1370 0 0 {name=p134 lab=VDDA}
C {lab_pin.sym} 860 1400 0 0 {name=p135 lab=VDDA}
T {1 uA, copy of the bias diode} 880 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=Mlower_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1280 1430 0 0 {name=p136 lab=lower_pre_plus}
C {lab_pin.sym} 1240 1400 0 0 {name=p137 lab=shift1}
C {lab_pin.sym} 1280 1370 0 0 {name=p138 lab=lower_tail}
C {lab_pin.sym} 1280 1400 0 0 {name=p139 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1300 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=Mlower_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1700 1430 0 0 {name=p140 lab=lower_pre_minus}
C {lab_pin.sym} 1660 1400 0 0 {name=p141 lab=window2}
C {lab_pin.sym} 1700 1370 0 0 {name=p142 lab=lower_tail}
C {lab_pin.sym} 1700 1400 0 0 {name=p143 lab=lower_tail}
T {200 um2 for offset, wide for a gm/I near 22} 1720 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=Mlower_trim model=sg13_hv_pmos spiceprefix=X w=2u l=8.2u ng=1 m=1}
C {lab_pin.sym} 2120 1430 0 0 {name=p144 lab=lower_trim_drain}
C {lab_pin.sym} 2080 1400 0 0 {name=p145 lab=window2}
C {lab_pin.sym} 2120 1370 0 0 {name=p146 lab=lower_tail}
C {lab_pin.sym} 2120 1400 0 0 {name=p147 lab=lower_tail}
T {0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis} 2140 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mlower_trim_on model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 1630 0 0 {name=p148 lab=lower_pre_minus}
C {lab_pin.sym} -20 1600 0 0 {name=p149 lab=lower_fault}
C {lab_pin.sym} 20 1570 0 0 {name=p150 lab=lower_trim_drain}
C {lab_pin.sym} 20 1600 0 0 {name=p151 lab=lower_tail}
T {minimum, passes only the trim current} 40 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=Mlower_trim_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1570 0 0 {name=p152 lab=lower_pre_plus}
C {lab_pin.sym} 400 1600 0 0 {name=p153 lab=lower_fault}
C {lab_pin.sym} 440 1630 0 0 {name=p154 lab=lower_trim_drain}
C {lab_pin.sym} 440 1600 0 0 {name=p155 lab=VSS}
T {minimum, passes only the trim current} 460 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=Mlower_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 860 1570 0 0 {name=p156 lab=lower_pre_plus}
C {lab_pin.sym} 820 1600 0 0 {name=p157 lab=lower_pre_plus}
C {lab_pin.sym} 860 1630 0 0 {name=p158 lab=VSS}
C {lab_pin.sym} 860 1600 0 0 {name=p159 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 880 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=Mlower_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1280 1570 0 0 {name=p160 lab=lower_pre_minus}
C {lab_pin.sym} 1240 1600 0 0 {name=p161 lab=lower_pre_minus}
C {lab_pin.sym} 1280 1630 0 0 {name=p162 lab=VSS}
C {lab_pin.sym} 1280 1600 0 0 {name=p163 lab=VSS}
T {long and narrow, low gm/I for a preamp gain near 5} 1300 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=Mlower_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1630 0 0 {name=p164 lab=lower_second_tail}
C {lab_pin.sym} 1660 1600 0 0 {name=p165 lab=PBIAS}
C {lab_pin.sym} 1700 1570 0 0 {name=p166 lab=VDDA}
C {lab_pin.sym} 1700 1600 0 0 {name=p167 lab=VDDA}
T {1 uA, copy of the bias diode} 1720 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=Mlower_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1630 0 0 {name=p168 lab=lower_gain_plus}
C {lab_pin.sym} 2080 1600 0 0 {name=p169 lab=lower_pre_plus}
C {lab_pin.sym} 2120 1570 0 0 {name=p170 lab=lower_second_tail}
C {lab_pin.sym} 2120 1600 0 0 {name=p171 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 2140 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mlower_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1830 0 0 {name=p172 lab=lower_gain_minus}
C {lab_pin.sym} -20 1800 0 0 {name=p173 lab=lower_pre_minus}
C {lab_pin.sym} 20 1770 0 0 {name=p174 lab=lower_second_tail}
C {lab_pin.sym} 20 1800 0 0 {name=p175 lab=lower_second_tail}
T {10 um2 is enough behind the preamp gain} 40 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=Mlower_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1770 0 0 {name=p176 lab=lower_gain_plus}
C {lab_pin.sym} 400 1800 0 0 {name=p177 lab=lower_gain_plus}
C {lab_pin.sym} 440 1830 0 0 {name=p178 lab=VSS}
C {lab_pin.sym} 440 1800 0 0 {name=p179 lab=VSS}
T {short, keeps this node fast} 460 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=Mlower_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1770 0 0 {name=p180 lab=lower_gain_minus}
C {lab_pin.sym} 820 1800 0 0 {name=p181 lab=lower_gain_minus}
C {lab_pin.sym} 860 1830 0 0 {name=p182 lab=VSS}
C {lab_pin.sym} 860 1800 0 0 {name=p183 lab=VSS}
T {short, keeps this node fast} 880 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=Mlower_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1770 0 0 {name=p184 lab=lower_gain_plus}
C {lab_pin.sym} 1240 1800 0 0 {name=p185 lab=lower_gain_minus}
C {lab_pin.sym} 1280 1830 0 0 {name=p186 lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=p187 lab=VSS}
T {half the diode, doubles the gain without latching} 1300 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1800 0 0 {name=Mlower_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1770 0 0 {name=p188 lab=lower_gain_minus}
C {lab_pin.sym} 1660 1800 0 0 {name=p189 lab=lower_gain_plus}
C {lab_pin.sym} 1700 1830 0 0 {name=p190 lab=VSS}
C {lab_pin.sym} 1700 1800 0 0 {name=p191 lab=VSS}
T {half the diode, doubles the gain without latching} 1720 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=Mlower_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1770 0 0 {name=p192 lab=lower_return}
C {lab_pin.sym} 2080 1800 0 0 {name=p193 lab=lower_gain_plus}
C {lab_pin.sym} 2120 1830 0 0 {name=p194 lab=VSS}
C {lab_pin.sym} 2120 1800 0 0 {name=p195 lab=VSS}
T {half the diode, output current near 0.3 uA} 2140 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=Mlower_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1970 0 0 {name=p196 lab=lower_stage2}
C {lab_pin.sym} -20 2000 0 0 {name=p197 lab=lower_gain_minus}
C {lab_pin.sym} 20 2030 0 0 {name=p198 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=p199 lab=VSS}
T {half the diode, output current near 0.3 uA} 40 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=Mlower_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2030 0 0 {name=p200 lab=lower_return}
C {lab_pin.sym} 400 2000 0 0 {name=p201 lab=lower_return}
C {lab_pin.sym} 440 1970 0 0 {name=p202 lab=VDDA}
C {lab_pin.sym} 440 2000 0 0 {name=p203 lab=VDDA}
T {small, fast mirror} 460 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=Mlower_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2030 0 0 {name=p204 lab=lower_stage2}
C {lab_pin.sym} 820 2000 0 0 {name=p205 lab=lower_return}
C {lab_pin.sym} 860 1970 0 0 {name=p206 lab=VDDA}
C {lab_pin.sym} 860 2000 0 0 {name=p207 lab=VDDA}
T {small, fast mirror} 880 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=Mlower_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1970 0 0 {name=p208 lab=lower_stage2}
C {lab_pin.sym} 1240 2000 0 0 {name=p209 lab=PD_HV}
C {lab_pin.sym} 1280 2030 0 0 {name=p210 lab=VSS}
C {lab_pin.sym} 1280 2000 0 0 {name=p211 lab=VSS}
T {small, only sets a level in power-down} 1300 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2000 0 0 {name=Mlower_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 1970 0 0 {name=p212 lab=lower_fault}
C {lab_pin.sym} 1660 2000 0 0 {name=p213 lab=lower_stage2}
C {lab_pin.sym} 1700 2030 0 0 {name=p214 lab=VSS}
C {lab_pin.sym} 1700 2000 0 0 {name=p215 lab=VSS}
T {minimum logic} 1720 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=Mlower_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2030 0 0 {name=p216 lab=lower_fault}
C {lab_pin.sym} 2080 2000 0 0 {name=p217 lab=lower_stage2}
C {lab_pin.sym} 2120 1970 0 0 {name=p218 lab=VDDA}
C {lab_pin.sym} 2120 2000 0 0 {name=p219 lab=VDDA}
T {minimum logic} 2140 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=Mvref_low_pull1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 2230 0 0 {name=p220 lab=vref_low_stack}
C {lab_pin.sym} -20 2200 0 0 {name=p221 lab=PBIAS}
C {lab_pin.sym} 20 2170 0 0 {name=p222 lab=VDDA}
C {lab_pin.sym} 20 2200 0 0 {name=p223 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 40 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2200 0 0 {name=Mvref_low_pull2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 2230 0 0 {name=p224 lab=vref_low}
C {lab_pin.sym} 400 2200 0 0 {name=p225 lab=PBIAS}
C {lab_pin.sym} 440 2170 0 0 {name=p226 lab=vref_low_stack}
C {lab_pin.sym} 440 2200 0 0 {name=p227 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 460 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=Mvref_low_gate model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 860 2170 0 0 {name=p228 lab=vref_low}
C {lab_pin.sym} 820 2200 0 0 {name=p229 lab=VREF}
C {lab_pin.sym} 860 2230 0 0 {name=p230 lab=VSS}
C {lab_pin.sym} 860 2200 0 0 {name=p231 lab=VSS}
T {wide, trips near 0.5 V at 0.15 uA} 880 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=Mvref_low_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 2170 0 0 {name=p232 lab=vref_low}
C {lab_pin.sym} 1240 2200 0 0 {name=p233 lab=PD_HV}
C {lab_pin.sym} 1280 2230 0 0 {name=p234 lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=p235 lab=VSS}
T {small, only sets a level in power-down} 1300 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=Mvref_high_gate model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 2230 0 0 {name=p236 lab=vref_high_ok}
C {lab_pin.sym} 1660 2200 0 0 {name=p237 lab=VREF}
C {lab_pin.sym} 1700 2170 0 0 {name=p238 lab=VDDA}
C {lab_pin.sym} 1700 2200 0 0 {name=p239 lab=VDDA}
T {trips near VDDA - 0.7 V at 0.13 uA} 1720 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=Mvref_high_pull1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 2120 2170 0 0 {name=p240 lab=vref_high_ok}
C {lab_pin.sym} 2080 2200 0 0 {name=p241 lab=nbias}
C {lab_pin.sym} 2120 2230 0 0 {name=p242 lab=vref_high_stack}
C {lab_pin.sym} 2120 2200 0 0 {name=p243 lab=VSS}
T {two in series, about 0.13 uA pull-down} 2140 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=Mvref_high_pull2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 20 2370 0 0 {name=p244 lab=vref_high_stack}
C {lab_pin.sym} -20 2400 0 0 {name=p245 lab=nbias}
C {lab_pin.sym} 20 2430 0 0 {name=p246 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=p247 lab=VSS}
T {two in series, about 0.13 uA pull-down} 40 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2400 0 0 {name=Mvref_high_off model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2430 0 0 {name=p248 lab=vref_high_ok}
C {lab_pin.sym} 400 2400 0 0 {name=p249 lab=pd_n}
C {lab_pin.sym} 440 2370 0 0 {name=p250 lab=VDDA}
C {lab_pin.sym} 440 2400 0 0 {name=p251 lab=VDDA}
T {small, only sets a level in power-down} 460 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=Mpd_n_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2370 0 0 {name=p252 lab=pd_n}
C {lab_pin.sym} 820 2400 0 0 {name=p253 lab=PD_HV}
C {lab_pin.sym} 860 2430 0 0 {name=p254 lab=VSS}
C {lab_pin.sym} 860 2400 0 0 {name=p255 lab=VSS}
T {minimum logic} 880 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=Mpd_n_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2430 0 0 {name=p256 lab=pd_n}
C {lab_pin.sym} 1240 2400 0 0 {name=p257 lab=PD_HV}
C {lab_pin.sym} 1280 2370 0 0 {name=p258 lab=VDDA}
C {lab_pin.sym} 1280 2400 0 0 {name=p259 lab=VDDA}
T {minimum logic} 1300 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2400 0 0 {name=Mlimits_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2430 0 0 {name=p260 lab=limits_stack1}
C {lab_pin.sym} 1660 2400 0 0 {name=p261 lab=upper_fault}
C {lab_pin.sym} 1700 2370 0 0 {name=p262 lab=VDDA}
C {lab_pin.sym} 1700 2400 0 0 {name=p263 lab=VDDA}
T {minimum logic} 1720 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2400 0 0 {name=Mlimits_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2430 0 0 {name=p264 lab=limits_stack2}
C {lab_pin.sym} 2080 2400 0 0 {name=p265 lab=lower_fault}
C {lab_pin.sym} 2120 2370 0 0 {name=p266 lab=limits_stack1}
C {lab_pin.sym} 2120 2400 0 0 {name=p267 lab=VDDA}
T {minimum logic} 2140 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=Mlimits_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2630 0 0 {name=p268 lab=limits_ok}
C {lab_pin.sym} -20 2600 0 0 {name=p269 lab=vref_low}
C {lab_pin.sym} 20 2570 0 0 {name=p270 lab=limits_stack2}
C {lab_pin.sym} 20 2600 0 0 {name=p271 lab=VDDA}
T {minimum logic} 40 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=Mlimits_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2570 0 0 {name=p272 lab=limits_ok}
C {lab_pin.sym} 400 2600 0 0 {name=p273 lab=upper_fault}
C {lab_pin.sym} 440 2630 0 0 {name=p274 lab=VSS}
C {lab_pin.sym} 440 2600 0 0 {name=p275 lab=VSS}
T {minimum logic} 460 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=Mlimits_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2570 0 0 {name=p276 lab=limits_ok}
C {lab_pin.sym} 820 2600 0 0 {name=p277 lab=lower_fault}
C {lab_pin.sym} 860 2630 0 0 {name=p278 lab=VSS}
C {lab_pin.sym} 860 2600 0 0 {name=p279 lab=VSS}
T {minimum logic} 880 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=Mlimits_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2570 0 0 {name=p280 lab=limits_ok}
C {lab_pin.sym} 1240 2600 0 0 {name=p281 lab=vref_low}
C {lab_pin.sym} 1280 2630 0 0 {name=p282 lab=VSS}
C {lab_pin.sym} 1280 2600 0 0 {name=p283 lab=VSS}
T {minimum logic} 1300 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2600 0 0 {name=Mnot_ready_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2630 0 0 {name=p284 lab=not_ready}
C {lab_pin.sym} 1660 2600 0 0 {name=p285 lab=limits_ok}
C {lab_pin.sym} 1700 2570 0 0 {name=p286 lab=VDDA}
C {lab_pin.sym} 1700 2600 0 0 {name=p287 lab=VDDA}
T {minimum logic} 1720 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2600 0 0 {name=Mnot_ready_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2630 0 0 {name=p288 lab=not_ready}
C {lab_pin.sym} 2080 2600 0 0 {name=p289 lab=vref_high_ok}
C {lab_pin.sym} 2120 2570 0 0 {name=p290 lab=VDDA}
C {lab_pin.sym} 2120 2600 0 0 {name=p291 lab=VDDA}
T {minimum logic} 2140 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=Mnot_ready_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2830 0 0 {name=p292 lab=not_ready}
C {lab_pin.sym} -20 2800 0 0 {name=p293 lab=CORE_OK}
C {lab_pin.sym} 20 2770 0 0 {name=p294 lab=VDDA}
C {lab_pin.sym} 20 2800 0 0 {name=p295 lab=VDDA}
T {minimum logic} 40 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2800 0 0 {name=Mnot_ready_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2770 0 0 {name=p296 lab=not_ready}
C {lab_pin.sym} 400 2800 0 0 {name=p297 lab=limits_ok}
C {lab_pin.sym} 440 2830 0 0 {name=p298 lab=ready_stack1}
C {lab_pin.sym} 440 2800 0 0 {name=p299 lab=VSS}
T {minimum logic} 460 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2800 0 0 {name=Mnot_ready_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2770 0 0 {name=p300 lab=ready_stack1}
C {lab_pin.sym} 820 2800 0 0 {name=p301 lab=vref_high_ok}
C {lab_pin.sym} 860 2830 0 0 {name=p302 lab=ready_stack2}
C {lab_pin.sym} 860 2800 0 0 {name=p303 lab=VSS}
T {minimum logic} 880 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2800 0 0 {name=Mnot_ready_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2770 0 0 {name=p304 lab=ready_stack2}
C {lab_pin.sym} 1240 2800 0 0 {name=p305 lab=CORE_OK}
C {lab_pin.sym} 1280 2830 0 0 {name=p306 lab=VSS}
C {lab_pin.sym} 1280 2800 0 0 {name=p307 lab=VSS}
T {minimum logic} 1300 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2800 0 0 {name=Mwin_limit model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2830 0 0 {name=p308 lab=win_stack1}
C {lab_pin.sym} 1660 2800 0 0 {name=p309 lab=PBIAS}
C {lab_pin.sym} 1700 2770 0 0 {name=p310 lab=VDDA}
C {lab_pin.sym} 1700 2800 0 0 {name=p311 lab=VDDA}
T {0.5 uA, so WIN_HV can rise only while biased} 1720 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2800 0 0 {name=Mwin_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2830 0 0 {name=p312 lab=win_stack2}
C {lab_pin.sym} 2080 2800 0 0 {name=p313 lab=PD_HV}
C {lab_pin.sym} 2120 2770 0 0 {name=p314 lab=win_stack1}
C {lab_pin.sym} 2120 2800 0 0 {name=p315 lab=VDDA}
T {minimum logic} 2140 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=Mwin_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3030 0 0 {name=p316 lab=win_hv}
C {lab_pin.sym} -20 3000 0 0 {name=p317 lab=not_ready}
C {lab_pin.sym} 20 2970 0 0 {name=p318 lab=win_stack2}
C {lab_pin.sym} 20 3000 0 0 {name=p319 lab=VDDA}
T {minimum logic} 40 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=Mwin_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2970 0 0 {name=p320 lab=win_hv}
C {lab_pin.sym} 400 3000 0 0 {name=p321 lab=not_ready}
C {lab_pin.sym} 440 3030 0 0 {name=p322 lab=VSS}
C {lab_pin.sym} 440 3000 0 0 {name=p323 lab=VSS}
T {minimum logic} 460 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=Mwin_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2970 0 0 {name=p324 lab=win_hv}
C {lab_pin.sym} 820 3000 0 0 {name=p325 lab=PD_HV}
C {lab_pin.sym} 860 3030 0 0 {name=p326 lab=VSS}
C {lab_pin.sym} 860 3000 0 0 {name=p327 lab=VSS}
T {minimum logic} 880 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=Mwin_weak model=sg13_hv_nmos spiceprefix=X w=0.5u l=50u ng=1 m=1}
C {lab_pin.sym} 1280 2970 0 0 {name=p328 lab=win_hv}
C {lab_pin.sym} 1240 3000 0 0 {name=p329 lab=VDD_CORE}
C {lab_pin.sym} 1280 3030 0 0 {name=p330 lab=VSS}
C {lab_pin.sym} 1280 3000 0 0 {name=p331 lab=VSS}
T {long, about 0.15 uA, holds WIN_HV low without VDDA or bias} 1300 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=Mwin_n_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2970 0 0 {name=p332 lab=win_n}
C {lab_pin.sym} 1660 3000 0 0 {name=p333 lab=win_hv}
C {lab_pin.sym} 1700 3030 0 0 {name=p334 lab=VSS}
C {lab_pin.sym} 1700 3000 0 0 {name=p335 lab=VSS}
T {thick oxide takes the VDDA swing at the gate} 1720 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=Mwin_n_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 3030 0 0 {name=p336 lab=win_n}
C {lab_pin.sym} 2080 3000 0 0 {name=p337 lab=win_hv}
C {lab_pin.sym} 2120 2970 0 0 {name=p338 lab=VDD_CORE}
C {lab_pin.sym} 2120 3000 0 0 {name=p339 lab=VDD_CORE}
T {thick oxide takes the VDDA swing at the gate} 2140 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=Mwin_out_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 3170 0 0 {name=p340 lab=WIN}
C {lab_pin.sym} -20 3200 0 0 {name=p341 lab=win_n}
C {lab_pin.sym} 20 3230 0 0 {name=p342 lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=p343 lab=VSS}
T {drives the core logic input} 40 3245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3200 0 0 {name=Mwin_out_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 3230 0 0 {name=p344 lab=WIN}
C {lab_pin.sym} 400 3200 0 0 {name=p345 lab=win_n}
C {lab_pin.sym} 440 3170 0 0 {name=p346 lab=VDD_CORE}
C {lab_pin.sym} 440 3200 0 0 {name=p347 lab=VDD_CORE}
T {drives the core logic input} 460 3245 0 0 0.15 0.15 {layer=8}
