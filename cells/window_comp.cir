* window_comp: READY window comparator with VREF range and level-down
.subckt window_comp LOAD1 LOAD2 VREF AMP_GATE CORE_OK PBIAS PD_HV WIN VDDA VDD_CORE VSS

* bias
XCpbias PBIAS VDDA cap_cmim w=10u l=10u m=1 ; 0.15 pF, steadies PBIAS against drain kicks
XMbias_mirror nbias PBIAS VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 m=1 ; half the bias diode, 0.5 uA
XMbias_diode nbias nbias VSS VSS sg13_hv_nmos w=1u l=40u ng=2 m=1 ; 0.5u fingers like the sinks, long for matching
XMbias_off nbias PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1 ; small, only clamps nbias in power-down

* load followers
XMfollow1 VDDA LOAD1 shift1 VSS sg13_hv_nmos w=10u l=5u ng=1 m=1 ; 50 um2, the most that keeps LOAD1 below 50 fF
XRwindow1 shift1 window1 VSS rppd w=1u l=12.8u b=0 m=1 ; 3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82
XMsink1 window1 nbias VSS VSS sg13_hv_nmos w=2u l=40u ng=4 m=1 ; 1 uA, twice the diode, long for matching
XMfollow2 VDDA LOAD2 shift2 VSS sg13_hv_nmos w=10u l=5u ng=1 m=1 ; 50 um2, the most that keeps LOAD2 below 50 fF
XRwindow2 shift2 window2 VSS rppd w=1u l=12.8u b=0 m=1 ; 3.4 kOhm at 1 uA centres the edges near 4.5 mV of Vid, follower gain 0.82
XMsink2 window2 nbias VSS VSS sg13_hv_nmos w=2u l=40u ng=4 m=1 ; 1 uA, twice the diode, long for matching

* upper comparator, Vid above the window
XMupper_tail upper_tail PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA, copy of the bias diode
XMupper_plus upper_pre_plus shift2 upper_tail upper_tail sg13_hv_pmos w=80u l=2.5u ng=8 m=1 ; 200 um2 for offset, wide for a gm/I near 22
XMupper_minus upper_pre_minus window1 upper_tail upper_tail sg13_hv_pmos w=80u l=2.5u ng=8 m=1 ; 200 um2 for offset, wide for a gm/I near 22
XMupper_trim upper_trim_drain window1 upper_tail upper_tail sg13_hv_pmos w=2u l=8.2u ng=1 m=1 ; 0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis
XMupper_trim_on upper_pre_minus upper_fault upper_trim_drain upper_tail sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum, passes only the trim current
XMupper_trim_off upper_pre_plus upper_fault upper_trim_drain VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum, passes only the trim current
XMupper_load_plus upper_pre_plus upper_pre_plus VSS VSS sg13_hv_nmos w=1.5u l=30u ng=1 m=1 ; long and narrow, low gm/I for a preamp gain near 5
XMupper_load_minus upper_pre_minus upper_pre_minus VSS VSS sg13_hv_nmos w=1.5u l=30u ng=1 m=1 ; long and narrow, low gm/I for a preamp gain near 5
XMupper_second_tail upper_second_tail PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA, copy of the bias diode
XMupper_second_plus upper_gain_plus upper_pre_plus upper_second_tail upper_second_tail sg13_hv_pmos w=10u l=1u ng=1 m=1 ; 10 um2 is enough behind the preamp gain
XMupper_second_minus upper_gain_minus upper_pre_minus upper_second_tail upper_second_tail sg13_hv_pmos w=10u l=1u ng=1 m=1 ; 10 um2 is enough behind the preamp gain
XMupper_diode_plus upper_gain_plus upper_gain_plus VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 ; short, keeps this node fast
XMupper_diode_minus upper_gain_minus upper_gain_minus VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 ; short, keeps this node fast
XMupper_cross_plus upper_gain_plus upper_gain_minus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, doubles the gain without latching
XMupper_cross_minus upper_gain_minus upper_gain_plus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, doubles the gain without latching
XMupper_out_plus upper_return upper_gain_plus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, output current near 0.3 uA
XMupper_out_minus upper_stage2 upper_gain_minus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, output current near 0.3 uA
XMupper_return_diode upper_return upper_return VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; small, fast mirror
XMupper_return_mirror upper_stage2 upper_return VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; small, fast mirror
XMupper_off upper_stage2 PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1 ; small, only sets a level in power-down
XMupper_fault_n upper_fault upper_stage2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMupper_fault_p upper_fault upper_stage2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic

