* Brokaw core with curvature pair, drawn as one array
.subckt bgr_core VDDA VB VREF E C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 VSS
* reference pair
XQ1*128 C1 VB E1 VSS npn13G2 Nx=1 selft=0 ; 8:1 area, each unit its own mismatch draw
XQ2*16 C2 VB E VSS npn13G2 Nx=1 selft=0 ; 16 units keep the area error near 2.5 %
XR2 E1 E VSS rppd w=1u l=52u b=0 m=1 ; VT ln 8 over 4 uA
XR1 E VSS VSS rppd w=1u l=140u b=0 m=1 ; sets VB from all the currents into E
* PTAT replica and start-up sense, same density as Q2
XQ3*4 C3 VB E VSS npn13G2 Nx=1 selft=0 ; 1 uA PTAT into the bias diode
XQ3S*3 C3S VB E VSS npn13G2 Nx=1 selft=0 ; 0.75 uA for the start-up release
* curvature pair, zero-TC half
XQ4*4 C4 VB N4 VSS npn13G2 Nx=1 selft=0 ; same density as Q3 at 27 C
XRNL N4 E VSS rppd w=1u l=127.5u b=0 m=1 ; sets the T ln T correction, R1/Rnl near 1.1 from the drift sweeps
* loads and divider
XRL1 VDDA LOAD1 VSS rppd w=0.5u l=492u b=0 m=1 ; 1 V drop at 4 uA
XRL2 VDDA LOAD2 VSS rppd w=0.5u l=492u b=0 m=1 ; matched to RL1
XRA VREF VB VSS rppd w=0.5u l=65.5u b=0 m=1 ; gain 1.17 with RB puts the zero-TC VB near 1.03 V
XRB VB VSS VSS rppd w=0.5u l=385u b=0 m=1 ; 5 uA divider current
.ends
