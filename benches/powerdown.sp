* incurveref held in power-down
.include "netlist/incurveref.spice"

* supplies ramp up from zero, so the operating point is the trivial one
VVDDA VDDA 0 PWL(0 0 0.5u {vdd})
VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VPD pd_drive 0 PWL(0 0 0.2u {vdd_core})
RPD pd_drive PD 1k
RCLK CLK 0 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

* A transient, not an operating point, so that no latch is left metastable
.control
set num_threads=1
save i(vvdda) i(vvddc)
tran 10n 5u
meas tran idda avg i(vvdda) from=4u to=5u
meas tran iddc avg i(vvddc) from=4u to=5u
let ipd_ua = -idda * 1e6
let ileak_core_ua = -iddc * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ileak_core_ua = $&ileak_core_ua"
.endc
.end
