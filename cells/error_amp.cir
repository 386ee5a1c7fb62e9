* Error amplifier, one gain stage into an NMOS follower
* The follower gate A1 is referred to VSS, so a VDDA edge does not have to
* move it. A1 follows INN (the XMN1 side), so INN is listed first and takes
* LOAD2, the input that must raise VREF. A1 is a port, so that the window
* comparator can see the gate reach the high rail.
.subckt error_amp INN INP OUT A1 NB FLOOR PD_HV PD_HVB VDDA VSS
* first stage, referenced to VDDA
XMT TAIL NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 ; 1 uA PTAT tail
XMFL TAIL FLOOR VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1 ; wake-up floor, off once running
XMN1 X INN S1 VSS sg13_hv_nmos w=28u l=4u ng=1 m=1 ; area for offset, and the long channel halves the Vid that the A1-to-X gap costs
XMN2 A1 INP S2 VSS sg13_hv_nmos w=28u l=4u ng=1 m=1 ; matched to MN1
* degeneration caps the transconductance when the floor is on
XRS1 S1 D1 VSS rppd w=0.5u l=196u b=0 m=1 ; 100 kOhm
XRS2 S2 D2 VSS rppd w=0.5u l=196u b=0 m=1 ; matched to RS1
* Degeneration divides the mirror's Vt mismatch by 1 + gm R, about 2 here.
XMP1 X X P1 VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; mirror load
XMP2 A1 X P2 VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; mirror load
XRP1 VDDA P1 VSS rppd w=0.5u l=588u b=0 m=1 ; 300 kOhm
XRP2 VDDA P2 VSS rppd w=0.5u l=588u b=0 m=1 ; matched to RP1
* The floor raises the mirror current to about 2 uA, and across the
* degeneration that would put X below the sources of the pair, where the
* loop stalls near VREF 0.8 V. The resistors are shorted while FLOOR is up,
* and the inverter releases them only below 0.5 to 0.7 V, where the floor
* carries almost nothing.
XFN FLOORB FLOOR VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; strong, for a low threshold
XFP FLOORB FLOOR VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1 ; weak
XBP1 P1 FLOORB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; bypass of RP1
XBP2 P2 FLOORB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; matched to BP1
* dominant pole on the follower gate
XCA A1 VSS cap_cmim w=40u l=40u m=1 ; 2.4 pF
* output follower
XMF VDDA A1 OUT VSS sg13_hv_nmos w=10u l=1u ng=2 m=1 ; gate near 2.2 V at ss and -40 C
XMNO OUT NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 ; 2 uA sink
* power-down
XSA1 A1 PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; follower off
XSX X PD_HVB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ; mirror gate to its rail
* With A1 held low, the pair would pass about 10 uA from X through both
* degeneration resistors into A1, so the tail path is opened instead.
XSD1 D1 PD_HVB TAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; a few kOhm in series with RS1
XSD2 D2 PD_HVB TAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; matched to SD1
.ends
