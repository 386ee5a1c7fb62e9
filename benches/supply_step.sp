* incurveref VDDA steps of 0.6 V in 1 us with READY high, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* PD is released at 1 us with VDDA at 3.0 V, READY is up by about 9 us,
* VDDA steps to 3.6 V at 11 us and back to 3.0 V at 15 us.
.param vlow = 3.0
.param vhigh = 3.6
.param t_up = 11u
.param t_down = 15u
.param t_edge = 1u

VVDDA VDDA 0 PWL(0 0 0.5u {vlow} {t_up} {vlow} {t_up + t_edge} {vhigh}
+ {t_down} {vhigh} {t_down + t_edge} {vlow})
VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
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

.csparam vdd_core={vdd_core}

.control
set num_threads=1
save v(vref) v(ready) v(vdda) v(xdut.win)
tran 5n 19u
let half = 0.5 * vdd_core
meas tran vref_before avg v(vref) from=10.5u to=11u
meas tran ready_before min v(ready) from=10.5u to=11u
if ready_before < half
  echo "READY is not high before the step"
  quit 1
end
let error_pct = 100 * abs(v(vref) / vref_before - 1)
let high = v(ready) > half
let error_high = error_pct * high
meas tran up_error_pct max error_high from=11u to=15u
meas tran down_error_pct max error_high from=15u to=19u
meas tran up_peak_pct max error_pct from=11u to=15u
meas tran down_peak_pct max error_pct from=15u to=19u
meas tran up_ready_fall when v(ready)=$&half fall=1 td=11u
meas tran down_ready_fall when v(ready)=$&half fall=1 td=15u
let step_error_pct = max(up_error_pct, down_error_pct)
echo "step_error_pct = $&step_error_pct"
echo "step_peak_pct = $&up_peak_pct $&down_peak_pct"
.endc
.end
