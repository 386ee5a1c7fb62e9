# incurveref

incurveref is a hard-macro bandgap reference on IHP SG13G2 for the column
ADCs of an image sensor. It delivers a trimmed, curvature-corrected 1.200 V at
VREF from a 3.0 to 3.6 V analog supply over -40 to 125 C, and raises READY on
the 1.2 V core supply once VREF has settled after PD is released. The core is
a Brokaw cell of npn13G2 at an 8:1 emitter ratio with rppd resistors. A third
and a fourth npn, one carrying a PTAT current and one a near-zero-TC current,
give a VBE difference that follows T ln(T/T0), and that difference, turned
into a current through Rnl, is injected into the top of R1 to cancel the
nonlinear part of VBE. An sg13_hv cascode on every npn collector, Q4's
included, holds each collector-emitter voltage below 1.2 V from the supply
ramp through the wake-up (rows npn_vce_wake_* and npn_vce_ramp_*).

Every block is built at transistor level and bgr_core is drawn (npn array in
common centroid, rppd network interdigitated, dummies around both), so every
row simulates the extracted core. Until VDD_CORE first comes up, core_sense
holds every level shifter at PD, so the supplies may come up in either order.
Removing VDD_CORE later does not power the macro down, because the level
shifters keep their last state, so PD must be raised before VDD_CORE is
removed.
READY also waits until the follower's gate sits clear of VDDA, which holds
it low below VDDA 2.71 to 2.78 V (DC sweeps at the three corners), also
when PD is low while the supply ramps, and until both window comparator
pairs carry their tail current. In power-down the comparator inputs and
tails are held at VDDA, so the wake-up starts from the same state however
long the macro was powered down.

The error amplifier departs from the specification's architecture, which
names a two-stage Miller amplifier. It is one gain stage into an NMOS
follower whose gate is referred to VSS, because with the Miller capacitor a
0.6 V VDDA step in 1 us moved VREF by 6.39, 6.97 and 6.11 % at tt, slow_cold
and fast_hot with READY high. With the follower the same steps move it by
0.43, 0.48 and 0.37 % (supply_step_ready_safe, limit 0.5 %). The price is
DC gain, about 57 dB against about 80 dB, and a systematic input offset of
-0.79 to +0.69 mV over the corners against 0.3 mV (design review R18, R30).

The READY window's offset budget, the real-number model and
the logic flow are still open (see `signoff/pending`).

## Block diagram

```
 VDDA ─────────────────────────────────────────────────────────┐
 VDD_CORE ──[core_sense]── NO_CORE ──> PD side of every level_up  │
 PD ──[level_up]── PD_HV/PD_HVB ──> power-down switches          │
 TRIM[4:0] ──[level_up x5]── T/TB ──> trim_dac ── I_trim ──┐     │
                                                           v     │
 startup ── kick ──> PB, VREF      core_frame ──> bgr_core (Q1 x128, Q2 x16,
   ^  CORE_OK            cascodes, PTAT bias,      Q3 x4, Q3S x3, Q4 x4,
   └── SENSE (Q3S)       zero-TC feed of Q4        R1, R2, Rnl, loads, Ra, Rb)
                                                     │ LOAD1, LOAD2 │ VB
                                   error_amp <───────┘              │
                                   NMOS follower ──> VREF ──────────┘ (5 pF)
                                                     │
                       window_comp: |Vid| < Vwin, VREF off VSS, A1 off
                       VDDA, pairs biased, CORE_OK, level-down ──> WIN
                                                     │
                       CLK (20 MHz) ──> sequencer ──> READY (VDD_CORE)
```

## Pins

| pin | domain | function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDD_CORE | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| VSS | 0 V | common ground |
| VREF | VDDA | 1.200 V output, 5 pF load, pulled to VSS in power-down |
| PD | VDD_CORE | high powers the macro down and resets the sequencer |
| CLK | VDD_CORE | 20 MHz sequencer clock |
| TRIM[4:0] | VDD_CORE | static trim code, 16 is the centre, 2.5 mV a step |
| READY | VDD_CORE | high once VREF has settled |

## Results

The figures below come from one `.ci/run` on a clean clone of commit
a0da38d with an empty HOME, configuration signoff/incurveref.toml, with
bgr_core extracted (build/extracted/bgr_core_sim.spice) and every other
block from its schematic. Limits are the specification's, and rows marked
(own) are the project's. The run ended with SIGNOFF OPEN (everything that
failed is on the pending list), in 20 minutes on 8 cores and 122.7
CPU-minutes. Every deck runs ngspice with the KLU solver and rshunt =
1e13 (1e13 Ohm from each node to VSS), except dead_core, which runs on
Sparse 1.3 (design notes, solver time after the power-down holds), and
wake_settled allows 500 Newton iterations for each DC solution (design
notes, npn collector-emitter voltage in start-up).

