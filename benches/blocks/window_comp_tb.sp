* window_comp testbench

* Corner: tt as written. For slow_cold load mos_ss, res_wcs, cap_wcs and
* hbt_wcs and set 3.0 V, -40 C, 1.08 V and 0.78 uA. For fast_hot load mos_ff
* and the bcs sections and set 3.6 V, 125 C, 1.32 V and 1.33 uA.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdda_value=3.3 vcore_value=1.2 ibias_value=1.0u
.temp 27

* load nodes sit load_drop below VDDA (0.8 to 1.3 V over the core's corners)
.param load_drop=1.0
.csparam vdda_value={vdda_value}
.csparam vcore_value={vcore_value}

.include ../../cells/window_comp.cir
* With the default chgtol of 10 fC some comparator transitions of this cell
* stop with "timestep too small" at pbias (seen in mismatch runs), so it is
* set to 0.1 fC.
.options method=gear reltol=1e-4 chgtol=1e-16

* supplies, VDDA current of the cell alone through vsense
vdda vdda 0 {vdda_value}
vcore vdd_core 0 {vcore_value}
vsense vdda vdda_cell 0

* bias diode, tied to VDDA from 350 us
xbias pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
ibias pbias 0 {ibias_value}
vnobias nobias 0 pwl(0 0 350u 0 350.1u 1)
bnobias_gate nobias_gate 0 v = v(vdda)*(1 - v(nobias))
xnobias pbias nobias_gate vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 m=1

* Vid: slow ramp -10 to +10 mV and back, then steps
vdiff diff 0 pwl(0 0 5u 0 8u -10m 10u -10m 110u 10m 210u -10m 215u -10m 215.001u 0
+ 225u 0 225.001u 10m 235u 10m 235.001u 0 245u 0 245.001u -10m 255u -10m 255.001u 0)
bload1 load1 0 v = max(v(vdda) - load_drop, 0) + v(diff)/2
bload2 load2 0 v = max(v(vdda) - load_drop, 0) - v(diff)/2
bvid vid 0 v = v(load1) - v(load2)
vac load1_ac load1 dc 0 ac 1

* VREF: 1.2 V, then a ramp from 0 to 1.2 V between 262 and 292 us
vvref vref 0 pwl(0 1.2 262u 1.2 262.01u 0 292u 1.2)

* amplifier gate: 1 V below VDDA, then a ramp to VDDA between 292 and 322 us
vgate_share gate_share 0 pwl(0 0 292u 0 322u 1 325u 1 326u 0)
bgate amp_gate 0 v = v(vdda) - 1.0*(1 - v(gate_share))

* logic inputs, VDDA domain: CORE_OK low 330-335 us, PD_HV high 340-345 us and from 357 us
vcore_ok_ctl core_ok_ctl 0 pwl(0 1 330u 1 330.01u 0 335u 0 335.01u 1)
vpd_ctl pd_ctl 0 pwl(0 0 340u 0 340.01u 1 345u 1 345.01u 0 357u 0 357.01u 1)
bcore_ok core_ok 0 v = v(vdda)*v(core_ok_ctl)
bpd pd_hv 0 v = v(vdda)*v(pd_ctl)

xdut load1_ac load2 vref amp_gate core_ok pbias pd_hv win vdda_cell vdd_core 0 window_comp
cwin win 0 10f

.control
set num_threads=1
let half = vcore_value/2

* operating point, in the window
op
let idda_ua = i(vsense)*1e6
let icore_na = -i(vcore)*1e9
print idda_ua icore_na v(win)
let cgg_follow_ff = @n.xdut.xmfollow1.nsg13_hv_nmos[cgg]*1e15
let cgs_follow_ff = @n.xdut.xmfollow1.nsg13_hv_nmos[cgs]*1e15
let cgb_follow_ff = @n.xdut.xmfollow1.nsg13_hv_nmos[cgb]*1e15
print cgg_follow_ff cgs_follow_ff cgb_follow_ff

* capacitance seen on LOAD1, from the AC current into the pin
ac dec 10 10k 100meg
let cin = imag(-i(vac))/(2*pi*frequency)
meas ac cin_100k find cin at=100k
meas ac cin_1meg find cin at=1meg
meas ac cin_10meg find cin at=10meg
let cin_100k_ff = cin_100k*1e15
let cin_1meg_ff = cin_1meg*1e15
let cin_10meg_ff = cin_10meg*1e15
print cin_100k_ff cin_1meg_ff cin_10meg_ff

tran 10n 365u 0 20n

* thresholds on the slow ramp
meas tran vid_lower_assert find v(vid) when v(win)=$&half rise=1 td=10u
meas tran vid_upper_drop find v(vid) when v(win)=$&half fall=1 td=10u
meas tran vid_upper_assert find v(vid) when v(win)=$&half rise=2 td=10u
meas tran vid_lower_drop find v(vid) when v(win)=$&half fall=2 td=10u
let vid_lower_assert_mv = vid_lower_assert*1e3
let vid_upper_drop_mv = vid_upper_drop*1e3
let vid_upper_assert_mv = vid_upper_assert*1e3
let vid_lower_drop_mv = vid_lower_drop*1e3
let window_centre_mv = (vid_upper_drop_mv + vid_lower_drop_mv)/2
let hysteresis_mv = vid_upper_drop_mv - vid_upper_assert_mv
print vid_lower_assert_mv vid_upper_drop_mv vid_upper_assert_mv vid_lower_drop_mv
print window_centre_mv hysteresis_mv

* response to 10 mV steps of Vid
meas tran t_assert_from_low when v(win)=$&half rise=1 td=215u
meas tran t_drop_upper when v(win)=$&half fall=1 td=225u
meas tran t_assert_from_upper when v(win)=$&half rise=1 td=235u
meas tran t_drop_lower when v(win)=$&half fall=1 td=245u
let assert_from_low_us = (t_assert_from_low - 215u)*1e6
let drop_upper_us = (t_drop_upper - 225u)*1e6
let assert_from_upper_us = (t_assert_from_upper - 235u)*1e6
let drop_lower_us = (t_drop_lower - 245u)*1e6
print assert_from_low_us drop_upper_us assert_from_upper_us drop_lower_us

* VREF low limit and amplifier gate high limit
meas tran vref_low_threshold find v(vref) when v(win)=$&half rise=1 td=262.1u
meas tran gate_high_threshold find v(amp_gate) when v(win)=$&half fall=1 td=292u
let gate_high_margin = vdda_value - gate_high_threshold
print vref_low_threshold gate_high_threshold gate_high_margin

* gating by CORE_OK, PD_HV and the bias
meas tran win_core_ok_low find v(win) at=334u
meas tran win_ready_between find v(win) at=339u
meas tran win_pd_high find v(win) at=344u
meas tran t_pd_release when v(win)=$&half rise=1 td=345u
let pd_release_us = (t_pd_release - 345.01u)*1e6
meas tran win_no_bias find v(win) at=356u
meas tran pbias_no_bias find v(pbias) at=356u
meas tran idda_pd avg i(vsense) from=362u to=364u
let idda_pd_na = idda_pd*1e9
print win_core_ok_low win_ready_between win_pd_high pd_release_us
print win_no_bias pbias_no_bias idda_pd_na

* VDDA absent, VDD_CORE present
alter vdda dc = 0
alter ibias dc = 0
op
let win_no_vdda = v(win)
let icore_no_vdda_na = -i(vcore)*1e9
print win_no_vdda icore_no_vdda_na
.endc

.end
