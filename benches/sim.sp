* incurveref whole macro, PD release at 1 us, centre code
.include "build/netlist/incurveref_cosim.spice"

* supplies ramp up from zero, so the operating point is the trivial one
VVDDA VDDA 0 PWL(0 0 0.5u {vdd})
VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})

* controls through 1 kOhm, 2 ns edges
* The clock starts 0.2 us before PD release, with the sequencer in reset.
VPD pd_drive 0 PWL(0 0 0.2u {vdd_core} 1u {vdd_core} 1.002u 0)
RPD pd_drive PD 1k
VCLK clk_drive 0 PULSE(0 {vdd_core} 0.8u 2n 2n 23n 50n)
RCLK clk_drive CLK 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

.control
set num_threads=1
save v(vref) v(ready) v(vdd_core) i(vvdda)
tran 10n 12u
meas tran vref avg v(vref) from=11u to=12u
meas tran idda avg i(vvdda) from=11u to=12u
meas tran vcore avg v(vdd_core) from=11u to=12u
let half = vcore / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = (ready_rise - 1u) * 1e6
let iq_ua = -idda * 1e6
echo "ready_us = $&ready_us"
echo "iq_ua = $&iq_ua"
.endc
.end
