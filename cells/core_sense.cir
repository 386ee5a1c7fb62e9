* core_sense: NO_CORE on VDDA is high until VDD_CORE first comes up
.subckt core_sense VDD_CORE NO_CORE VDDA VSS
* presence pull-down
XMsense SENSE VDD_CORE VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; overpowers XMkeep from 0.76 V of VDD_CORE at ss -40 C, well below 1.08 V
* keeper and re-arm
XMkeep SENSE KEEP VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 m=1 ; long, only holds SENSE high without VDD_CORE
XMbleed VDDA SENSE SENSE VSS sg13_hv_nmos w=20u l=0.5u ng=1 m=1 ; off, leaks ten times XMsense, so SENSE creeps up again when VDD_CORE goes away
XCup SENSE VDDA cap_cmim w=6u l=6u m=1 ; SENSE follows a VDDA ramp that comes without VDD_CORE
* skewed inverter
XMtrip_n KEEP SENSE VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; strong, trip point near 1 V
XMtrip_p KEEP SENSE VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 m=1 ; weak, trip point near 1 V
XCkeep KEEP VSS cap_cmim w=4u l=4u m=1 ; KEEP stays low through a VDDA ramp
* output to the six level shifters
XMout_n NO_CORE KEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; drives about 45 fF of shifter gates and wire
XMout_p NO_CORE KEEP VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 m=1 ; twice the NMOS
.ends core_sense
