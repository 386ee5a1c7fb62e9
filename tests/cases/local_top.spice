* top netlist stand-in for the local loop benches

.subckt incurveref VDDA VSS VREF READY params: rw_vref=2
XCORE VDDA VB VREF E C4 N4 VSS bgr_core
XFRAME VDDA VB VREF C4 N4 SENSE PB VSS core_frame
XSU SENSE PB VREF VDDA VSS startup
XTWICE SENSE SENSE VSS startup
RW_VREF AMP_OUT VREF {rw_vref}
CW_C4 C4 VSS 7f
.ends incurveref
