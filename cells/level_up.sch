v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up: typed out by scripts/typeout_sch.tcl from cells/level_up.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {level_up: VDD_CORE to VDDA level shifter, OUT follows IN} 0 -120 0 0 0.25 0.25 {}
T {input inverter on VDD_CORE} 0 -90 0 0 0.25 0.25 {}
T {cross-coupled latch on VDDA} 0 -60 0 0 0.25 0.25 {}
T {without VDD_CORE neither input NMOS conducts, so NO_CORE sets the latch to OUT high} 0 -30 0 0 0.25 0.25 {}
T {output inverters for the 200 fF of power-down switch gates} 0 0 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=IN}
C {iopin.sym} -200 30 0 0 {name=p1 lab=OUT}
C {iopin.sym} -200 60 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -200 90 0 0 {name=p3 lab=NO_CORE}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD_CORE}
C {iopin.sym} -200 150 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 180 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 310 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 280 0 0 {name=p7 lab=INB}
C {lab_pin.sym} -20 310 0 0 {name=p8 lab=IN}
C {lab_pin.sym} 20 340 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 20 310 0 0 {name=p10 lab=VSS}
T {drives only the XM4 gate, INB follows in under 1 ns at ss -40 C} 40 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 310 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1}
C {lab_pin.sym} 440 340 0 0 {name=p11 lab=INB}
C {lab_pin.sym} 400 310 0 0 {name=p12 lab=IN}
C {lab_pin.sym} 440 280 0 0 {name=p13 lab=VDD_CORE}
C {lab_pin.sym} 440 310 0 0 {name=p14 lab=VDD_CORE}
T {twice the NMOS, since the hv PMOS is weaker at 1.08 V gate drive} 460 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 310 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1}
C {lab_pin.sym} 860 280 0 0 {name=p15 lab=LATCH_A}
C {lab_pin.sym} 820 310 0 0 {name=p16 lab=IN}
C {lab_pin.sym} 860 340 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 860 310 0 0 {name=p18 lab=VSS}
T {W/L 18, 36 times the PMOS, to win with 1.08 V gate drive against 3.6 V at ss -40 C} 880 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 310 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1280 280 0 0 {name=p19 lab=LATCH_B}
C {lab_pin.sym} 1240 310 0 0 {name=p20 lab=INB}
C {lab_pin.sym} 1280 340 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 1280 310 0 0 {name=p22 lab=VSS}
T {same as XM3, either side has to win the same fight} 1300 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 310 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1700 340 0 0 {name=p23 lab=LATCH_A}
C {lab_pin.sym} 1660 310 0 0 {name=p24 lab=LATCH_B}
C {lab_pin.sym} 1700 280 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 1700 310 0 0 {name=p26 lab=VDDA}
T {long and narrow (W/L 0.5) so the pull-downs overpower it} 1720 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 310 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2120 340 0 0 {name=p27 lab=LATCH_B}
C {lab_pin.sym} 2080 310 0 0 {name=p28 lab=LATCH_A}
C {lab_pin.sym} 2120 280 0 0 {name=p29 lab=VDDA}
C {lab_pin.sym} 2120 310 0 0 {name=p30 lab=VDDA}
T {same as XM5} 2140 355 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 510 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 480 0 0 {name=p31 lab=LATCH_A}
C {lab_pin.sym} -20 510 0 0 {name=p32 lab=NO_CORE}
C {lab_pin.sym} 20 540 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 20 510 0 0 {name=p34 lab=VSS}
T {W/L 2.2 against the W/L 0.5 of XM5, small beside XM3 on LATCH_A} 40 555 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 510 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 480 0 0 {name=p35 lab=OUT}
C {lab_pin.sym} 400 510 0 0 {name=p36 lab=LATCH_A}
C {lab_pin.sym} 440 540 0 0 {name=p37 lab=VSS}
C {lab_pin.sym} 440 510 0 0 {name=p38 lab=VSS}
T {falls in about 1 ns into 200 fF at ss -40 C} 460 555 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 510 0 0 {name=M8 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 860 540 0 0 {name=p39 lab=OUT}
C {lab_pin.sym} 820 510 0 0 {name=p40 lab=LATCH_A}
C {lab_pin.sym} 860 480 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 860 510 0 0 {name=p42 lab=VDDA}
T {twice the NMOS for similar rise and fall into 200 fF} 880 555 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 510 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 480 0 0 {name=p43 lab=OUTB}
C {lab_pin.sym} 1240 510 0 0 {name=p44 lab=LATCH_B}
C {lab_pin.sym} 1280 540 0 0 {name=p45 lab=VSS}
C {lab_pin.sym} 1280 510 0 0 {name=p46 lab=VSS}
T {same as XM7} 1300 555 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 510 0 0 {name=M10 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1}
C {lab_pin.sym} 1700 540 0 0 {name=p47 lab=OUTB}
C {lab_pin.sym} 1660 510 0 0 {name=p48 lab=LATCH_B}
C {lab_pin.sym} 1700 480 0 0 {name=p49 lab=VDDA}
C {lab_pin.sym} 1700 510 0 0 {name=p50 lab=VDDA}
T {same as XM8} 1720 555 0 0 0.15 0.15 {layer=8}