* lower comparator, Vid below the window
XMlower_tail lower_tail PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA, copy of the bias diode
XMlower_plus lower_pre_plus shift1 lower_tail lower_tail sg13_hv_pmos w=80u l=2.5u ng=8 m=1 ; 200 um2 for offset, wide for a gm/I near 22
XMlower_minus lower_pre_minus window2 lower_tail lower_tail sg13_hv_pmos w=80u l=2.5u ng=8 m=1 ; 200 um2 for offset, wide for a gm/I near 22
XMlower_trim lower_trim_drain window2 lower_tail lower_tail sg13_hv_pmos w=2u l=8.2u ng=1 m=1 ; 0.75 % of the pair W/L, steered across the pair for 1 mV of hysteresis
XMlower_trim_on lower_pre_minus lower_fault lower_trim_drain lower_tail sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum, passes only the trim current
XMlower_trim_off lower_pre_plus lower_fault lower_trim_drain VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum, passes only the trim current
XMlower_load_plus lower_pre_plus lower_pre_plus VSS VSS sg13_hv_nmos w=1.5u l=30u ng=1 m=1 ; long and narrow, low gm/I for a preamp gain near 5
XMlower_load_minus lower_pre_minus lower_pre_minus VSS VSS sg13_hv_nmos w=1.5u l=30u ng=1 m=1 ; long and narrow, low gm/I for a preamp gain near 5
XMlower_second_tail lower_second_tail PBIAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; 1 uA, copy of the bias diode
XMlower_second_plus lower_gain_plus lower_pre_plus lower_second_tail lower_second_tail sg13_hv_pmos w=10u l=1u ng=1 m=1 ; 10 um2 is enough behind the preamp gain
XMlower_second_minus lower_gain_minus lower_pre_minus lower_second_tail lower_second_tail sg13_hv_pmos w=10u l=1u ng=1 m=1 ; 10 um2 is enough behind the preamp gain
XMlower_diode_plus lower_gain_plus lower_gain_plus VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 ; short, keeps this node fast
XMlower_diode_minus lower_gain_minus lower_gain_minus VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 ; short, keeps this node fast
XMlower_cross_plus lower_gain_plus lower_gain_minus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, doubles the gain without latching
XMlower_cross_minus lower_gain_minus lower_gain_plus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, doubles the gain without latching
XMlower_out_plus lower_return lower_gain_plus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, output current near 0.3 uA
XMlower_out_minus lower_stage2 lower_gain_minus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 ; half the diode, output current near 0.3 uA
XMlower_return_diode lower_return lower_return VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; small, fast mirror
XMlower_return_mirror lower_stage2 lower_return VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1 ; small, fast mirror
XMlower_off lower_stage2 PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1 ; small, only sets a level in power-down
XMlower_fault_n lower_fault lower_stage2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMlower_fault_p lower_fault lower_stage2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic

* VREF low limit
XMvref_low_pull1 vref_low_stack PBIAS VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 m=1 ; two in series, about 0.15 uA pull-up
XMvref_low_pull2 vref_low PBIAS vref_low_stack VDDA sg13_hv_pmos w=0.5u l=4u ng=1 m=1 ; two in series, about 0.15 uA pull-up
XMvref_low_gate vref_low VREF VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 ; wide, trips near 0.5 V at 0.15 uA
XMvref_low_off vref_low PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1 ; small, only sets a level in power-down

