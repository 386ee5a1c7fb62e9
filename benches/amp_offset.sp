* error_amp input offset in Vid, the cell alone

* Vid (INN - INP, that is LOAD1 - LOAD2) is swept until the output, loaded
* like the divider, sits at 1.2 V. The inputs sit 1 V below VDDA.
.param load_drop = 1.0

VVDDA VDDA 0 {vdd}
VPD PD_HV 0 0
VPDB PD_HVB 0 {vdd}
VFLOOR FLOOR 0 0
XNB NB NB 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
INB VDDA NB 1u

VDIFF DIFF 0 0
BINP INP 0 v = v(vdda) - load_drop - v(diff)/2
BINN INN 0 v = v(vdda) - load_drop + v(diff)/2

XDUT INP INN OUT A1 NB FLOOR PD_HV PD_HVB VDDA 0 error_amp
RDIV OUT 0 240k

.control
set num_threads=1
dc vdiff -20m 20m 0.02m
meas dc amp_offset find v(diff) when v(out)=1.2
let amp_offset_mv = 1e3 * amp_offset
print amp_offset_mv
.endc
.end
