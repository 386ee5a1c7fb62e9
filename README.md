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

This is the first transistor version of the macro. Every block is built and
the whole macro works at the typical corner; corners, mismatch, the drawn core,
the real-number model and the logic flow are still open (see
`signoff/pending`).

## Block diagram

```
 VDDA ─────────────────────────────────────────────────────────┐
 PD ──[level_up]── PD_HV/PD_HVB ──> power-down switches          │
 TRIM[4:0] ──[level_up x5]── T/TB ──> trim_dac ── I_trim ──┐     │
                                                           v     │
 startup ── kick ──> PB, VREF      core_frame ──> bgr_core (Q1 x128, Q2 x16,
   ^  CORE_OK            cascodes, PTAT bias,      Q3 x4, Q3S x3, Q4 x4,
   └── SENSE (Q3S)       zero-TC feed of Q4        R1, R2, Rnl, loads, Ra, Rb)
                                                     │ LOAD1, LOAD2 │ VB
                                   error_amp <───────┘              │
                                   two-stage Miller ──> VREF ───────┘ (5 pF)
                                                     │
                       window_comp: |Vid| < Vwin, VREF off the rails,
                       CORE_OK, level-down ──> WIN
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

All figures below come from the schematic (leaf cells netlisted by xschem,
estimated wire loads, the sequencer as its synthesised netlist on the kit's
standard-cell transistors), from one `signoff run signoff/incurveref.toml` of
2026-12-25 on commit 43bd309. Since then the drift bench sweeps eight
temperatures instead of nine (the extremes of every sweep of that run are
among them), and the wake bench starts the clock 0.2 us instead of 1 us
before PD release. Limits are the specification's. The run took 102 minutes
on 8 cores.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical | 1.195 to 1.205 V at code 16 | 1.2004 | | | met |
| function_corners | 1.1625 to 1.2375 V at code 16 | 1.2004 | 1.2087 | 1.1951 | met |
| ready_rises | at most 8 us | 6.45 | 7.45 | 8.55 | missed at fast_hot |
| iq_active | at most 80 uA | 36.2 | | | met |
| vref_trimmed, 30 samples a corner | 1.197 to 1.203 V | 1.1989 to 1.2012 | 1.1987 to 1.2014 | 1.1989 to 1.2011 | met |
| vref_untrimmed_sigma, 30 samples | reported | 13.0 mV | | | reported |
| drift at 3.0 and 3.6 V | at most 25 ppm/C | 16.4, 17.3 | 14.0, 12.6 | 20.1, 21.0 | met |
| drift_typical (stretch) | at most 10 ppm/C | 16.4, 17.3 | | | missed |
| wake, three ramps | at most 8 us | 6.45 | 7.45 | 8.55 | missed at fast_hot |
| wake_typical (stretch) | at most 3 us | 6.45 | | | missed |
| ready_safe at 3.0 V, three ramps | at most 0.5 % | 0.0000 | 0.0001 | below the limit | met |
| ready_safe_mismatch, wake_mismatch, 10 samples | 0.5 %, 8 us | one sample ends with READY low | | | open |
| psrr at codes 0 and 31 | at least 50 dB | 55.6 at code 0, no operating point at code 31 | no operating point | no operating point | open |
| iq_powerdown | at most 0.5 uA | | | 0.022 | met |
| logic_leakage | reported | | | 0.85 uA | reported |
| loop_phase_margin at 1 and 5 pF | at least 45 degrees | 94.3, 99.3 | no operating point | no operating point | open |
| loop_gain_margin at 1 and 5 pF | at least 10 dB | 16.6, 12.6 | no operating point | no operating point | open |
| startup, 100 ns and 50 us ramps | 1.1625 to 1.2375 V | 1.2004 at 100 ns | within the limits | within the limits | met |
| model_agreement, logic and flow rows | | | | | not built yet |

## Use

```
make sim                          # whole macro at CORNER, VDD, TEMP (tt, 3.3, 27)
make sim CORNER=slow_cold VDD=3.0 TEMP=-40
make test                         # tcltest suites, then signoff run, then signoff/pending
```

`make trim`, `make tc` and `make wake` run the production trim, the box drift
and the supply ramps at every corner. `make schematics` types the leaf-cell
schematics out again after a device list in `cells/` has changed.
`make layout`, `make pex` and `make model` are not built yet and fail with a
message.

## Files

| path | holds |
|---|---|
| cells/NAME.cir | device list of each leaf cell, with the reason for every size |
| cells/NAME.sch | xschem schematic typed out from the device list by scripts/typeout_sch.tcl |
| netlist/incurveref.spice | top level, written by hand |
| rtl/sequencer.sv, synth/synth.tcl | sequencer and its synthesis onto sg13g2_stdcell |
| benches/ | ngspice decks and Tcl command benches, benches/blocks/ for single blocks |
| scripts/ | trim search, measurements, ngspice output reader, schematic and netlist generators |
| tests/ | tcltest suites, tests/cases/ for inputs written here |
| signoff/ | incurveref.toml, the locked limits copy and the pending list |
| doc/ | design review and design notes |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. `make test` ends with its verdict, and only
  a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with `read_slang`,
  Tcl 8.6 with tcltest, GNU make.
- The IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).
