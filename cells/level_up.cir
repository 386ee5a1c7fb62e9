* level_up: VDD_CORE to VDDA level shifter, OUT follows IN
.subckt level_up IN OUT OUTB NO_CORE VDD_CORE VDDA VSS
* input inverter on VDD_CORE
XM1 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; drives only the XM4 gate, INB follows in under 1 ns at ss -40 C
XM2 INB IN VDD_CORE VDD_CORE sg13_hv_pmos w=2u l=0.4u ng=1 m=1 ; twice the NMOS, since the hv PMOS is weaker at 1.08 V gate drive
* cross-coupled latch on VDDA
XM3 LATCH_A IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1 ; W/L 18, 36 times the PMOS, to win with 1.08 V gate drive against 3.6 V at ss -40 C
XM4 LATCH_B INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1 ; same as XM3, either side has to win the same fight
XM5 LATCH_A LATCH_B VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 m=1 ; long and narrow (W/L 0.5) so the pull-downs overpower it
XM6 LATCH_B LATCH_A VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 m=1 ; same as XM5
* without VDD_CORE neither input NMOS conducts, so NO_CORE sets the latch to OUT high
XM11 LATCH_A NO_CORE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; W/L 2.2 against the W/L 0.5 of XM5, small beside XM3 on LATCH_A
* output inverters for the 200 fF of power-down switch gates
XM7 OUT LATCH_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; falls in about 1 ns into 200 fF at ss -40 C
XM8 OUT LATCH_A VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1 ; twice the NMOS for similar rise and fall into 200 fF
XM9 OUTB LATCH_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; same as XM7
XM10 OUTB LATCH_B VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1 ; same as XM8
.ends level_up
