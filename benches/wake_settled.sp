* incurveref wake-up from the settled power-down state, 5 pF
.include "build/netlist/incurveref_cosim.spice"

* The run starts from the operating point with VDDA, VDD_CORE and PD high,
* which is where a macro powered down for longer than a frame sits. PD is
* released with a 1 ns edge, and the clock starts 0.2 us before it. The
* post script refuses a run whose operating point came from ngspice's
* transient fallback.
.param code = 16
.param t_release = 0.5u
.param t_stop = {t_release + 10u}
.csparam t_stop = {t_stop}
.csparam ready_level = {vdd_core / 2}

VVDDA VDDA 0 {vdd}
VVDDC VDD_CORE 0 {vdd_core}

* PD and TRIM through core buffers
* The clock comes through 1 kOhm with 2 ns edges, as in the other clocked
* decks, because through a buffer its sub-nanosecond edges made a tt run
* about six times slower for the same wake-up.
VPD pd_drive 0 PWL(0 {vdd_core} {t_release} {vdd_core} {t_release + 1n} 0)
XBPD PD pd_drive VDD_CORE 0 sg13g2_buf_1
VCLK clk_drive 0 PULSE(0 {vdd_core} {t_release - 0.2u} 2n 2n 23n 50n)
RCLK clk_drive CLK 1k
VT4 t4_drive 0 {vdd_core * floor(code / 16)}
VT3 t3_drive 0 {vdd_core * (floor(code / 8) - 2 * floor(code / 16))}
VT2 t2_drive 0 {vdd_core * (floor(code / 4) - 2 * floor(code / 8))}
VT1 t1_drive 0 {vdd_core * (floor(code / 2) - 2 * floor(code / 4))}
VT0 t0_drive 0 {vdd_core * (code - 2 * floor(code / 2))}
XBT4 TRIM4 t4_drive VDD_CORE 0 sg13g2_buf_1
XBT3 TRIM3 t3_drive VDD_CORE 0 sg13g2_buf_1
XBT2 TRIM2 t2_drive VDD_CORE 0 sg13g2_buf_1
XBT1 TRIM1 t1_drive VDD_CORE 0 sg13g2_buf_1
XBT0 TRIM0 t0_drive VDD_CORE 0 sg13g2_buf_1

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p
XREADY_LOAD ready_load READY VDD_CORE 0 sg13g2_inv_1

* ngspice's default of 100 Newton iterations for each DC solution ended
* every homotopy of the power-down operating point at fast_hot (125 C,
* 3.6 V) once Q4 had its cascode, and the run fell back to the transient
* start, which the post script refuses. With 500 the first gmin stepping
* converges.
.options itl1=500
.tran 10n {t_stop} 0 100n

.control
set num_threads=1
save v(vref) v(ready) v(pd) v(xdut.core_ok) v(xdut.win)

* As in the wake deck, the run ends 2 us after READY first rises.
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
.endc
.end