Each wake-up row starts from a stated power-down state. The wake rows hold
PD high while VDDA ramps and release it 1 us after the ramp. The
wake_settled rows release PD from the power-down operating point, which a
macro reaches after a long power-down, with TRIM at the production code
of the process (16 at tt, 13 at slow_cold, 17 at fast_hot). pd_pulse
releases PD after a 50 ns pulse with READY high, and core_late_wake keeps
PD low and brings VDD_CORE up last.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical | 1.195 to 1.205 V at code 16 | 1.2011 | | | met |
| function_corners | 1.1625 to 1.2375 V at code 16 | 1.2011 | 1.2060 | 1.1965 | met |
| ready_rises | at most 8 us | 4.60 | 5.80 | 4.00 | met |
| iq_active | at most 80 uA | 41.2 | | | met |
| vref_trimmed, 30 samples a corner | 1.197 to 1.203 V | 1.1988 to 1.2012 | 1.1989 to 1.2012 | 1.1988 to 1.2011 | met |
| vref_untrimmed_sigma (reported) | | 11.7 mV | | | reported |
| drift at 3.0 and 3.6 V | at most 25 ppm/C | 6.5, 5.7 | 14.2, 11.6 | 6.3, 8.4 | met |
| drift_typical (stretch) | at most 10 ppm/C | 6.5, 5.7 | | | met |
| wake, three ramps, PD released 1 us after the ramp | at most 8 us | 4.55 | 5.80 | 4.03 | met |
| wake_typical (stretch) | at most 3 us | 4.55 | | | missed |
| ready_safe at 3.0 V, three ramps, PD released 1 us after the ramp | at most 0.5 % | 0.0011 | 0.0048 | 0.354 | met |
| ready_safe_enabled, three ramps with PD low | at most 0.5 % | 0.046 | 0.048 | 0.116 | met |
| ready_safe_mismatch, 10 samples, PD released 1 us after a 1 us ramp | at most 0.5 % | 0.0038 | | | met |
| wake_mismatch, 10 samples, PD released 1 us after a 1 us ramp | at most 8 us | 4.70 to 7.55 | | | met |
| wake_settled_typical, _slow, _fast (own), PD released from the power-down operating point | at most 8 us | 4.60 | 5.85 at -40 C, 5.25 at 27 C | 4.04 | met |
| ready_safe_settled_typical, _slow, _fast (own), the same runs | at most 0.5 % | 0.0006 | 0.003 at -40 C, 0.015 at 27 C | 0.128 | met |
| npn_vce_wake_* (own), Q1, Q2, Q3, Q3S, Q4, the wake rows' runs | at most 1.2 V | 0.877 (Q3S) | 0.9805 (Q3S) | 0.714 (Q3S) | met |
| npn_vce_ramp_* (own), the same groups, the ready_safe_enabled runs | at most 1.2 V | 0.829 (Q3S) | 0.942 (Q3S) | 0.680 (Q3S) | met |
| psrr, codes 0, 16 and 31 | at least 50 dB | 59.3 | 61.6 | 58.9 | met |
| iq_powerdown | at most 0.5 uA | | | 0.030 | met |
| logic_leakage | reported | | | 0.85 uA | reported |
| loop_phase_margin, 1 and 5 pF | at least 45 degrees | 67.0 | 70.2 | 62.6 | met |
| loop_gain_margin, 1 and 5 pF | at least 10 dB | 14.5 | 15.5 | 13.3 | met |
| startup, 100 ns and 50 us ramps | 1.1625 to 1.2375 V | 1.2011 | 1.2060 | 1.1965 | met |
| trim_transient_agreement (own) | within 0.1 mV | 0.0 | 0.0 | 0.0 | met |
| local_loop_phase_margin (own) | at least 45 degrees | 74.7 | 73.6 | 77.3 | met |
| local_loop_gain_margin (own) | at least 10 dB | 11.1 | 10.5 | 11.5 | met |
| pd_pulse_drop (own) | at most 50 ns | 2.3 | 3.0 | 1.8 | met |
| pd_pulse_rewake (own), after a 50 ns PD pulse | 1.6 to 8 us | 4.99 | 6.19 | 4.64 | met |
| dead_core_ready (own) | READY within 0.1 V of 0 | 0 | 0 | 0 | met |
| vdda_absent_ready (own) | READY within 0.1 V of 0 | 0 | 0 | 0 | met |
| supply_step_ready_safe (own) | at most 0.5 % | 0.43 | 0.49 | 0.38 | met |
| core_late_absent_current (own) | at most 0.5 uA | 0.0020 | 0.0014 | 0.028 | met |
| core_late_absent_vref (own) | at most 0.1 V | 0.002 | 0.002 | 0.002 | met |
| core_late_ready (own) | READY within 0.1 V of 0 | 0.010 | 0.011 | 0.008 | met |
| core_late_clear, core_late_cleared (own) | within 0.1 V of 0 | 0.002 | 0.002 | 0.002 | met |
| core_late_wake (own), PD low, VDD_CORE last | at most 8 us | 4.60 | 5.85 | 4.06 | met |
| core_late_ready_safe (own) | at most 0.5 % | 0.0010 | 0.0054 | 0.155 | met |
| gate_high_drop (own) | at most 1000 ns | 122 | | | met |
| amp_offset_budget (own), 3 sigma of 30 samples | -2.0 to 2.0 mV | -3.72 to 3.50 | -4.72 to 2.53 | -2.57 to 4.65 | missed |
| comparator_upper_offset_budget (own) | 3.0 to 6.0 mV | -1.84 to 10.32 | -1.17 to 10.49 | -2.46 to 10.30 | missed |
| comparator_lower_offset_budget (own) | -6.0 to -3.0 mV | -10.87 to 1.15 | -11.16 to 0.66 | -10.72 to 1.58 | missed |
| window_offset_safe (own) | at most 0.5 % | 0.380 | no figure | 0.452 | missed at slow_cold |
| window_offset_rises (own) | at least 0 % | 0.075 | no figure | 0.136 | missed at slow_cold |
| model_agreement, logic and flow rows | | | | | not built yet |

