* incurveref wake-up: supply ramp with PD high, then PD release, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* VDDA ramps with the core supply, PD is released 1 us after the ramp ends,
* and the clock starts 0.2 us before the release with the sequencer in reset.
* The sequencer runs as its gate netlist in Icarus.
.param t_on = 0
.param t_release = {t_on + ramp + 1u}
.param t_stop = {t_release + 9u}
.csparam t_stop = {t_stop}
.csparam ready_level = {vdd_core / 2}

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 {t_on + ramp} {vdd})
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

.tran 10n {t_stop} 0 100n

.control
set num_threads=1
save v(vref) v(ready) v(pd) v(xdut.core_ok) v(xdut.win)
* collector and emitter of each npn group of the core
save v(xdut.c1) v(xdut.xcore.e1) v(xdut.c2) v(xdut.e) v(xdut.c3) v(xdut.c3s) v(xdut.c4) v(xdut.n4)

* The run ends 2 us after READY first rises, which is long enough for the
* final VREF that the figures are taken against. A READY that never rises
* runs on to the full 9 us after release.
stop when v(ready) > $&ready_level
run
let t_rise = time[length(time) - 1]
if t_rise < t_stop - 1n
  delete all
  let t_end = t_rise + 2u
  stop when time > $&t_end
  resume
end

wrdata wake.dat v(vref) v(ready) v(pd)
wrdata wake_parts.dat v(xdut.core_ok) v(xdut.win)
wrdata wake_npn.dat v(xdut.c1) v(xdut.xcore.e1) v(xdut.c2) v(xdut.e) v(xdut.c3) v(xdut.c3s) v(xdut.c4) v(xdut.n4)
.endc
.end
