* Start-up kick, release on the core's own current, power-down of VREF
.subckt startup SENSE PB NB VREF FLOOR CORE_OK PD_HV PD_HVB VDDA VSS
* Q3S current mirrored against a weak sink
XMPS SENSE SENSE VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; diode of the sense branch
XMPS2 OKN SENSE VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 m=1 ; twice the Q3S current
XMW OKN NB VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 m=1 ; 0.2 of the bias diode current, counts the kick too
* fixed floor of the sink, so a dead core always reads as not ok
* The gates sit on VDDA, not PD_HVB. Switched at PD release, their 120 um2
* of channel pushed OKN up, and at tt the kick let go at VREF 1.07 V and had
* to start again.
XMF1 OKN VDDA F1 VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; four in series give about 0.2 uA
XMF2 F1 VDDA F2 VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; series
XMF3 F2 VDDA F3 VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; series
XMF4 F3 VDDA VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; series
XCOK OKN VSS cap_cmim w=6u l=6u m=1 ; holds OKN low through a supply ramp
XSOK OKN PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; low in power-down
XSPS SENSE PD_HVB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; sense diode gate to VDDA
* KICK = NOR(OKN, PD_HV)
XKP1 KP OKN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; logic
XKP2 KICK PD_HV KP VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; logic
XKN1 KICK OKN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; logic
XKN2 KICK PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; logic
XIKP KICKB KICK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; logic
XIKN KICKB KICK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; logic
* CORE_OK = NOR(KICK, PD_HV)
XOP1 OP KICK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; logic
XOP2 CORE_OK PD_HV OP VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; logic
XON1 CORE_OK KICK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; logic
XON2 CORE_OK PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; logic
* kick
XMK1 PB KICK VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; pulls about 0.7 uA from the PTAT gate
XMK2 VREF KICKB VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 m=1 ; about 6 uA lifts VREF and VB through the divider
* amplifier floor
* The floor fades over about 2 us after the kick stops, because the
* amplifier slews at a starved rate until VREF is close to its target.
XFLP FLOOR KICKB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; floor on at once
XFLN FLOOR KICKB VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; slow discharge sets the fade
XCFL FLOOR VSS cap_cmim w=20u l=20u m=1 ; fade capacitor
XFPD FLOOR PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; floor off at once in power-down
* power-down
XMPD VREF PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; VREF to VSS
.ends
