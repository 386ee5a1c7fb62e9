* incurveref with the amplifier gate pulled to VDDA, clock running, READY must stay low
.include "build/netlist/incurveref_cosim.spice"

* 20 kOhm from VDDA holds A1 within about 50 mV of VDDA against the first
* stage, which can sink only its tail and floor currents. The follower then
* lifts VREF near 2 V.
.param t_release = 1u

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 0.5u {vdd})
RFORCE VDDA xdut.amp_gate 20k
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

.tran 10n {t_release + 3.3u}

.control
set num_threads=1
save v(ready) v(pd) v(xdut.win) v(vref) v(xdut.amp_gate) v(xdut.xwin.amp_gate_ok) v(xdut.xwin.limits_ok) v(xdut.core_ok)
run
wrdata gate.dat v(ready) v(pd)
meas tran gate_ok_max_v max v(xdut.xwin.amp_gate_ok) from={t_release + 2u} to={t_release + 3.3u}
meas tran limits_ok_min_v min v(xdut.xwin.limits_ok) from={t_release + 2u} to={t_release + 3.3u}
meas tran vref_end_v avg v(vref) from={t_release + 3u} to={t_release + 3.3u}
meas tran gate_end_v avg v(xdut.amp_gate) from={t_release + 3u} to={t_release + 3.3u}
meas tran win_max_v max v(xdut.win) from={t_release} to={t_release + 3.3u}
.endc
.end
