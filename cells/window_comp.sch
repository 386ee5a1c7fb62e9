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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mbias_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 20 430 0 0 {name=p10 lab=nbias}
C {lab_pin.sym} -20 400 0 0 {name=p11 lab=PBIAS}
C {lab_pin.sym} 20 370 0 0 {name=p12 lab=VDDA}
C {lab_pin.sym} 20 400 0 0 {name=p13 lab=VDDA}
T {0.5 uA} 40 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=Mbias_diode model=sg13_hv_nmos spiceprefix=X w=1u l=40u ng=2 m=1}
C {lab_pin.sym} 440 370 0 0 {name=p14 lab=nbias}
C {lab_pin.sym} 400 400 0 0 {name=p15 lab=nbias}
C {lab_pin.sym} 440 430 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=p17 lab=VSS}
T {0.5u fingers like the sinks, long for matching} 460 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=Mbias_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 860 370 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 820 400 0 0 {name=p19 lab=PD_HV}
C {lab_pin.sym} 860 430 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=p21 lab=VSS}
T {stops the sinks in power-down} 880 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=Mfollow1 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=p22 lab=VDDA}
C {lab_pin.sym} 1240 400 0 0 {name=p23 lab=LOAD1}
C {lab_pin.sym} 1280 430 0 0 {name=p24 lab=shift1}
C {lab_pin.sym} 1280 400 0 0 {name=p25 lab=VSS}
T {50 um2 keeps LOAD1 near 45 fF} 1300 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=Rwindow1 model=rppd spiceprefix=X w=1u l=12.2u b=0 m=1 body=VSS}
C {lab_pin.sym} 1680 370 0 0 {name=p26 lab=shift1}
C {lab_pin.sym} 1680 430 0 0 {name=p27 lab=window1}
T {3.2 kOhm, 4 mV of Vid at 1 uA} 1720 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=Msink1 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 2120 370 0 0 {name=p28 lab=window1}
C {lab_pin.sym} 2080 400 0 0 {name=p29 lab=nbias}
C {lab_pin.sym} 2120 430 0 0 {name=p30 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=p31 lab=VSS}
T {1 uA, twice the diode, long for current matching} 2140 445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mfollow2 model=sg13_hv_nmos spiceprefix=X w=10u l=5u ng=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=p32 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=p33 lab=LOAD2}
C {lab_pin.sym} 20 630 0 0 {name=p34 lab=shift2}
C {lab_pin.sym} 20 600 0 0 {name=p35 lab=VSS}
T {50 um2 keeps LOAD2 near 45 fF} 40 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=Rwindow2 model=rppd spiceprefix=X w=1u l=12.2u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 570 0 0 {name=p36 lab=shift2}
C {lab_pin.sym} 420 630 0 0 {name=p37 lab=window2}
T {3.2 kOhm, 4 mV of Vid at 1 uA} 460 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=Msink2 model=sg13_hv_nmos spiceprefix=X w=2u l=40u ng=4 m=1}
C {lab_pin.sym} 860 570 0 0 {name=p38 lab=window2}
C {lab_pin.sym} 820 600 0 0 {name=p39 lab=nbias}
C {lab_pin.sym} 860 630 0 0 {name=p40 lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=p41 lab=VSS}
T {1 uA, twice the diode, long for current matching} 880 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=Mupper_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=p42 lab=upper_tail}
C {lab_pin.sym} 1240 600 0 0 {name=p43 lab=PBIAS}
C {lab_pin.sym} 1280 570 0 0 {name=p44 lab=VDDA}
C {lab_pin.sym} 1280 600 0 0 {name=p45 lab=VDDA}
T {1 uA preamp tail, same l as the bias diode} 1300 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=Mupper_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 1700 630 0 0 {name=p46 lab=upper_pre_plus}
C {lab_pin.sym} 1660 600 0 0 {name=p47 lab=shift2}
C {lab_pin.sym} 1700 570 0 0 {name=p48 lab=upper_tail}
C {lab_pin.sym} 1700 600 0 0 {name=p49 lab=upper_tail}
T {200 um2 for offset, wide for gm/I near 22} 1720 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=Mupper_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 2120 630 0 0 {name=p50 lab=upper_pre_minus}
C {lab_pin.sym} 2080 600 0 0 {name=p51 lab=window1}
C {lab_pin.sym} 2120 570 0 0 {name=p52 lab=upper_tail}
C {lab_pin.sym} 2120 600 0 0 {name=p53 lab=upper_tail}
T {200 um2 for offset, wide for gm/I near 22} 2140 645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mupper_trim model=sg13_hv_pmos spiceprefix=X w=2u l=4.8u ng=1 m=1}
C {lab_pin.sym} 20 830 0 0 {name=p54 lab=upper_pre_minus}
C {lab_pin.sym} -20 800 0 0 {name=p55 lab=window1}
C {lab_pin.sym} 20 770 0 0 {name=p56 lab=upper_trim_source}
C {lab_pin.sym} 20 800 0 0 {name=p57 lab=upper_tail}
T {about 1.3 % of the pair current, 1 mV hysteresis} 40 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=Mupper_trim_switch model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 830 0 0 {name=p58 lab=upper_trim_source}
C {lab_pin.sym} 400 800 0 0 {name=p59 lab=upper_fault}
C {lab_pin.sym} 440 770 0 0 {name=p60 lab=upper_tail}
C {lab_pin.sym} 440 800 0 0 {name=p61 lab=upper_tail}
T {source side, kicks land on the tail} 460 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=Mupper_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 860 770 0 0 {name=p62 lab=upper_pre_plus}
C {lab_pin.sym} 820 800 0 0 {name=p63 lab=upper_pre_plus}
C {lab_pin.sym} 860 830 0 0 {name=p64 lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=p65 lab=VSS}
T {low gm/I sets a preamp gain near 6} 880 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=Mupper_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=p66 lab=upper_pre_minus}
C {lab_pin.sym} 1240 800 0 0 {name=p67 lab=upper_pre_minus}
C {lab_pin.sym} 1280 830 0 0 {name=p68 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=p69 lab=VSS}
T {low gm/I sets a preamp gain near 6} 1300 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=Mupper_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 830 0 0 {name=p70 lab=upper_second_tail}
C {lab_pin.sym} 1660 800 0 0 {name=p71 lab=PBIAS}
C {lab_pin.sym} 1700 770 0 0 {name=p72 lab=VDDA}
C {lab_pin.sym} 1700 800 0 0 {name=p73 lab=VDDA}
T {1 uA} 1720 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=Mupper_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 830 0 0 {name=p74 lab=upper_gain_plus}
C {lab_pin.sym} 2080 800 0 0 {name=p75 lab=upper_pre_plus}
C {lab_pin.sym} 2120 770 0 0 {name=p76 lab=upper_second_tail}
C {lab_pin.sym} 2120 800 0 0 {name=p77 lab=upper_second_tail}
T {offset divided by the preamp gain} 2140 845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=Mupper_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1030 0 0 {name=p78 lab=upper_gain_minus}
C {lab_pin.sym} -20 1000 0 0 {name=p79 lab=upper_pre_minus}
C {lab_pin.sym} 20 970 0 0 {name=p80 lab=upper_second_tail}
C {lab_pin.sym} 20 1000 0 0 {name=p81 lab=upper_second_tail}
T {offset divided by the preamp gain} 40 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=Mupper_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 970 0 0 {name=p82 lab=upper_gain_plus}
C {lab_pin.sym} 400 1000 0 0 {name=p83 lab=upper_gain_plus}
C {lab_pin.sym} 440 1030 0 0 {name=p84 lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=p85 lab=VSS}
T {low impedance node, fast} 460 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=Mupper_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 860 970 0 0 {name=p86 lab=upper_gain_minus}
C {lab_pin.sym} 820 1000 0 0 {name=p87 lab=upper_gain_minus}
C {lab_pin.sym} 860 1030 0 0 {name=p88 lab=VSS}
C {lab_pin.sym} 860 1000 0 0 {name=p89 lab=VSS}
T {low impedance node, fast} 880 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=Mupper_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=p90 lab=upper_gain_plus}
C {lab_pin.sym} 1240 1000 0 0 {name=p91 lab=upper_gain_minus}
C {lab_pin.sym} 1280 1030 0 0 {name=p92 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=p93 lab=VSS}
T {half the diode, gain without latching} 1300 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=Mupper_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 970 0 0 {name=p94 lab=upper_gain_minus}
C {lab_pin.sym} 1660 1000 0 0 {name=p95 lab=upper_gain_plus}
C {lab_pin.sym} 1700 1030 0 0 {name=p96 lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=p97 lab=VSS}
T {half the diode, gain without latching} 1720 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=Mupper_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 970 0 0 {name=p98 lab=upper_return}
C {lab_pin.sym} 2080 1000 0 0 {name=p99 lab=upper_gain_plus}
C {lab_pin.sym} 2120 1030 0 0 {name=p100 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=p101 lab=VSS}
T {half the diode current} 2140 1045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mupper_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=p102 lab=upper_stage2}
C {lab_pin.sym} -20 1200 0 0 {name=p103 lab=upper_gain_minus}
C {lab_pin.sym} 20 1230 0 0 {name=p104 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=p105 lab=VSS}
T {half the diode current} 40 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=Mupper_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 1230 0 0 {name=p106 lab=upper_return}
C {lab_pin.sym} 400 1200 0 0 {name=p107 lab=upper_return}
C {lab_pin.sym} 440 1170 0 0 {name=p108 lab=VDDA}
C {lab_pin.sym} 440 1200 0 0 {name=p109 lab=VDDA}
T {small, fast mirror} 460 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=Mupper_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 860 1230 0 0 {name=p110 lab=upper_stage2}
C {lab_pin.sym} 820 1200 0 0 {name=p111 lab=upper_return}
C {lab_pin.sym} 860 1170 0 0 {name=p112 lab=VDDA}
C {lab_pin.sym} 860 1200 0 0 {name=p113 lab=VDDA}
T {small, fast mirror} 880 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=Mupper_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1170 0 0 {name=p114 lab=upper_stage2}
C {lab_pin.sym} 1240 1200 0 0 {name=p115 lab=PD_HV}
C {lab_pin.sym} 1280 1230 0 0 {name=p116 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=p117 lab=VSS}
T {defined level in power-down} 1300 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=Mupper_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 1170 0 0 {name=p118 lab=upper_fault}
C {lab_pin.sym} 1660 1200 0 0 {name=p119 lab=upper_stage2}
C {lab_pin.sym} 1700 1230 0 0 {name=p120 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=p121 lab=VSS}
T {logic} 1720 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=Mupper_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 1230 0 0 {name=p122 lab=upper_fault}
C {lab_pin.sym} 2080 1200 0 0 {name=p123 lab=upper_stage2}
C {lab_pin.sym} 2120 1170 0 0 {name=p124 lab=VDDA}
C {lab_pin.sym} 2120 1200 0 0 {name=p125 lab=VDDA}
T {logic} 2140 1245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mlower_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1430 0 0 {name=p126 lab=lower_tail}
C {lab_pin.sym} -20 1400 0 0 {name=p127 lab=PBIAS}
C {lab_pin.sym} 20 1370 0 0 {name=p128 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=p129 lab=VDDA}
T {1 uA preamp tail, same l as the bias diode} 40 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=Mlower_plus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 440 1430 0 0 {name=p130 lab=lower_pre_plus}
C {lab_pin.sym} 400 1400 0 0 {name=p131 lab=shift1}
C {lab_pin.sym} 440 1370 0 0 {name=p132 lab=lower_tail}
C {lab_pin.sym} 440 1400 0 0 {name=p133 lab=lower_tail}
T {200 um2 for offset, wide for gm/I near 22} 460 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=Mlower_minus model=sg13_hv_pmos spiceprefix=X w=80u l=2.5u ng=8 m=1}
C {lab_pin.sym} 860 1430 0 0 {name=p134 lab=lower_pre_minus}
C {lab_pin.sym} 820 1400 0 0 {name=p135 lab=window2}
C {lab_pin.sym} 860 1370 0 0 {name=p136 lab=lower_tail}
C {lab_pin.sym} 860 1400 0 0 {name=p137 lab=lower_tail}
T {200 um2 for offset, wide for gm/I near 22} 880 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=Mlower_trim model=sg13_hv_pmos spiceprefix=X w=2u l=4.8u ng=1 m=1}
C {lab_pin.sym} 1280 1430 0 0 {name=p138 lab=lower_pre_minus}
C {lab_pin.sym} 1240 1400 0 0 {name=p139 lab=window2}
C {lab_pin.sym} 1280 1370 0 0 {name=p140 lab=lower_trim_source}
C {lab_pin.sym} 1280 1400 0 0 {name=p141 lab=lower_tail}
T {about 1.3 % of the pair current, 1 mV hysteresis} 1300 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=Mlower_trim_switch model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 1430 0 0 {name=p142 lab=lower_trim_source}
C {lab_pin.sym} 1660 1400 0 0 {name=p143 lab=lower_fault}
C {lab_pin.sym} 1700 1370 0 0 {name=p144 lab=lower_tail}
C {lab_pin.sym} 1700 1400 0 0 {name=p145 lab=lower_tail}
T {source side, kicks land on the tail} 1720 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=Mlower_load_plus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 2120 1370 0 0 {name=p146 lab=lower_pre_plus}
C {lab_pin.sym} 2080 1400 0 0 {name=p147 lab=lower_pre_plus}
C {lab_pin.sym} 2120 1430 0 0 {name=p148 lab=VSS}
C {lab_pin.sym} 2120 1400 0 0 {name=p149 lab=VSS}
T {low gm/I sets a preamp gain near 6} 2140 1445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Mlower_load_minus model=sg13_hv_nmos spiceprefix=X w=1.5u l=30u ng=1 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=p150 lab=lower_pre_minus}
C {lab_pin.sym} -20 1600 0 0 {name=p151 lab=lower_pre_minus}
C {lab_pin.sym} 20 1630 0 0 {name=p152 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=p153 lab=VSS}
T {low gm/I sets a preamp gain near 6} 40 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=Mlower_second_tail model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1630 0 0 {name=p154 lab=lower_second_tail}
C {lab_pin.sym} 400 1600 0 0 {name=p155 lab=PBIAS}
C {lab_pin.sym} 440 1570 0 0 {name=p156 lab=VDDA}
C {lab_pin.sym} 440 1600 0 0 {name=p157 lab=VDDA}
T {1 uA} 460 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=Mlower_second_plus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 860 1630 0 0 {name=p158 lab=lower_gain_plus}
C {lab_pin.sym} 820 1600 0 0 {name=p159 lab=lower_pre_plus}
C {lab_pin.sym} 860 1570 0 0 {name=p160 lab=lower_second_tail}
C {lab_pin.sym} 860 1600 0 0 {name=p161 lab=lower_second_tail}
T {offset divided by the preamp gain} 880 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=Mlower_second_minus model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 1280 1630 0 0 {name=p162 lab=lower_gain_minus}
C {lab_pin.sym} 1240 1600 0 0 {name=p163 lab=lower_pre_minus}
C {lab_pin.sym} 1280 1570 0 0 {name=p164 lab=lower_second_tail}
C {lab_pin.sym} 1280 1600 0 0 {name=p165 lab=lower_second_tail}
T {offset divided by the preamp gain} 1300 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=Mlower_diode_plus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 1570 0 0 {name=p166 lab=lower_gain_plus}
C {lab_pin.sym} 1660 1600 0 0 {name=p167 lab=lower_gain_plus}
C {lab_pin.sym} 1700 1630 0 0 {name=p168 lab=VSS}
C {lab_pin.sym} 1700 1600 0 0 {name=p169 lab=VSS}
T {low impedance node, fast} 1720 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=Mlower_diode_minus model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 1570 0 0 {name=p170 lab=lower_gain_minus}
C {lab_pin.sym} 2080 1600 0 0 {name=p171 lab=lower_gain_minus}
C {lab_pin.sym} 2120 1630 0 0 {name=p172 lab=VSS}
C {lab_pin.sym} 2120 1600 0 0 {name=p173 lab=VSS}
T {low impedance node, fast} 2140 1645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mlower_cross_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=p174 lab=lower_gain_plus}
C {lab_pin.sym} -20 1800 0 0 {name=p175 lab=lower_gain_minus}
C {lab_pin.sym} 20 1830 0 0 {name=p176 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=p177 lab=VSS}
T {half the diode, gain without latching} 40 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=Mlower_cross_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 440 1770 0 0 {name=p178 lab=lower_gain_minus}
C {lab_pin.sym} 400 1800 0 0 {name=p179 lab=lower_gain_plus}
C {lab_pin.sym} 440 1830 0 0 {name=p180 lab=VSS}
C {lab_pin.sym} 440 1800 0 0 {name=p181 lab=VSS}
T {half the diode, gain without latching} 460 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=Mlower_out_plus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 860 1770 0 0 {name=p182 lab=lower_return}
C {lab_pin.sym} 820 1800 0 0 {name=p183 lab=lower_gain_plus}
C {lab_pin.sym} 860 1830 0 0 {name=p184 lab=VSS}
C {lab_pin.sym} 860 1800 0 0 {name=p185 lab=VSS}
T {half the diode current} 880 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=Mlower_out_minus model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 1770 0 0 {name=p186 lab=lower_stage2}
C {lab_pin.sym} 1240 1800 0 0 {name=p187 lab=lower_gain_minus}
C {lab_pin.sym} 1280 1830 0 0 {name=p188 lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=p189 lab=VSS}
T {half the diode current} 1300 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=Mlower_return_diode model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 1830 0 0 {name=p190 lab=lower_return}
C {lab_pin.sym} 1660 1800 0 0 {name=p191 lab=lower_return}
C {lab_pin.sym} 1700 1770 0 0 {name=p192 lab=VDDA}
C {lab_pin.sym} 1700 1800 0 0 {name=p193 lab=VDDA}
T {small, fast mirror} 1720 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=Mlower_return_mirror model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1830 0 0 {name=p194 lab=lower_stage2}
C {lab_pin.sym} 2080 1800 0 0 {name=p195 lab=lower_return}
C {lab_pin.sym} 2120 1770 0 0 {name=p196 lab=VDDA}
C {lab_pin.sym} 2120 1800 0 0 {name=p197 lab=VDDA}
T {small, fast mirror} 2140 1845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=Mlower_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1970 0 0 {name=p198 lab=lower_stage2}
C {lab_pin.sym} -20 2000 0 0 {name=p199 lab=PD_HV}
C {lab_pin.sym} 20 2030 0 0 {name=p200 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=p201 lab=VSS}
T {defined level in power-down} 40 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2000 0 0 {name=Mlower_fault_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 1970 0 0 {name=p202 lab=lower_fault}
C {lab_pin.sym} 400 2000 0 0 {name=p203 lab=lower_stage2}
C {lab_pin.sym} 440 2030 0 0 {name=p204 lab=VSS}
C {lab_pin.sym} 440 2000 0 0 {name=p205 lab=VSS}
T {logic} 460 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=Mlower_fault_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2030 0 0 {name=p206 lab=lower_fault}
C {lab_pin.sym} 820 2000 0 0 {name=p207 lab=lower_stage2}
C {lab_pin.sym} 860 1970 0 0 {name=p208 lab=VDDA}
C {lab_pin.sym} 860 2000 0 0 {name=p209 lab=VDDA}
T {logic} 880 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2000 0 0 {name=Mvref_low_sense model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1280 2030 0 0 {name=p210 lab=vref_low_stack}
C {lab_pin.sym} 1240 2000 0 0 {name=p211 lab=PBIAS}
C {lab_pin.sym} 1280 1970 0 0 {name=p212 lab=VDDA}
C {lab_pin.sym} 1280 2000 0 0 {name=p213 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 1300 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=Mvref_low_sense2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1700 2030 0 0 {name=p214 lab=vref_low}
C {lab_pin.sym} 1660 2000 0 0 {name=p215 lab=PBIAS}
C {lab_pin.sym} 1700 1970 0 0 {name=p216 lab=vref_low_stack}
C {lab_pin.sym} 1700 2000 0 0 {name=p217 lab=VDDA}
T {two in series, about 0.15 uA pull-up} 1720 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=Mvref_low_gate model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 1970 0 0 {name=p218 lab=vref_low}
C {lab_pin.sym} 2080 2000 0 0 {name=p219 lab=VREF}
C {lab_pin.sym} 2120 2030 0 0 {name=p220 lab=VSS}
C {lab_pin.sym} 2120 2000 0 0 {name=p221 lab=VSS}
T {wide, trips near 0.5 V} 2140 2045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=Mvref_low_off model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 20 2170 0 0 {name=p222 lab=vref_low}
C {lab_pin.sym} -20 2200 0 0 {name=p223 lab=PD_HV}
C {lab_pin.sym} 20 2230 0 0 {name=p224 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=p225 lab=VSS}
T {defined level in power-down} 40 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2200 0 0 {name=Mvref_high_gate model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 440 2230 0 0 {name=p226 lab=vref_high_ok}
C {lab_pin.sym} 400 2200 0 0 {name=p227 lab=VREF}
C {lab_pin.sym} 440 2170 0 0 {name=p228 lab=VDDA}
C {lab_pin.sym} 440 2200 0 0 {name=p229 lab=VDDA}
T {trips near VDDA - 0.7 V} 460 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=Mvref_high_sink model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 860 2170 0 0 {name=p230 lab=vref_high_ok}
C {lab_pin.sym} 820 2200 0 0 {name=p231 lab=nbias}
C {lab_pin.sym} 860 2230 0 0 {name=p232 lab=vref_high_stack}
C {lab_pin.sym} 860 2200 0 0 {name=p233 lab=VSS}
T {two in series, about 0.13 uA pull-down} 880 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=Mvref_high_sink2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 1280 2170 0 0 {name=p234 lab=vref_high_stack}
C {lab_pin.sym} 1240 2200 0 0 {name=p235 lab=nbias}
C {lab_pin.sym} 1280 2230 0 0 {name=p236 lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=p237 lab=VSS}
T {two in series, about 0.13 uA pull-down} 1300 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=Mvref_high_off model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 2230 0 0 {name=p238 lab=vref_high_ok}
C {lab_pin.sym} 1660 2200 0 0 {name=p239 lab=pd_n}
C {lab_pin.sym} 1700 2170 0 0 {name=p240 lab=VDDA}
C {lab_pin.sym} 1700 2200 0 0 {name=p241 lab=VDDA}
T {defined level in power-down} 1720 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=Mpd_n_n model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2170 0 0 {name=p242 lab=pd_n}
C {lab_pin.sym} 2080 2200 0 0 {name=p243 lab=PD_HV}
C {lab_pin.sym} 2120 2230 0 0 {name=p244 lab=VSS}
C {lab_pin.sym} 2120 2200 0 0 {name=p245 lab=VSS}
T {logic} 2140 2245 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mpd_n_p model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2430 0 0 {name=p246 lab=pd_n}
C {lab_pin.sym} -20 2400 0 0 {name=p247 lab=PD_HV}
C {lab_pin.sym} 20 2370 0 0 {name=p248 lab=VDDA}
C {lab_pin.sym} 20 2400 0 0 {name=p249 lab=VDDA}
T {logic} 40 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2400 0 0 {name=Mlimits_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2430 0 0 {name=p250 lab=limits_stack1}
C {lab_pin.sym} 400 2400 0 0 {name=p251 lab=upper_fault}
C {lab_pin.sym} 440 2370 0 0 {name=p252 lab=VDDA}
C {lab_pin.sym} 440 2400 0 0 {name=p253 lab=VDDA}
T {logic} 460 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=Mlimits_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2430 0 0 {name=p254 lab=limits_stack2}
C {lab_pin.sym} 820 2400 0 0 {name=p255 lab=lower_fault}
C {lab_pin.sym} 860 2370 0 0 {name=p256 lab=limits_stack1}
C {lab_pin.sym} 860 2400 0 0 {name=p257 lab=VDDA}
T {logic} 880 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=Mlimits_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2430 0 0 {name=p258 lab=limits_ok}
C {lab_pin.sym} 1240 2400 0 0 {name=p259 lab=vref_low}
C {lab_pin.sym} 1280 2370 0 0 {name=p260 lab=limits_stack2}
C {lab_pin.sym} 1280 2400 0 0 {name=p261 lab=VDDA}
T {logic} 1300 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2400 0 0 {name=Mlimits_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2370 0 0 {name=p262 lab=limits_ok}
C {lab_pin.sym} 1660 2400 0 0 {name=p263 lab=upper_fault}
C {lab_pin.sym} 1700 2430 0 0 {name=p264 lab=VSS}
C {lab_pin.sym} 1700 2400 0 0 {name=p265 lab=VSS}
T {logic} 1720 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=Mlimits_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2370 0 0 {name=p266 lab=limits_ok}
C {lab_pin.sym} 2080 2400 0 0 {name=p267 lab=lower_fault}
C {lab_pin.sym} 2120 2430 0 0 {name=p268 lab=VSS}
C {lab_pin.sym} 2120 2400 0 0 {name=p269 lab=VSS}
T {logic} 2140 2445 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=Mlimits_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2570 0 0 {name=p270 lab=limits_ok}
C {lab_pin.sym} -20 2600 0 0 {name=p271 lab=vref_low}
C {lab_pin.sym} 20 2630 0 0 {name=p272 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=p273 lab=VSS}
T {logic} 40 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2600 0 0 {name=Mnot_ready_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2630 0 0 {name=p274 lab=not_ready}
C {lab_pin.sym} 400 2600 0 0 {name=p275 lab=limits_ok}
C {lab_pin.sym} 440 2570 0 0 {name=p276 lab=VDDA}
C {lab_pin.sym} 440 2600 0 0 {name=p277 lab=VDDA}
T {logic} 460 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2600 0 0 {name=Mnot_ready_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2630 0 0 {name=p278 lab=not_ready}
C {lab_pin.sym} 820 2600 0 0 {name=p279 lab=vref_high_ok}
C {lab_pin.sym} 860 2570 0 0 {name=p280 lab=VDDA}
C {lab_pin.sym} 860 2600 0 0 {name=p281 lab=VDDA}
T {logic} 880 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2600 0 0 {name=Mnot_ready_p3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2630 0 0 {name=p282 lab=not_ready}
C {lab_pin.sym} 1240 2600 0 0 {name=p283 lab=CORE_OK}
C {lab_pin.sym} 1280 2570 0 0 {name=p284 lab=VDDA}
C {lab_pin.sym} 1280 2600 0 0 {name=p285 lab=VDDA}
T {logic} 1300 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2600 0 0 {name=Mnot_ready_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2570 0 0 {name=p286 lab=not_ready}
C {lab_pin.sym} 1660 2600 0 0 {name=p287 lab=limits_ok}
C {lab_pin.sym} 1700 2630 0 0 {name=p288 lab=ready_stack1}
C {lab_pin.sym} 1700 2600 0 0 {name=p289 lab=VSS}
T {logic} 1720 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=Mnot_ready_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2570 0 0 {name=p290 lab=ready_stack1}
C {lab_pin.sym} 2080 2600 0 0 {name=p291 lab=vref_high_ok}
C {lab_pin.sym} 2120 2630 0 0 {name=p292 lab=ready_stack2}
C {lab_pin.sym} 2120 2600 0 0 {name=p293 lab=VSS}
T {logic} 2140 2645 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=Mnot_ready_n3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 2770 0 0 {name=p294 lab=ready_stack2}
C {lab_pin.sym} -20 2800 0 0 {name=p295 lab=CORE_OK}
C {lab_pin.sym} 20 2830 0 0 {name=p296 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=p297 lab=VSS}
T {logic} 40 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2800 0 0 {name=Mwin_limit model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 440 2830 0 0 {name=p298 lab=win_stack1}
C {lab_pin.sym} 400 2800 0 0 {name=p299 lab=PBIAS}
C {lab_pin.sym} 440 2770 0 0 {name=p300 lab=VDDA}
C {lab_pin.sym} 440 2800 0 0 {name=p301 lab=VDDA}
T {pull-up exists only while biased} 460 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2800 0 0 {name=Mwin_p1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2830 0 0 {name=p302 lab=win_stack2}
C {lab_pin.sym} 820 2800 0 0 {name=p303 lab=PD_HV}
C {lab_pin.sym} 860 2770 0 0 {name=p304 lab=win_stack1}
C {lab_pin.sym} 860 2800 0 0 {name=p305 lab=VDDA}
T {logic} 880 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2800 0 0 {name=Mwin_p2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2830 0 0 {name=p306 lab=win_hv}
C {lab_pin.sym} 1240 2800 0 0 {name=p307 lab=not_ready}
C {lab_pin.sym} 1280 2770 0 0 {name=p308 lab=win_stack2}
C {lab_pin.sym} 1280 2800 0 0 {name=p309 lab=VDDA}
T {logic} 1300 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2800 0 0 {name=Mwin_n1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 2770 0 0 {name=p310 lab=win_hv}
C {lab_pin.sym} 1660 2800 0 0 {name=p311 lab=not_ready}
C {lab_pin.sym} 1700 2830 0 0 {name=p312 lab=VSS}
C {lab_pin.sym} 1700 2800 0 0 {name=p313 lab=VSS}
T {logic} 1720 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2800 0 0 {name=Mwin_n2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 2770 0 0 {name=p314 lab=win_hv}
C {lab_pin.sym} 2080 2800 0 0 {name=p315 lab=PD_HV}
C {lab_pin.sym} 2120 2830 0 0 {name=p316 lab=VSS}
C {lab_pin.sym} 2120 2800 0 0 {name=p317 lab=VSS}
T {logic} 2140 2845 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=Mwin_weak model=sg13_hv_nmos spiceprefix=X w=0.5u l=50u ng=1 m=1}
C {lab_pin.sym} 20 2970 0 0 {name=p318 lab=win_hv}
C {lab_pin.sym} -20 3000 0 0 {name=p319 lab=VDD_CORE}
C {lab_pin.sym} 20 3030 0 0 {name=p320 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=p321 lab=VSS}
T {weak pull-down, holds WIN low without VDDA} 40 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=Mwin_n_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 440 2970 0 0 {name=p322 lab=win_n}
C {lab_pin.sym} 400 3000 0 0 {name=p323 lab=win_hv}
C {lab_pin.sym} 440 3030 0 0 {name=p324 lab=VSS}
C {lab_pin.sym} 440 3000 0 0 {name=p325 lab=VSS}
T {thick oxide takes the VDDA gate swing} 460 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3000 0 0 {name=Mwin_n_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 3030 0 0 {name=p326 lab=win_n}
C {lab_pin.sym} 820 3000 0 0 {name=p327 lab=win_hv}
C {lab_pin.sym} 860 2970 0 0 {name=p328 lab=VDD_CORE}
C {lab_pin.sym} 860 3000 0 0 {name=p329 lab=VDD_CORE}
T {thick oxide takes the VDDA gate swing} 880 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=Mwin_out_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1280 2970 0 0 {name=p330 lab=WIN}
C {lab_pin.sym} 1240 3000 0 0 {name=p331 lab=win_n}
C {lab_pin.sym} 1280 3030 0 0 {name=p332 lab=VSS}
C {lab_pin.sym} 1280 3000 0 0 {name=p333 lab=VSS}
T {output driver} 1300 3045 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3000 0 0 {name=Mwin_out_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 3030 0 0 {name=p334 lab=WIN}
C {lab_pin.sym} 1660 3000 0 0 {name=p335 lab=win_n}
C {lab_pin.sym} 1700 2970 0 0 {name=p336 lab=VDD_CORE}
C {lab_pin.sym} 1700 3000 0 0 {name=p337 lab=VDD_CORE}
T {output driver} 1720 3045 0 0 0.15 0.15 {layer=8}
