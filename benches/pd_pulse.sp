* incurveref 50 ns PD pulse while READY is high, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* The clock starts 5 us after PD release to save clocked time, so the first
* READY comes a full count later. The pulse is 50 ns wide at half level and
* starts 12 ns after a clock edge. Its edges take 10 ns, because with 2 ns
* edges the slow_cold run stopped with "timestep too small" at Q4 as PD rose.
.param t_release = 2u
.param t_clock = {t_release + 5u}
.param t_pulse = {t_release + 9u + 12n}
.param width = 50n
.param t_stop = {t_pulse + 9u}
.csparam t_watch = {t_pulse + width + 20n}
.csparam t_stop = {t_stop}
.csparam ready_level = {vdd_core / 2}

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 1u {vdd})
VPD pd_drive 0 PWL(0 0 0.2u {vdd_core} {t_release} {vdd_core} {t_release + 2n} 0
+ {t_pulse} 0 {t_pulse + 10n} {vdd_core} {t_pulse + width} {vdd_core} {t_pulse + width + 10n} 0)
RPD pd_drive PD 1k
VCLK clk_drive 0 PULSE(0 {vdd_core} {t_clock} 2n 2n 23n 50n)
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
save v(ready) v(pd)

* The run ends 1 us after READY comes back from the pulse. A READY that
* never comes back runs on to the full 9 us after the pulse.
stop when time > $&t_watch
run
delete all
stop when v(ready) > $&ready_level
resume
let t_back = time[length(time) - 1]
if t_back < t_stop - 1n
  delete all
  let t_end = t_back + 1u
  stop when time > $&t_end
  resume
end

wrdata pulse.dat v(ready) v(pd)
.endc
.end
