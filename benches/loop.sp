* incurveref reference loop, loop gain by Middlebrook's two injections
.include "netlist/incurveref.spice"

VVDDA VDDA 0 {vdd}
VVDDC VDD_CORE 0 {vdd_core}
RPD PD 0 1k
RCLK CLK 0 1k
VT4 t4_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* The output wire is opened and the loop closed again through the injection
* sources, between the output stage and the VREF net.
XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref rw_vref=1e15
VINJ xdut.amp_out inj DC 0 AC 1
VSENSE inj VREF DC 0
IINJ 0 inj DC 0 AC 0
CLOAD VREF 0 {cload}


* A 100 GOhm shunt on every node lets the operating point of the whole
* macro converge; it moves VREF by about 0.8 mV at tt.
.options rshunt=1e11

* benches/loop_post.tcl forms the loop gain from the two tables. Each AC run
* solves its own operating point, so both are written to loop_op.dat and
* must agree.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
op
ac dec 40 0.1 100meg
wrdata loop_voltage.dat v(xdut.amp_out) v(inj)
setplot previous
set voltage_run = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 100meg
wrdata loop_current.dat i(vinj) i(vsense)
setplot previous
set current_run = $curplot
setplot new
let run = vector(2)
let vref_op = vector(2)
let supply_op = vector(2)
let vref_op[0] = {$voltage_run}.v(vref)
let vref_op[1] = {$current_run}.v(vref)
let supply_op[0] = {$voltage_run}.i(vvdda)
let supply_op[1] = {$current_run}.i(vvdda)
wrdata loop_op.dat run vref_op supply_op
.endc
.end
