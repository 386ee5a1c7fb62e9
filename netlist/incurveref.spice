* incurveref top level

.subckt incurveref VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY params: rw_vref=2

* level shifters into the analog supply, held at PD until VDD_CORE first comes up;
* later they keep their last state without VDD_CORE, so PD is raised before it goes
XSENSE VDD_CORE NO_CORE VDDA VSS core_sense
XLPD PD PD_HV PD_HVB NO_CORE VDD_CORE VDDA VSS level_up
XLT0 TRIM0 T0 TB0 NO_CORE VDD_CORE VDDA VSS level_up
XLT1 TRIM1 T1 TB1 NO_CORE VDD_CORE VDDA VSS level_up
XLT2 TRIM2 T2 TB2 NO_CORE VDD_CORE VDDA VSS level_up
XLT3 TRIM3 T3 TB3 NO_CORE VDD_CORE VDDA VSS level_up
XLT4 TRIM4 T4 TB4 NO_CORE VDD_CORE VDDA VSS level_up

* reference core and its frame
XCORE VDDA VB VREF E C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 VSS bgr_core
XFRAME VDDA VB VREF C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 SENSE PB NB PCAS VCAS PD_HV PD_HVB VSS core_frame
XDAC PB PCAS T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 E VDDA VSS trim_dac

* loop, start-up and READY
XAMP LOAD2 LOAD1 AMP_OUT AMP_GATE NB FLOOR PD_HV PD_HVB VDDA VSS error_amp

* Metal from the output stage to the VREF net, about 2 Ohm. The loop bench
* opens it (rw_vref) and closes the loop through its injection sources.
RW_VREF AMP_OUT VREF {rw_vref}
XSU SENSE PB NB VREF FLOOR CORE_OK PD_HV PD_HVB VDDA VSS startup
XWIN LOAD1 LOAD2 VREF AMP_GATE CORE_OK PB PD_HV WIN VDDA VDD_CORE VSS window_comp
XSEQ CLK PD WIN READY VDD_CORE VSS sequencer

* estimated wire loads
* Nets between blocks get 0.2 fF per um of planned route plus 2 fF for vias
* and pins (about 50 um to a neighbour, 150 um across the macro, 300 um to an
* edge pin). The nets inside and beside bgr_core come from its extraction.
CW_VREF VREF VSS 62f
CW_AMP_OUT AMP_OUT VSS 7f
CW_AMP_GATE AMP_GATE VSS 32f
CW_LOAD1 LOAD1 VSS 12f
CW_LOAD2 LOAD2 VSS 12f
CW_PB PB VSS 32f
CW_NB NB VSS 32f
CW_PCAS PCAS VSS 12f
CW_VCAS VCAS VSS 22f
CW_SENSE SENSE VSS 12f
CW_FLOOR FLOOR VSS 12f
CW_CORE_OK CORE_OK VSS 12f
CW_WIN WIN VSS 32f
CW_PD_HV PD_HV VSS 62f
CW_NO_CORE NO_CORE VSS 32f
CW_PD_HVB PD_HVB VSS 62f
CW_T0 T0 VSS 32f
CW_T1 T1 VSS 32f
CW_T2 T2 VSS 32f
CW_T3 T3 VSS 32f
CW_T4 T4 VSS 32f
CW_TB0 TB0 VSS 32f
CW_TB1 TB1 VSS 32f
CW_TB2 TB2 VSS 32f
CW_TB3 TB3 VSS 32f
CW_TB4 TB4 VSS 32f
CW_READY READY VSS 62f

.ends incurveref
