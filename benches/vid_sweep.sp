* incurveref READY window against a forced VREF error, codes 0, 16 and 31

* The analog cells of netlist/incurveref.spice with the level shifters and
* the sequencer left out, because the operating point of the whole macro
* does not converge. VREF is forced, so the divider sets VB, and the open
* amplifier output shows where the closed loop would sit.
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
XAMP LOAD2 LOAD1 AMP_OUT NB FLOOR PD_HV PD_HVB VDDA 0 error_amp
XSU SENSE PB NB VREF FLOOR CORE_OK PD_HV PD_HVB VDDA 0 startup
XWIN LOAD1 LOAD2 VREF CORE_OK PB PD_HV WIN VDDA VDD_CORE 0 window_comp
CWIN WIN 0 32f
VFORCE VREF 0 1.2

* The output stage works into 10 kOhm to the forced VREF, not an open node,
* because the open output left the operating points near equilibrium
* without convergence. Equilibrium is still where the two meet.
RW AMP_OUT VREF 10k
.options rshunt=1e11

.csparam vdd_core={vdd_core}
.csparam vdd={vdd}

* Each dc run opens a new plot, so results are carried in variables.
.control
set num_threads=1
let half = 0.5 * vdd_core
set half = "$&half"
set worst_drop = 0
set worst_assert = 100
set gain_min = 100
set gain_max = 0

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

  * equilibrium, where the open amplifier output crosses the forced VREF
  dc vforce 1.10 1.30 2m
  meas dc coarse when v(amp_out)=v(vref)
  let lo = coarse - 4m
  let hi = coarse + 4m
  dc vforce $&lo $&hi 0.2m
  let vid = v(load1) - v(load2)
  meas dc vref0 when v(amp_out)=v(vref)
  meas dc vid0 find vid when v(amp_out)=v(vref)
  set vref0 = "$&vref0"
  set vid0 = "$&vid0"

  * Vid over +-0.5 % of VREF gives the gain from VB
  let lo = $vref0 * 0.995
  let hi = $vref0 * 1.005
  set lo = "$&lo"
  set hi = "$&hi"
  let from = lo - 1m
  let to = hi + 1m
  dc vforce $&from $&to 0.5m
  let vid = v(load1) - v(load2)
  meas dc vid_lo find vid at=$lo
  meas dc vid_hi find vid at=$hi
  meas dc vb_lo find v(vb) at=$lo
  meas dc vb_hi find v(vb) at=$hi
  let gain = (vid_hi - vid_lo) / (vb_hi - vb_lo)
  let vid_half_pct_mv = 1e3 * abs(vid_hi - vid_lo) / 2
  set gain = "$&gain"
  set vid_half_pct_mv = "$&vid_half_pct_mv"

  * Each edge is the first point, walking away from where the sweep
  * started, at which WIN has changed; a sweep that never changes stops the run.
  let hi = $vref0 * 1.015
  let lo = $vref0 * 0.985
  set hi = "$&hi"
  set lo = "$&lo"

  * drop edges, from the equilibrium outward
  dc vforce $vref0 $hi 0.2m
  let w = v(win)
  if w[0] < $half
    echo "code $code: WIN is low at the equilibrium"
    quit 1
  end
  let i = 0
  while w[i] > $half
    let i = i + 1
    if i >= length(w)
      echo "code $code: WIN never falls above the equilibrium"
      quit 1
    end
  end
  let up_drop_pct = 100 * (v(vref)[i] / $vref0 - 1)
  set up_drop_pct = "$&up_drop_pct"
  dc vforce $vref0 $lo -0.2m
  let w = v(win)
  let i = 0
  while w[i] > $half
    let i = i + 1
    if i >= length(w)
      echo "code $code: WIN never falls below the equilibrium"
      quit 1
    end
  end
  let down_drop_pct = 100 * (v(vref)[i] / $vref0 - 1)
  set down_drop_pct = "$&down_drop_pct"

  * assert edges, from outside inward
  dc vforce $hi $vref0 -0.2m
  let w = v(win)
  let i = 0
  while w[i] < $half
    let i = i + 1
    if i >= length(w)
      echo "code $code: WIN never rises from above"
      quit 1
    end
  end
  let up_assert_pct = 100 * (v(vref)[i] / $vref0 - 1)
  set up_assert_pct = "$&up_assert_pct"
  dc vforce $lo $vref0 0.2m
  let w = v(win)
  let i = 0
  while w[i] < $half
    let i = i + 1
    if i >= length(w)
      echo "code $code: WIN never rises from below"
      quit 1
    end
  end
  let down_assert_pct = 100 * (v(vref)[i] / $vref0 - 1)
  set down_assert_pct = "$&down_assert_pct"

  let vid0_mv = 1e3 * $vid0
  echo "code $code: vref0 $vref0 vid0_mv $&vid0_mv gain $gain vid_half_pct_mv $vid_half_pct_mv"
  echo "code $code: drop $down_drop_pct $up_drop_pct assert $down_assert_pct $up_assert_pct"

  let worst_drop = max($worst_drop, max($up_drop_pct, -$down_drop_pct))
  let worst_assert = min($worst_assert, min($up_assert_pct, -$down_assert_pct))
  let gain_min = min($gain_min, $gain)
  let gain_max = max($gain_max, $gain)
  set worst_drop = "$&worst_drop"
  set worst_assert = "$&worst_assert"
  set gain_min = "$&gain_min"
  set gain_max = "$&gain_max"
end

echo "window_drop_pct = $worst_drop"
echo "window_assert_pct = $worst_assert"
echo "vid_gain_min = $gain_min"
echo "vid_gain_max = $gain_max"
.endc
.end
