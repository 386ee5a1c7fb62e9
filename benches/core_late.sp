* incurveref with VDDA up 5 us before VDD_CORE, PD low, transistor sequencer
.include "netlist/incurveref.spice"

* PD, TRIM and CLK come from the VDD_CORE domain, so PD and TRIM read low
* until VDD_CORE is up, and the clock starts with it. XSEQ is the gate
* netlist on the kit's transistors, so the flip-flops power up as in
* silicon. The run ends 0.5 us after VDD_CORE is up, long before WIN can
* be valid.
.param t_core = 6u
.param t_end = {t_core + 0.7u}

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

.tran 10n {t_end} 0 100n

.control
set num_threads=1
save i(vvdda) v(vdda) v(vdd_core) v(vref) v(ready) v(xdut.win) v(xdut.pd_hv) v(xdut.pd_hvb) v(xdut.no_core)
save v(xdut.xseq._00_) v(xdut.xseq.sync_0) v(xdut.xseq.sync_1) v(xdut.xseq.ready_q)
save v(xdut.xseq.count_0) v(xdut.xseq.count_1) v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
run

* VDD_CORE absent
meas tran idda avg i(vvdda) from=5u to=6u
meas tran absent_vref_max_v max v(vref) from=0 to=6u
meas tran absent_pd_hv_min_v min v(xdut.pd_hv) from=2u to=6u
meas tran absent_pd_hvb_max_v max v(xdut.pd_hvb) from=2u to=6u
let absent_ivdda_ua = -idda * 1e6
echo "absent_ivdda_ua = $&absent_ivdda_ua"

* VDD_CORE rising, PD_HV released, READY held low, and the flip-flops'
* active-low clear (_00_) asserted once VDD_CORE is up. Their highest
* output during the rise shows how far they came up before the clear.
meas tran vcore_top max v(vdd_core)
let half = vcore_top / 2
meas tran core_half when v(vdd_core)=$&half rise=1
meas tran vdda_level avg v(vdda) from=5u to=6u
let vdda_half = vdda_level / 2
meas tran pd_release when v(xdut.pd_hv)=$&vdda_half fall=1
let pd_release_ns = (pd_release - core_half) * 1e9
echo "pd_release_ns = $&pd_release_ns"
meas tran early_ready_max_v max v(ready)
meas tran win_max_v max v(xdut.win)
let t_up = core_half + 0.1u
meas tran clear_max_v max v(xdut.xseq._00_) from=$&t_up
let t_core = core_half - 0.1u
meas tran u0 max v(xdut.xseq.sync_0) from=$&t_core to=$&t_up
meas tran u1 max v(xdut.xseq.sync_1) from=$&t_core to=$&t_up
meas tran u2 max v(xdut.xseq.ready_q) from=$&t_core to=$&t_up
meas tran u3 max v(xdut.xseq.count_0) from=$&t_core to=$&t_up
meas tran u4 max v(xdut.xseq.count_1) from=$&t_core to=$&t_up
meas tran u5 max v(xdut.xseq.count_2) from=$&t_core to=$&t_up
meas tran u6 max v(xdut.xseq.count_3) from=$&t_core to=$&t_up
meas tran u7 max v(xdut.xseq.count_4) from=$&t_core to=$&t_up
let powerup_q_max_v = max(max(max(u0, u1), max(u2, u3)), max(max(u4, u5), max(u6, u7)))
echo "powerup_q_max_v = $&powerup_q_max_v"
let t_last = core_half + 0.55u
meas tran q0 find v(xdut.xseq.sync_0) at=$&t_last
meas tran q1 find v(xdut.xseq.sync_1) at=$&t_last
meas tran q2 find v(xdut.xseq.ready_q) at=$&t_last
meas tran q3 find v(xdut.xseq.count_0) at=$&t_last
meas tran q4 find v(xdut.xseq.count_1) at=$&t_last
meas tran q5 find v(xdut.xseq.count_2) at=$&t_last
meas tran q6 find v(xdut.xseq.count_3) at=$&t_last
meas tran q7 find v(xdut.xseq.count_4) at=$&t_last
let cleared_q_max_v = max(max(max(q0, q1), max(q2, q3)), max(max(q4, q5), max(q6, q7)))
echo "cleared_q_max_v = $&cleared_q_max_v"
wrdata core_late.dat v(vdd_core) v(ready) v(xdut.win) v(xdut.pd_hv) v(xdut.xseq._00_) v(xdut.xseq.ready_q) v(xdut.xseq.count_0)
.endc
.end
