* incurveref with the core held dead, clock running, READY must stay low
.include "build/netlist/incurveref_cosim.spice"

* 0 V sources hold the PTAT mirror gate at VDDA, so no mirror conducts and
* the kick cannot start the core, and the npn bases at VSS. With the mirrors
* alone held, the follower amplifier lifts VREF and with it VB, every npn
* saturates against its dead collector and ngspice stopped on a timestep
* too small (fast_hot) or ran past 10 minutes (slow_cold).
.param t_release = 2u

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 1u {vdd})
VDEAD VDDA xdut.pb 0
VDEADB xdut.vb 0 0
VPD pd_drive 0 PWL(0 0 0.2u {vdd_core} {t_release} {vdd_core} {t_release + 2n} 0)
RPD pd_drive PD 1k
VCLK clk_drive 0 PULSE(0 {vdd_core} {t_release - 0.2u} 2n 2n 23n 50n)
RCLK clk_drive CLK 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

* Sparse 1.3 in place of the configured KLU, with which the run stopped
* on a timestep too small in the core at PD release at tt and fast_hot.
.options sparse
.tran 10n {t_release + 4u}

.control
set num_threads=1
save v(ready) v(pd) v(xdut.core_ok) v(xdut.win) v(vref)
run
wrdata dead.dat v(ready) v(pd)
wrdata dead_parts.dat v(xdut.core_ok) v(xdut.win) v(vref)
.endc
.end
