# incurveref

incurveref is a hard-macro bandgap reference on IHP SG13G2 for the column
ADCs of an image sensor. It delivers a trimmed, curvature-corrected 1.200 V at
VREF from a 3.0 to 3.6 V analog supply over -40 to 125 C, and raises READY on
the 1.2 V core supply once VREF has settled after PD is released. The core is
a Brokaw cell of npn13G2 at an 8:1 emitter ratio with rppd resistors. A third
and a fourth npn, one carrying a PTAT current and one a near-zero-TC current,
give a VBE difference that follows T ln(T/T0), and that difference, turned
into a current through Rnl, is injected into the top of R1 to cancel the
nonlinear part of VBE.

Every block is built at transistor level and bgr_core is drawn (npn array in
common centroid, rppd network interdigitated, dummies around both), so every
row simulates the extracted core. While VDD_CORE is absent, core_sense holds
every level shifter at PD, so the supplies may come up in either order.
READY also waits until the follower's gate sits clear of VDDA, which holds
it low below VDDA 2.71 to 2.78 V (DC sweeps at the three corners), also
when PD is low while the supply ramps.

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
                       VDDA, CORE_OK, level-down ──> WIN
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
199f557 with an empty HOME, configuration signoff/incurveref.toml, with
bgr_core extracted (build/extracted/bgr_core_sim.spice) and every other
block from its schematic. Limits are the specification's. The run ended
with SIGNOFF OPEN (everything that failed is on the pending list) and exit
status 0, in 33 minutes on 8 cores and 145.5 CPU-minutes; it prints each
bench's CPU time and longest run (the longest is the pd_pulse bench at slow_cold, 372 CPU-s). That is close to the 150 CPU-minute budget; the run on
521d9ba, before the last amplifier change, took 109.1.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical | 1.195 to 1.205 V at code 16 | 1.2011 | | | met |
| function_corners | 1.1625 to 1.2375 V at code 16 | 1.2011 | 1.2060 | 1.1965 | met |
| ready_rises | at most 8 us | 4.85 | 5.75 | 4.30 | met |
| iq_active | at most 80 uA | 39.5 | | | met |
| vref_trimmed, 30 samples a corner | 1.197 to 1.203 V | 1.1987 to 1.2010 | 1.1987 to 1.2013 | 1.1985 to 1.2013 | met |
| drift at 3.0 and 3.6 V | at most 25 ppm/C | 6.4, 5.7 | 13.8, 11.5 | 6.6, 8.6 | met |
| drift_typical (stretch) | at most 10 ppm/C | 6.4, 5.7 | | | met |
| wake, three ramps | at most 8 us | 4.85 | 5.75 | 4.50 | met |
| wake_typical (stretch) | at most 3 us | 4.85 | | | missed |
| ready_safe at 3.0 V, three ramps | at most 0.5 % | 0.002 | 0.023 | 0.097 | met |
| ready_safe_mismatch, 10 samples | at most 0.5 % | 0.0004 | | | met |
| wake_mismatch, 10 samples | at most 8 us | 6.70 | | | met |
| psrr, codes 0, 16 and 31 | at least 50 dB | 59.1 | 61.4 | 58.6 | met |
| iq_powerdown | at most 0.5 uA | | | 0.023 | met |
| logic_leakage | reported | | | 0.85 uA | reported |
| loop_phase_margin, 1 and 5 pF | at least 45 degrees | 66.2 | 69.5 | 61.7 | met |
| loop_gain_margin, 1 and 5 pF | at least 10 dB | 13.9 | 15.0 | 12.6 | met |
| startup, 100 ns and 50 us ramps | 1.1625 to 1.2375 V | 1.2011 | 1.2060 | 1.1965 | met |
| trim_transient_agreement (own) | within 0.1 mV | -0.001 | 0.0 | 0.0 | met |
| local_loop_phase_margin (own) | at least 45 degrees | 79.9 | 82.4 | 78.7 | met |
| local_loop_gain_margin (own) | at least 10 dB | 11.1 | 10.5 | 11.5 | met |
| pd_pulse_drop (own) | at most 50 ns | 2.4 | 3.0 | 1.8 | met |
| pd_pulse_rewake (own) | 1.6 to 8 us | 4.39 | 5.64 | 4.14 | met |
| dead_core_ready (own) | READY within 0.1 V of 0 | 0 | 0 | 0 | met |
| vdda_absent_ready (own) | READY within 0.1 V of 0 | 0 | 0 | 0 | met |
| supply_step_ready_safe (own) | at most 0.5 % | 0.43 | 0.48 | 0.37 | met |
| window_offset_safe (own) | at most 0.5 % | 0.61 | 0.53 | 0.68 | missed |
| window_offset_rises (own) | at least 0 % | -0.15 | -0.21 | -0.08 | missed |
| model_agreement, logic and flow rows | | | | | not built yet |

The loop and local loop margins are the worst of 1 and 5 pF. The psrr
bench also prints the rejection at 100 kHz and 1 MHz (45.7 dB and 32.6 dB
at tt, code 16). The specification's crossings (slow and cold at 3.6 V,
fast and hot at 3.0 V, passives against transistors) were run once outside
CI on commit e10e85e, before the last change to the amplifier, and
doc/crossings.rst gives every command and figure.
The attempts at the open rows are in doc/design_notes.rst.

The drawn core alone is signed off by `signoff run signoff/core.toml`
(DRC, LVS, extraction and the VBE-difference row), which passed in the same
run with an area of 14453 um2. Its layout is in doc/bgr_core_layout.png.

## Use

```
make sim                          # whole macro at CORNER, VDD, TEMP (tt, 3.3, 27)
make sim CORNER=slow_cold VDD=3.0 TEMP=-40
make test                         # tcltest suites, then signoff run, then signoff/pending
```

`make trim`, `make tc` and `make wake` run the production trim, the box drift
and the supply ramps at every corner. `make schematics` types the leaf-cell
schematics out again after a device list in `cells/` has changed.
`make layout` draws bgr_core, runs the kit's DRC through signoff and our own
latch-up (LU.b) and wide-metal spacing checks; `make pex` matches and
extracts it and writes the netlist that the rows simulate. `make model` is
not built yet and fails with a message. `make sim` prints its CPU time
(64 s at tt on commit cbe4a80, 231 s at slow_cold and -40 C in the CI
run above). At slow_cold it exits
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
