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

.control
set num_threads=1
op
ac dec 40 100 100meg
let tv = -v(xdut.amp_out) / v(inj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 100meg
let ti = i(vinj) / i(vsense)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
meas ac f_180 when phase_deg=-180 fall=1
meas ac gain_180 find gain_db at=f_180
let phase_margin_deg = 180 + phase_unity
let gain_margin_db = -gain_180
let dc_gain_db = gain_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
echo "unity_khz = $&f_unity"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
