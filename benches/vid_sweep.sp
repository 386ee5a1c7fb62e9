* incurveref READY window against a forced VREF error, codes 0, 16 and 31

* The analog cells of the macro without the error amplifier, whose
* open-loop gain kept DC sweeps near equilibrium from converging. VREF is
* forced, so the divider sets VB, and the settled point of an ideal
* amplifier is where Vid crosses zero. The amplifier's gates on the load
* nodes carry no DC current, so the load nodes see the same circuit.
VVDDA VDDA 0 {vdd}
VVDDC VDD_CORE 0 {vdd_core}
VPD PD_HV 0 0
VPDB PD_HVB 0 {vdd}
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
BTB0 TB0 0 v = v(vdda) - v(t0)
BTB1 TB1 0 v = v(vdda) - v(t1)
BTB2 TB2 0 v = v(vdda) - v(t2)
BTB3 TB3 0 v = v(vdda) - v(t3)
BTB4 TB4 0 v = v(vdda) - v(t4)

XCORE VDDA VB VREF E C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 0 bgr_core
XFRAME VDDA VB VREF C1 C2 C3 C3S C4 N4 LOAD1 LOAD2 SENSE PB NB PCAS VCAS PD_HV PD_HVB 0 core_frame
XDAC PB PCAS T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 E VDDA 0 trim_dac
XSU SENSE PB NB VREF FLOOR CORE_OK PD_HV PD_HVB VDDA 0 startup
* The comparator is a copy on fixed sources set from the core's settled
* load common mode and bias, with Vid from VDIFF. DC sweeps that held the
* comparator on the core's nodes stopped at its hysteresis folds, where
* the fallback steps of ngspice failed in the core's npn.
VDIFF DIFF 0 0
VCMW CMW 0 2.3
VPBW PBW 0 2.5
VGATEW GATEW 0 2.2
BCM1 LOAD1W 0 v = v(cmw) + v(diff)/2
BCM2 LOAD2W 0 v = v(cmw) - v(diff)/2
XWINW LOAD1W LOAD2W VREF GATEW VDDA PBW PD_HV WINW VDDA VDD_CORE 0 window_comp
CWINW WINW 0 32f
VFORCE VREF 0 1.2

.csparam vdd_core={vdd_core}
.csparam vdd={vdd}

* Every dc run opens a new plot, so results are carried in variables.
* Each code prints one vid_point line for the post script: the settled
* VREF and VB, Vid and VB at +-0.5 % of VREF, the four edges in Vid and the
* load drop at the settled point.
.control
set num_threads=1
let half = 0.5 * vdd_core
set half = "$&half"

foreach code 0 16 31
  let bit = 0
  if $code = 31
    let bit = vdd
  end
  alter vt0 dc = bit
  alter vt1 dc = bit
  alter vt2 dc = bit
  alter vt3 dc = bit
  if $code > 0
    let bit = vdd
  end
  alter vt4 dc = bit
  alter vdiff dc = 0

  * settled point (Vid = 0) and the gain
  * At slow_cold Vid also crosses zero near VREF 1.11 to 1.13 V, where the
  * collectors are short of headroom, so the settled point is the last
  * crossing of the sweep.
  dc vforce 1.10 1.30 1m
  let vid = v(load1) - v(load2)
  meas dc vref0 when vid=0 cross=LAST
  meas dc vb0 find v(vb) when vid=0 cross=LAST
  let lo = vref0 * 0.995
  let hi = vref0 * 1.005
  meas dc vid_lo find vid at=lo
  meas dc vid_hi find vid at=hi
  meas dc vb_lo find v(vb) at=lo
  meas dc vb_hi find v(vb) at=hi
  meas dc cm0 find v(load1) when vid=0 cross=LAST
  meas dc pb0 find v(pb) when vid=0 cross=LAST
  let drop0 = vdd - cm0
  set point = "$&vref0 $&vb0 $&vid_lo $&vid_hi $&vb_lo $&vb_hi"
  set drop0 = "$&drop0"

  * edges at the settled point, up then down
  alter vforce dc = $&vref0
  alter vcmw dc = $&cm0
  alter vpbw dc = $&pb0
  dc vdiff -12m 12m 0.05m
  meas dc lower_assert find v(diff) when v(winw)=$half rise=1
  meas dc upper_drop find v(diff) when v(winw)=$half fall=1
  let w = v(winw)
  if w[0] > $half | w[length(w) - 1] > $half
    echo "code $code: WIN is high at 12 mV of Vid"
    quit 1
  end
  set lower_assert = "$&lower_assert"
  set upper_drop = "$&upper_drop"
  dc vdiff 12m -12m -0.05m
  meas dc upper_assert find v(diff) when v(winw)=$half rise=1
  meas dc lower_drop find v(diff) when v(winw)=$half fall=1
  let w = v(winw)
  if w[0] > $half | w[length(w) - 1] > $half
    echo "code $code: WIN is high at 12 mV of Vid"
    quit 1
  end

  echo "vid_point $code $point $&lower_drop $upper_drop $lower_assert $&upper_assert $drop0"
end
.endc
.end
