* incurveref supply ramp with PD held low and the clock running, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* VDD_CORE is up before VDDA starts, and the clock runs from the start.
* The run stops a few microseconds after READY can have risen, since every
* clocked microsecond costs 4 to 12 CPU seconds.
.param t_on = 0.3u
.param t_end = {t_on + ramp + max(3u, 10u - ramp)}

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 {t_on} 0 {t_on + ramp} {vdd})
RPD PD 0 1k
VCLK clk_drive 0 PULSE(0 {vdd_core} 0 2n 2n 23n 50n)
RCLK clk_drive CLK 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

.tran 10n {t_end}

.control
set num_threads=1
save v(vref) v(ready) v(vdda)
* collector and emitter of each npn group of the core
save v(xdut.c1) v(xdut.xcore.e1) v(xdut.c2) v(xdut.e) v(xdut.c3) v(xdut.c3s) v(xdut.c4) v(xdut.n4)
run
wrdata ramp.dat v(vref) v(ready) v(vdda)
wrdata ramp_npn.dat v(xdut.c1) v(xdut.xcore.e1) v(xdut.c2) v(xdut.e) v(xdut.c3) v(xdut.c3s) v(xdut.c4) v(xdut.n4)
.endc
.end
