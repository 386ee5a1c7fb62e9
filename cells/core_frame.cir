* Cascodes, PTAT bias and the curvature feed around bgr_core
.subckt core_frame VDDA VB VREF C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 SENSE PB NB PCAS VCAS PD_HV PD_HVB VSS
* collector cascodes
XM1C LOAD1 VCAS C1 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 ; 4 uA at the replica density
XM2C LOAD2 VCAS C2 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 ; matched to M1C
XM3C PB VCAS C3 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; 1 uA at the replica density
XM3SC SENSE VCAS C3S VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; keeps Q3S out of saturation
XM4C G4 VCAS C4 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; 1 uA at the replica density holds Q4's collector at VREF, and below VCAS less a VGS while Q4 starves
* PTAT diode and bias copies
XMP0 PB PB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; reference diode, 1 uA
XMPR VCAS PB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA into the replica
XMR VCAS VCAS VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; puts the collectors near VREF
XMPN NB PB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA into the NMOS diode
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; NMOS bias diode
XMNPC PCAS NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 ; 0.5 uA for the DAC cascode bias
XMPPC PCAS PCAS VDDA VDDA sg13_hv_pmos w=0.5u l=12u ng=1 m=1 ; weak diode, about 1.4 V below VDDA
* zero-TC feed, I = VB / R4
XMPT T4 PB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA tail
XMPA D4 VB T4 VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1 ; input on VB
XMPB OZ S4 T4 VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1 ; input on the R4 node
XMNA D4 D4 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; mirror load
XMNM OZ D4 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; mirror load
XCZ OZ VSS cap_cmim w=10u l=10u m=1 ; dominant pole of the V-I loop
XMZ PZ OZ S4 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 ; follower into R4
XR4 S4 VSS VSS rppd w=0.5u l=482u b=0 m=1 ; 4 uA from VB
XMPZ PZ PZ VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 m=1 ; 4 uA diode
XMP4 G4 PZ VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA into Q4
* stiff drive of the curvature node
XMF N4 G4 VSS VSS sg13_hv_nmos w=1u l=12u ng=1 m=1 ; 1.7 to 2.1 V of VGS at 4 uA from -40 to 125 C leaves XM4C 0.5 V or more
XMPF N4 PB VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1 m=1 ; 3 uA PTAT into N4 holds the XMF current near 4 uA over temperature
XCF G4 VSS cap_cmim w=5u l=5u m=1 ; settles the Q4 loop
* power-down clamps
XSPB PB PD_HVB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; mirrors off
XSNB NB PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; NMOS bias off
XSCAS VCAS PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; cascode gate to VSS, never VDDA
XSPC PCAS PD_HVB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; DAC cascodes off
XSPZ PZ PD_HVB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; zero-TC feed off
XSOZ OZ PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; follower off
XSC4 G4 PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; Q4 loop off
.ends