The loop and local loop margins are the worst of 1 and 5 pF. The psrr
bench also prints the rejection at 100 kHz and 1 MHz. ready_safe_enabled
ramps VDDA to 3.0 V with PD held low and the clock running, and in the same
run READY rose at VDDA 2.886, 2.853 and 2.964 V on the 50 us ramp (tt,
slow_cold, fast_hot) and only once VDDA had arrived on the faster ramps.
The ready_safe figure at fast_hot comes from the 50 us ramp, where READY
rises while VREF dips as the amplifier's mirror degeneration is switched
back in after the wake-up floor, and the window holds WIN through the dip.
The window rows at slow_cold have no figure because the vid_sweep bench's
forced-VREF sweep stops on a timestep too small there (review R28). The
attempts at the open rows are in doc/design_notes.rst, the crossings of the
specification's ranges in doc/crossings.rst and the wake-up across mismatch
at slow_cold and fast_hot in doc/wake_mismatch.rst.

The drawn core alone is signed off by `signoff run signoff/core.toml`
(DRC, LVS, extraction and the VBE-difference row), which passed in the same
run with an area of 14453 um2. Its layout is in doc/bgr_core_layout.png.

### CPU time

The same run printed each bench's CPU time. The largest are wake (28 runs,
1744 CPU-s), ramp (9 runs, 1189), window_offset (90 runs, 537), trim (99
runs, 477) and supply_step (328); wake_settled took 229 CPU-s for its four
runs. The whole run is within the 150 CPU-minute budget. The run on commit
a89c190 took 201.6 CPU-minutes with the Sparse solver, and on the present
cells Sparse took about four times as long as KLU on a clocked deck
(design notes, solver time after the power-down holds).

## Use

```
make sim                          # whole macro at CORNER, VDD, TEMP (tt, 3.3, 27)
make sim CORNER=slow_cold VDD=3.0 TEMP=-40
make test                         # tcltest suites, then signoff run, then signoff/pending
```

`make trim`, `make tc` and `make wake` run the production trim, the box drift
and the supply ramps at every corner; `signoff sim signoff/incurveref.toml
wake_settled --corner CORNER --at code=CODE` runs the wake-up from the power-down
operating point. `make wake-mismatch` runs the wake-up
over 10 mismatch samples at slow_cold and fast_hot, outside CI, and
doc/wake_mismatch.rst records its last run. `make schematics` types the leaf-cell
schematics out again after a device list in `cells/` has changed.
`make layout` draws bgr_core, runs the kit's DRC through signoff and our own
latch-up (LU.b) and wide-metal spacing checks; `make pex` matches and
extracts it and writes the netlist that the rows simulate. `make model` is
not built yet and fails with a message. `make sim` prints its CPU time
(94 s at slow_cold and -40 C in the CI run above). At slow_cold it exits
2, because signoff sim also judges function_typical, a tt-only row, there
(listed in signoff/pending).

## Files

| path | holds |
|---|---|
| cells/NAME.cir | device list of each leaf cell, with the reason for every size |
| cells/NAME.sch | xschem schematic typed out from the device list by scripts/typeout_sch.tcl |
| netlist/incurveref.spice | top level, written by hand |
| netlist/sequencer_cosim.spice, netlist/sequencer_static.spice | the sequencer in Icarus for transients, and held settled for operating points and AC runs |
| rtl/sequencer.sv, synth/synth.tcl | sequencer and its synthesis onto sg13g2_stdcell |
| benches/ | ngspice decks and Tcl command benches, benches/blocks/ for single blocks |
| scripts/ | trim search, measurements, ngspice output reader, schematic and netlist generators |
| tests/ | tcltest suites, tests/cases/ for inputs written here |
| layout/ | Magic script that draws bgr_core, GDS finishing and the layout plot |
| signoff/ | incurveref.toml, core.toml (the drawn core), the locked limits copy and the pending list |
| doc/ | design review and design notes |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. `make test` ends with its verdict, and only
  a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with `read_slang`,
  Icarus Verilog (the sequencer in clocked and operating-point runs), Magic
  and netgen (layout and extraction), Python with the klayout module
  (`PYTHON_EXE`), Tcl 8.6 with tcltest, GNU make.
- The IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).
