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

* load-node probes
ILOAD1 0 xdut.load1 DC 0 AC 0
ILOAD2 0 xdut.load2 DC 0 AC 0

* A 100 GOhm shunt on every node lets the operating point of the whole
* macro converge; it moves VREF by about 0.8 mV at tt.
.options rshunt=1e11

* Working state at code 16 from the tables benches/op_hints_*.txt, picked by
* the supply of the corner. scripts/write_hints.tcl rewrites this block.
* nodesets begin
* nodesets end

* benches/loop_post.tcl forms the loop gain from the two tables and the
* load-node capacitance from the last two runs. Each AC run solves its own
* operating point, so every one is written to loop_op.dat or load_op.dat
* and must agree.
* ngspice's transient fallback is cut to 1 ps, and a point off the working
* state writes no tables, so the bench fails.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
optran 1 1 1 1p 1p 0
op
let vref_op_v = v(vref)
let iq_op_ua = -i(vvdda) * 1e6
let load_drop_v = v(vdda) - v(xdut.load1)
print vref_op_v iq_op_ua load_drop_v
if vref_op_v < 1.0 | vref_op_v > 1.4 | load_drop_v < 0.4 | load_drop_v > 1.8
  echo "loop: the operating point is not the working one"
  quit 1
end

* loop gain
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

* load nodes, one driven at a time
alter iinj acmag=0
alter iload1 acmag=1
ac dec 10 1meg 100meg
wrdata load1_node.dat v(xdut.load1) v(xdut.load2)
setplot previous
set load1_run = $curplot
alter iload1 acmag=0
alter iload2 acmag=1
ac dec 10 1meg 100meg
wrdata load2_node.dat v(xdut.load2) v(xdut.load1)
setplot previous
set load2_run = $curplot

setplot new
let run = vector(2)
let vref_op = vector(2)
let supply_op = vector(2)
let vref_op[0] = {$voltage_run}.v(vref)
let vref_op[1] = {$current_run}.v(vref)
let supply_op[0] = {$voltage_run}.i(vvdda)
let supply_op[1] = {$current_run}.i(vvdda)
wrdata loop_op.dat run vref_op supply_op
let vref_op[0] = {$load1_run}.v(vref)
let vref_op[1] = {$load2_run}.v(vref)
let supply_op[0] = {$load1_run}.i(vvdda)
let supply_op[1] = {$load2_run}.i(vvdda)
wrdata load_op.dat run vref_op supply_op
.endc
.end
