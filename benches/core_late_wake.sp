* incurveref wake-up once VDD_CORE comes 5 us after VDDA, PD low, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* The same supplies and controls as the core_late deck, run on until READY
* with the sequencer in Icarus. Its flip-flops start from a state they do
* not have in silicon, which the core_late deck covers on transistors.
.param t_core = 6u

VVDDA VDDA 0 PWL(0 0 1u {vdd})
VVDDC VDD_CORE 0 PWL(0 0 {t_core} 0 {t_core + 0.2u} {vdd_core})
VPD pd_drive 0 0
RPD pd_drive PD 1k
VCLK clk_drive 0 PULSE(0 {vdd_core} {t_core + 0.2u} 2n 2n 23n 50n)
RCLK clk_drive CLK 1k
VT4 t4_drive 0 PWL(0 0 {t_core} 0 {t_core + 0.2u} {vdd_core})
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

.tran 10n {t_core + 8.2u} 0 100n

* wake_post.tcl counts from the last fall of its third column, written as
* PD. Here that column is VDD_CORE's shortfall from its final level, so the
* count starts as VDD_CORE rises through half its level.
.control
set num_threads=1
save v(vref) v(ready) v(vdd_core) v(xdut.core_ok) v(xdut.win)
run
meas tran vcore_top max v(vdd_core)
let core_short = vcore_top - v(vdd_core)
wrdata wake.dat v(vref) v(ready) core_short
wrdata wake_parts.dat v(xdut.core_ok) v(xdut.win)
.endc
.end
