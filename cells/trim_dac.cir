* 5-bit PTAT current DAC into the top of R1
.subckt trim_dac PB PCAS T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 OUT VDDA VSS
* unit sources, 2^k for bit k
XMU0*1 S0 PB VDDA VDDA sg13_hv_pmos w=0.3u l=12u ng=1 m=1 ; 50 nA unit, 1/20 of the diode
XMU1*2 S1 PB VDDA VDDA sg13_hv_pmos w=0.3u l=12u ng=1 m=1 ; unit
XMU2*4 S2 PB VDDA VDDA sg13_hv_pmos w=0.3u l=12u ng=1 m=1 ; unit
XMU3*8 S3 PB VDDA VDDA sg13_hv_pmos w=0.3u l=12u ng=1 m=1 ; unit
XMU4*16 S4 PB VDDA VDDA sg13_hv_pmos w=0.3u l=12u ng=1 m=1 ; unit
* cascodes
XMC0 D0 PCAS S0 VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1 ; raises the output resistance
XMC1 D1 PCAS S1 VDDA sg13_hv_pmos w=0.6u l=2u ng=1 m=1 ; width follows the bit current
XMC2 D2 PCAS S2 VDDA sg13_hv_pmos w=1.2u l=2u ng=1 m=1 ; width follows the bit current
XMC3 D3 PCAS S3 VDDA sg13_hv_pmos w=2.4u l=2u ng=1 m=1 ; width follows the bit current
XMC4 D4 PCAS S4 VDDA sg13_hv_pmos w=4.8u l=2u ng=1 m=1 ; width follows the bit current
* steering, bit high sends its current into OUT
XSA0 OUT TB0 D0 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; switch
XSB0 VSS T0 D0 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; dump
XSA1 OUT TB1 D1 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; switch
XSB1 VSS T1 D1 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; dump
XSA2 OUT TB2 D2 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; switch
XSB2 VSS T2 D2 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; dump
XSA3 OUT TB3 D3 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; switch
XSB3 VSS T3 D3 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; dump
XSA4 OUT TB4 D4 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; switch
XSB4 VSS T4 D4 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 ; dump
.ends