* amplifier gate off the high rail
* The follower keeps VREF at least 0.87 V below VDDA, so the high-side check
* watches its gate (A1), which the amplifier drives to VDDA when VDDA is too
* low for the loop. The level sits I R below VDDA with a PTAT I (0.45 V at
* slow_cold, 0.55 V at tt, 0.71 V at fast_hot), so the check trips between
* VDDA 2.71 and 2.78 V, while at 3.0 V A1 sits 0.74 to 0.93 V below VDDA.
* At fast_hot it also covers the collector cascodes, which run out of
* headroom near 2.5 V there while A1 still has 0.44 V.
XRgate_level VDDA gate_level VSS rppd w=0.5u l=960u b=0 m=1 ; 500 kOhm, 0.5 V at 1 uA
XMgate_level_sink gate_level nbias VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 m=1 ; 1 uA, twice the diode, short because every um2 on nbias slows the wake-up
XMgate_tail gate_tail nbias VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1 ; 0.25 uA
XMgate_sense gate_mirror AMP_GATE gate_tail VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; small, because its drain and source follow VDDA and couple a supply step into A1
XMgate_reference VDDA gate_level gate_tail VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; matched to the sense device
XMgate_diode gate_mirror gate_mirror VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 m=1 ; carries the sense share of the tail
XMgate_copy gate_high gate_mirror VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1 ; twice the sense share against the sink, trips at a balanced pair
XMgate_bleed gate_mirror nbias VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1 m=1 ; about 0.05 uA keeps the diode on when A1 is far below the level, where the DC sweeps of the drift bench at 3.6 V did not converge
XMgate_sink gate_high nbias VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1 ; 0.25 uA, equal to the tail
XMpd_n_n pd_n PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMpd_n_p pd_n PD_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMgate_off gate_high pd_n VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 m=1 ; small, reads as high in power-down
XMgate_ok_n amp_gate_ok gate_high VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMgate_ok_p amp_gate_ok gate_high VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic

* power-down levels of the comparator inputs
* The tails also carry the n-wells of the 200 um2 pairs. A floating tail
* leaks towards VSS in power-down, and its step back to VDDA at release
* would lift the pair gates far above VDDA. All four sit at VDDA in
* power-down, so the pairs stay off and every wake-up starts from the same
* state. window1 and window2 follow through their resistors.
XMupper_tail_hold upper_tail pd_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum switch, only sets a level
XMlower_tail_hold lower_tail pd_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum switch, only sets a level
XMshift1_hold shift1 pd_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum switch, only sets a level
XMshift2_hold shift2 pd_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 ; minimum switch, only sets a level

* comparator pairs carrying their tails
* A pair whose gates sit near VDDA carries no current, and its comparator
* then reads inside the window. Each tail sits 1.1 to 1.9 V below VDDA once
* its pair conducts and near VDDA while it is off, so WIN also waits for
* both tails to come down.
XMpairs_upper pairs_stack upper_tail VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1 ; wide, beats the sink with little more than a threshold of drive
XMpairs_lower pairs_live lower_tail pairs_stack VDDA sg13_hv_pmos w=4u l=1u ng=1 m=1 ; in series, so both pairs must conduct
XMpairs_sink pairs_live nbias VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1 ; 0.25 uA
XMpairs_off pairs_live PD_HV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1 ; small, only sets a level in power-down
XMpairs_idle_n pairs_idle pairs_live VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMpairs_idle_p pairs_idle pairs_live VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic

* ready logic
XMlimits_p1 limits_stack1 upper_fault VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_p2 limits_stack2 lower_fault limits_stack1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_p3 limits_stack3 vref_low limits_stack2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_p4 limits_ok pairs_idle limits_stack3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_n1 limits_ok upper_fault VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_n2 limits_ok lower_fault VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_n3 limits_ok vref_low VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMlimits_n4 limits_ok pairs_idle VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_p1 not_ready limits_ok VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_p2 not_ready amp_gate_ok VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_p3 not_ready CORE_OK VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_n1 not_ready limits_ok ready_stack1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_n2 ready_stack1 amp_gate_ok ready_stack2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMnot_ready_n3 ready_stack2 CORE_OK VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMwin_limit win_stack1 PBIAS VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 m=1 ; 0.5 uA, so WIN_HV can rise only while biased
XMwin_p1 win_stack2 PD_HV win_stack1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMwin_p2 win_hv not_ready win_stack2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; minimum logic
XMwin_n1 win_hv not_ready VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic
XMwin_n2 win_hv PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 ; minimum logic

* level-down to VDD_CORE
XMwin_weak win_hv VDD_CORE VSS VSS sg13_hv_nmos w=0.5u l=50u ng=1 m=1 ; long, about 0.15 uA, holds WIN_HV low without VDDA or bias
XMwin_n_n win_n win_hv VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; thick oxide takes the VDDA swing at the gate
XMwin_n_p win_n win_hv VDD_CORE VDD_CORE sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; thick oxide takes the VDDA swing at the gate
XMwin_out_n WIN win_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; drives the core logic input
XMwin_out_p WIN win_n VDD_CORE VDD_CORE sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; drives the core logic input

.ends window_comp
