v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_sense: typed out by scripts/typeout_sch.tcl from cells/core_sense.cir, edit the device list and type it out again} 0 -160 0 0 0.3 0.3 {}
T {core_sense: NO_CORE on VDDA is high until VDD_CORE first comes up} 0 -120 0 0 0.25 0.25 {}
T {presence pull-down} 0 -90 0 0 0.25 0.25 {}
T {keeper and re-arm} 0 -60 0 0 0.25 0.25 {}
T {skewed inverter} 0 -30 0 0 0.25 0.25 {}
T {output to the six level shifters} 0 0 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD_CORE}
C {iopin.sym} -200 30 0 0 {name=p1 lab=NO_CORE}
C {iopin.sym} -200 60 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -200 90 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 190 0 0 {name=p4 lab=SENSE}
C {lab_pin.sym} -20 220 0 0 {name=p5 lab=VDD_CORE}
C {lab_pin.sym} 20 250 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=p7 lab=VSS}
T {overpowers XMkeep from 0.76 V of VDD_CORE at ss -40 C, well below 1.08 V} 40 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 220 0 0 {name=Mkeep model=sg13_hv_pmos spiceprefix=X w=0.5u l=40u ng=1 m=1}
C {lab_pin.sym} 440 250 0 0 {name=p8 lab=SENSE}
C {lab_pin.sym} 400 220 0 0 {name=p9 lab=KEEP}
C {lab_pin.sym} 440 190 0 0 {name=p10 lab=VDDA}
C {lab_pin.sym} 440 220 0 0 {name=p11 lab=VDDA}
T {long, only holds SENSE high without VDD_CORE} 460 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=Mbleed model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 190 0 0 {name=p12 lab=VDDA}
C {lab_pin.sym} 820 220 0 0 {name=p13 lab=SENSE}
C {lab_pin.sym} 860 250 0 0 {name=p14 lab=SENSE}
C {lab_pin.sym} 860 220 0 0 {name=p15 lab=VSS}
T {off, leaks ten times XMsense, so SENSE creeps up again when VDD_CORE goes away} 880 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1260 220 0 0 {name=Cup model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 1260 190 0 0 {name=p16 lab=SENSE}
C {lab_pin.sym} 1260 250 0 0 {name=p17 lab=VDDA}
T {SENSE follows a VDDA ramp that comes without VDD_CORE} 1300 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 220 0 0 {name=Mtrip_n model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 190 0 0 {name=p18 lab=KEEP}
C {lab_pin.sym} 1660 220 0 0 {name=p19 lab=SENSE}
C {lab_pin.sym} 1700 250 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 1700 220 0 0 {name=p21 lab=VSS}
T {strong, trip point near 1 V} 1720 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 220 0 0 {name=Mtrip_p model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 250 0 0 {name=p22 lab=KEEP}
C {lab_pin.sym} 2080 220 0 0 {name=p23 lab=SENSE}
C {lab_pin.sym} 2120 190 0 0 {name=p24 lab=VDDA}
C {lab_pin.sym} 2120 220 0 0 {name=p25 lab=VDDA}
T {weak, trip point near 1 V} 2140 265 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Ckeep model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {lab_pin.sym} 0 390 0 0 {name=p26 lab=KEEP}
C {lab_pin.sym} 0 450 0 0 {name=p27 lab=VSS}
T {KEEP stays low through a VDDA ramp} 40 465 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=Mout_n model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 390 0 0 {name=p28 lab=NO_CORE}
C {lab_pin.sym} 400 420 0 0 {name=p29 lab=KEEP}
C {lab_pin.sym} 440 450 0 0 {name=p30 lab=VSS}
C {lab_pin.sym} 440 420 0 0 {name=p31 lab=VSS}
T {drives about 45 fF of shifter gates and wire} 460 465 0 0 0.15 0.15 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=Mout_p model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 450 0 0 {name=p32 lab=NO_CORE}
C {lab_pin.sym} 820 420 0 0 {name=p33 lab=KEEP}
C {lab_pin.sym} 860 390 0 0 {name=p34 lab=VDDA}
C {lab_pin.sym} 860 420 0 0 {name=p35 lab=VDDA}
T {twice the NMOS} 880 465 0 0 0.15 0.15 {layer=8}
