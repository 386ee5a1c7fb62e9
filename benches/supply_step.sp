* incurveref VDDA steps of 0.6 V in 1 us with READY high, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* PD is released at 1 us with VDDA at 3.0 V, READY is up by 6.8 us at every
* corner, VDDA steps to 3.6 V at 9 us and back to 3.0 V at 13 us. VREF
* before the step is within 0.1 uV of its value 2 us later, at slow_cold.
.param vlow = 3.0
.param vhigh = 3.6
.param t_up = 9u
.param t_down = 13u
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
.csparam t_stop={t_down + 4u}

.control
set num_threads=1
save v(vref) v(ready) v(vdda)
tran 5n $&t_stop
wrdata supply_step.dat v(vref) v(ready) v(vdda)
.endc
.end
