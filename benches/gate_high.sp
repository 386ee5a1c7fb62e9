* incurveref with READY high, then the amplifier gate pulled to VDDA, READY must fall
.include "build/netlist/incurveref_cosim.spice"

* PD is released at 1 us, and READY is up by about 7 us at every corner.
* From t_force 20 uA flows into A1, far more than the first stage can
* sink, and it fades out in the last 0.1 V below VDDA, so A1 goes to VDDA
* and not beyond, and the follower lifts VREF. MARK tells the post script
* when the current starts, and the deck prints when the gate check and the
* Vid window let go.
.param t_release = 1u
.param t_force = 8u

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 0.5u {vdd})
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
BFORCE 0 xdut.amp_gate I = 20u * v(mark) / {vdd_core} * max(0, min(1, (v(vdda) - v(xdut.amp_gate)) / 0.1))
VMARK mark 0 PWL(0 0 {t_force} 0 {t_force + 10n} {vdd_core})

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

.csparam t_force = {t_force}

.tran 10n {t_force + 1u}

.control
set num_threads=1
save v(ready) v(mark) v(vdda) v(xdut.xwin.amp_gate_ok) v(xdut.xwin.limits_ok)
run
wrdata gate.dat v(ready) v(mark)
let half_vdda = 0.5 * v(vdda)[length(v(vdda)) - 1]
meas tran gate_ok_fall when v(xdut.xwin.amp_gate_ok)=$&half_vdda fall=1 td=$&t_force
meas tran limits_ok_fall when v(xdut.xwin.limits_ok)=$&half_vdda fall=1 td=$&t_force
.endc
.end
