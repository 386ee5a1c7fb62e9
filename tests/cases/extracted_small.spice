* bgr_core, small extraction for core_for_sim
.subckt bgr_core VB E C1 VSS
X0 C1 VB E VSS npn13g2 nx=1
X1 VSS VSS VSS VSS npn13g2 nx=1
X2 E VSS VSS rppd l=25u w=1u
X3 VSS VSS VSS rppd l=25u w=1u
X4 C1 VB E VSS npn13g2 nx=1 selft=0
Cw0 C1 VB 1e-15
.ends bgr_core
