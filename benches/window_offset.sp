* window_comp edges in Vid from DC sweeps up and down, the cell alone

* The load nodes sit 1 V below VDDA and PBIAS comes from a diode at 1 uA,
* as at tt in the macro. Each sweep starts from the far side, so the
* edges on the way up and on the way down keep the hysteresis apart.
.param load_drop = 1.0
.param vid_span = 12m
.csparam vdd_core = {vdd_core}
.csparam vid_span = {vid_span}

VVDDA VDDA 0 {vdd}
VVDDC VDD_CORE 0 {vdd_core}
VREFIN VREF 0 1.2
VGATE AMP_GATE 0 2.2
VPD PD_HV 0 0
BCOREOK CORE_OK 0 v = v(vdda)

XBIAS PBIAS PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1
IBIAS PBIAS 0 1u

VDIFF DIFF 0 0
BLOAD1 LOAD1 0 v = v(vdda) - load_drop + v(diff)/2
BLOAD2 LOAD2 0 v = v(vdda) - load_drop - v(diff)/2

XDUT LOAD1 LOAD2 VREF AMP_GATE CORE_OK PBIAS PD_HV WIN VDDA VDD_CORE 0 window_comp
CWIN WIN 0 10f

.control
set num_threads=1
let half = 0.5 * vdd_core
let span = vid_span
set half = "$&half"
set span = "$&span"

* upward sweep: WIN rises at the lower edge, falls at the upper edge
dc vdiff -$span $span 0.05m
let w = v(win)
if w[0] > $half
  echo "WIN is high below the window"
  quit 1
end
meas dc lower_assert find v(diff) when v(win)=$half rise=1
meas dc upper_drop find v(diff) when v(win)=$half fall=1
let lower_assert_mv = 1e3 * lower_assert
let upper_drop_mv = 1e3 * upper_drop
print lower_assert_mv upper_drop_mv
set lower_assert_mv = "$&lower_assert_mv"
set upper_drop_mv = "$&upper_drop_mv"

* downward sweep: WIN rises at the upper edge, falls at the lower edge
dc vdiff $span -$span -0.05m
let w = v(win)
if w[0] > $half
  echo "WIN is high above the window"
  quit 1
end
meas dc upper_assert find v(diff) when v(win)=$half rise=1
meas dc lower_drop find v(diff) when v(win)=$half fall=1
let upper_assert_mv = 1e3 * upper_assert
let lower_drop_mv = 1e3 * lower_drop
print upper_assert_mv lower_drop_mv

* each sweep opens a new plot, so the upward edges come back as variables
let window_centre_mv = ($upper_drop_mv + lower_drop_mv) / 2
let window_half_mv = ($upper_drop_mv - lower_drop_mv) / 2
let hysteresis_mv = (($upper_drop_mv - upper_assert_mv) + ($lower_assert_mv - lower_drop_mv)) / 2
print window_centre_mv window_half_mv hysteresis_mv

* each comparator's trip point, halfway between its two edges
let upper_centre_mv = ($upper_drop_mv + upper_assert_mv) / 2
let lower_centre_mv = ($lower_assert_mv + lower_drop_mv) / 2
print upper_centre_mv lower_centre_mv
.endc
.end
