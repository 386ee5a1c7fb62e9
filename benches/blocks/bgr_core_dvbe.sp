* bgr_core: VBE difference of Q1 and Q2 across R2 at equal collector currents

* C1 and C2 are held at 1.2 V and the emitter node E at 0.3 V, so that every
* npn conducts. VB follows a high-gain loop that makes the collector currents
* of Q1 and Q2 equal; they then settle near VT ln 8 / R2, about 4 uA, and the
* voltage across R2 is the VBE difference of the 8:1 pair.
*
* dvbe_mv         the VBE difference across R2
* vt_ln8_mv       VT ln 8 at the simulated temperature, taken at the currents
*                 reached (VT ln(8 Ic2/Ic1)) so that the loop's last bit of
*                 imbalance does not count
* dvbe_error_pct  the first against the second; the kit's npn13G2 gives 1.2,
*                 2.3 and 4.1 % more at slow_cold, tt and fast_hot
* dvbe_pair_pct   the VBE difference against that of an 8:1 pair of the same
*                 model in this deck at the same currents. The row of
*                 signoff/core.toml judges this one: a Q1 or Q2 unit count
*                 that is one off moves it by 0.4 or 3 %, a swapped collector
*                 or emitter by far more.

VVDDA VDDA 0 {vdd}
VC1 C1 0 1.2
VC2 C2 0 1.2
VC3 C3 0 1.2
VC3S C3S 0 1.2
VC4 C4 0 1.2
VE E 0 0.3
VLOAD1 LOAD1 0 {vdd - 1}
VLOAD2 LOAD2 0 {vdd - 1}
RVREF VREF 0 1G

* Q1 carries more than Q2 below the balance and less above it; 1 nA of
* difference moves VB by 100 mV
BVB VB 0 V = max(0.3, min(1.6, v(E) + 0.75 + 1e8 * (i(VC2) - i(VC1))))

* the simulated temperature in C, as a node voltage for the control section
BTEMP TEMPC 0 V = temper

XDUT VDDA VB VREF E C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 0 bgr_core

* reference pair: the kit's npn13G2 as 128 and 16 diode-connected units,
* each fed the collector current of its partner in the core
BREF1 0 REF1 I = -i(VC1)
BREF2 0 REF2 I = -i(VC2)
XQREF1 REF1 REF1 0 0 npn13G2 Nx=1 selft=0 m=128
XQREF2 REF2 REF2 0 0 npn13G2 Nx=1 selft=0 m=16

.control
set num_threads=1
op
let ic1 = -i(vc1)
let ic2 = -i(vc2)
let dvbe = v(xdut.e1) - v(e)
let vt_ln8 = 8.617333e-5 * (v(tempc) + 273.15) * ln(8 * ic2 / ic1)
let dvbe_ref = v(ref2) - v(ref1)
let dvbe_mv = dvbe * 1000
let dvbe_ref_mv = dvbe_ref * 1000
let dvbe_pair_pct = (dvbe / dvbe_ref - 1) * 100
let vt_ln8_mv = vt_ln8 * 1000
let dvbe_error_pct = (dvbe / vt_ln8 - 1) * 100
let ic1_ua = ic1 * 1e6
let ic2_ua = ic2 * 1e6
let imbalance_pct = (ic1 / ic2 - 1) * 100
echo "dvbe_mv = $&dvbe_mv"
echo "vt_ln8_mv = $&vt_ln8_mv"
echo "dvbe_ref_mv = $&dvbe_ref_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
echo "dvbe_pair_pct = $&dvbe_pair_pct"
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"
echo "imbalance_pct = $&imbalance_pct"
.endc
.end
