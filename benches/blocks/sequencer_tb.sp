* sequencer on sg13g2_stdcell, tt: power-up, WIN to READY, WIN loss and PD reset

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/rtl/sequencer.spice

.param vcore=1.2
.param period=50n
.param clock_start=3u
.temp 27
.options method=gear reltol=1e-4

* supply ramps from 0 with PD and WIN low and no clock
vcore VDD_CORE 0 pwl(0 0 1u {vcore})
vss VSS 0 0

* stimulus through 1 kOhm, 1 ns edges
vclk clk_source 0 pulse(0 {vcore} {clock_start} 1n 1n {period/2-1n} {period})
rclk clk_source CLK 1k
vwin win_source 0 pwl(0 0 4.01u 0 4.011u {vcore} 7.03u {vcore} 7.031u 0 7.52u 0 7.521u {vcore})
rwin win_source WIN 1k
vpd pd_source 0 pwl(0 0 10.01u 0 10.011u {vcore} 10.52u {vcore} 10.521u 0)
rpd pd_source PD 1k

xdut CLK PD WIN READY VDD_CORE VSS sequencer
cready READY 0 10f

.control
set num_threads=1
tran 0.5n 12.8u

* power-up before the first clock edge
meas tran ready_max_powerup max v(READY) from=0 to=2.99u
meas tran vcore_at_2u find v(VDD_CORE) at=2u

* WIN rises, READY after the synchroniser and 32 counted cycles
meas tran t_win1 when v(WIN)=0.6 rise=1
meas tran t_ready1 when v(READY)=0.6 rise=1
let edges1 = floor((t_ready1 - 3u) / 50n) - floor((t_win1 - 3u) / 50n)
let delay1_us = (t_ready1 - t_win1) * 1e6

* WIN drops
meas tran t_win_drop when v(WIN)=0.6 fall=1
meas tran t_ready_drop when v(READY)=0.6 fall=1
let drop_ns = (t_ready_drop - t_win_drop) * 1e9

* WIN back, then PD reset and release
meas tran t_win2 when v(WIN)=0.6 rise=2
meas tran t_ready2 when v(READY)=0.6 rise=2
let edges2 = floor((t_ready2 - 3u) / 50n) - floor((t_win2 - 3u) / 50n)
meas tran t_pd_rise when v(PD)=0.6 rise=1
meas tran t_ready_pd when v(READY)=0.6 fall=2
let pd_ns = (t_ready_pd - t_pd_rise) * 1e9
meas tran ready_max_pd max v(READY) from=10.05u to=10.52u
meas tran t_pd_fall when v(PD)=0.6 fall=1
meas tran t_ready3 when v(READY)=0.6 rise=3
let edges3 = floor((t_ready3 - 3u) / 50n) - floor((t_pd_fall - 3u) / 50n)
let delay3_us = (t_ready3 - t_pd_fall) * 1e6

echo "RESULT ready_max_powerup $&ready_max_powerup V"
echo "RESULT win_to_ready $&edges1 edges, $&delay1_us us"
echo "RESULT win_drop_to_ready_low $&drop_ns ns"
echo "RESULT win_again_to_ready $&edges2 edges"
echo "RESULT pd_to_ready_low $&pd_ns ns, max during PD $&ready_max_pd V"
echo "RESULT pd_release_to_ready $&edges3 edges, $&delay3_us us"

* checks
set failed = ( )
if ready_max_powerup > 0.12
  set failed = ( $failed powerup )
end
if edges1 <> 34 or edges2 <> 34 or edges3 <> 34
  set failed = ( $failed edges )
end
if drop_ns > 5 or pd_ns > 5 or ready_max_pd > 0.12
  set failed = ( $failed clear )
end
echo "sequencer_tb failed checks: $#failed ($failed)"

wrdata sequencer_tb.txt v(CLK) v(PD) v(WIN) v(READY) v(VDD_CORE)
.endc

.end
