* incurveref start-up: supply ramp with PD held low, clock stopped
.include "build/netlist/incurveref_static.spice"

* The sequencer is held settled, with READY high, because nothing in the
* analog macro reads READY. Its transistors add about a fifth to the cost of
* a run, and the Icarus one makes ngspice cut trtol from 7 to 1.

.param t_on = 0
.param t_end = {t_on + ramp + 10u}

VVDDC VDD_CORE 0 PWL(0 0 0.2u {vdd_core})
VVDDA VDDA 0 PWL(0 0 {t_on + ramp} {vdd})
RPD PD 0 1k
RCLK CLK 0 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

.tran 20n {t_end} 0 100n
.csparam t_from = {t_end - 0.5u}
.csparam t_end = {t_end}

* The measure sits in the control section, because a .meas line made
* ngspice in batch mode run the whole transient a second time.
.control
set num_threads=1
save v(vref)
run
meas tran vref avg v(vref) from=$&t_from to=$&t_end
.endc
.end
