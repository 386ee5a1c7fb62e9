* incurveref supply rejection at 1 kHz, 5 pF, trim codes 0 and 31
.include "netlist/incurveref.spice"

VVDDA VDDA 0 DC {vdd} AC 1
VVDDC VDD_CORE 0 {vdd_core}
RPD PD 0 1k
RCLK CLK 0 1k
VT4 t4_drive 0 {vdd_core}
VT3 t3_drive 0 {vdd_core}
VT2 t2_drive 0 {vdd_core}
VT1 t1_drive 0 {vdd_core}
VT0 t0_drive 0 {vdd_core}
RT4 t4_drive TRIM4 1k
RT3 t3_drive TRIM3 1k
RT2 t2_drive TRIM2 1k
RT1 t1_drive TRIM1 1k
RT0 t0_drive TRIM0 1k

XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
CLOAD VREF 0 5p

* A 100 GOhm shunt on every node lets the operating point of the whole
* macro converge; it moves VREF by about 0.8 mV at tt.
.options rshunt=1e11

.control
set num_threads=1
op
ac dec 10 100 10meg
meas ac gain_code31 find vdb(vref) at=1k
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
ac dec 10 100 10meg
meas ac gain_code0 find vdb(vref) at=1k
let psrr_code31_db = -gain_code31
let psrr_code0_db = -gain_code0
let psrr_db = psrr_code0_db
if psrr_code31_db < psrr_db
  let psrr_db = psrr_code31_db
end
echo "psrr_code0_db = $&psrr_code0_db"
echo "psrr_code31_db = $&psrr_code31_db"
echo "psrr_db = $&psrr_db"
.endc
.end
