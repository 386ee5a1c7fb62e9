Crossings of the specification's ranges
=======================================

CI signs the macro off at the three corners of the specification (tt,
slow_cold and fast_hot). Each of those ties the process to one end of the
supply and temperature ranges, so we also ran each block's shortest bench
once at five crossings of the ranges, outside CI. The crossing corners are
in signoff/crossings.toml and signoff/core_crossings.toml, which include
the sign-off configurations and add only corners.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors and capacitors
     - npn
     - VDDA
     - temperature
     - VDD_CORE
   * - slow_cold_3v6
     - ss
     - wcs
     - wcs
     - 3.6 V
     - -40 C
     - 1.08 V
   * - fast_hot_3v0
     - ff
     - bcs
     - bcs
     - 3.0 V
     - 125 C
     - 1.32 V
   * - slow_hot_3v0
     - ss
     - wcs
     - wcs
     - 3.0 V
     - 125 C
     - 1.08 V
   * - slow_fast_passives
     - ss
     - bcs
     - wcs
     - 3.0 V
     - -40 C
     - 1.08 V
   * - fast_slow_passives
     - ff
     - wcs
     - bcs
     - 3.6 V
     - 125 C
     - 1.32 V

Every run was made by ``bash scripts/crossings.sh CORNER``, one corner a
process and the five at once, on commit a89c190 (after reviews R24 to R26),
with bgr_core extracted and the other blocks from their schematics. The
script runs, for each corner::

    signoff sim signoff/core_crossings.toml dvbe --corner CORNER
    signoff sim signoff/crossings.toml trim --corner CORNER --samples 0
    signoff sim signoff/crossings.toml loop --corner CORNER
    signoff sim signoff/crossings.toml powerdown --corner CORNER
    signoff sim signoff/crossings.toml sim --corner CORNER
    signoff sim signoff/crossings.toml vid_sweep --corner CORNER
    signoff sim signoff/crossings.toml core_late --corner CORNER
    signoff sim signoff/crossings.toml gate_high --corner CORNER

dvbe covers bgr_core alone; trim covers the core with the trim DAC (the
production trim is at 27 C and 3.3 V, so it sees only the models of the
crossing); loop covers the error amplifier and core_frame; powerdown and
sim cover the start-up, the window comparator, the level shifters and the
sequencer in the whole macro; vid_sweep gives the READY window edges;
core_late covers core_sense and the level shifters with VDD_CORE absent,
and gate_high the window comparator's check on the amplifier gate.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - slow_cold_3v6
     - fast_hot_3v0
     - slow_hot_3v0
     - slow_fast_passives
     - fast_slow_passives
   * - dvbe against the kit's 8:1 pair (within 0.2 %)
     - -0.015 %
     - -0.013 %
     - -0.021 %
     - -0.017 %
     - -0.011 %
   * - trim code and trimmed VREF (1.197 to 1.203 V)
     - 13, 1.1999 V
     - 17, 1.1994 V
     - 13, 1.1999 V
     - 11, 1.2004 V
     - 19, 1.1989 V
   * - loop phase margin, 1 and 5 pF (45 degrees)
     - 74.2, 69.7
     - 69.5, 62.7
     - 74.0, 68.6
     - 70.2, 64.6
     - 73.7, 67.9
   * - loop gain margin, 1 and 5 pF (10 dB)
     - 17.7, 14.9
     - 16.4, 13.1
     - 18.7, 15.3
     - 15.8, 13.1
     - 18.2, 14.9
   * - power-down supply current (0.5 uA)
     - 0.0017 uA
     - 0.021 uA
     - 0.0058 uA
     - 0.0012 uA
     - 0.026 uA
   * - VREF at code 16 (1.1625 to 1.2375 V)
     - 1.2067 V
     - 1.1961 V
     - 1.2113 V
     - 1.2101 V
     - 1.1888 V
   * - READY after PD release (8 us)
     - 5.75 us
     - 4.80 us
     - 5.70 us
     - 6.05 us
     - 4.85 us
   * - supply current (80 uA)
     - 31.6 uA
     - 55.4 uA
     - 45.4 uA
     - 38.2 uA
     - 45.7 uA
   * - Vid gain at codes 0, 16 and 31
     - 2.23, 1.99, 1.81
     - 2.27, 2.05, 1.88
     - 2.26, 2.05, 1.88
     - no figure
     - 2.28, 2.06, 1.90
   * - window_offset_safe (0.5 %, with the 2.5 mV allocation)
     - 0.330 %
     - 0.459 %
     - 0.467 %
     - no figure
     - 0.454 %
   * - window_offset_rises (0 %, with the 2.5 mV allocation)
     - 0.035 %
     - 0.141 %
     - 0.148 %
     - no figure
     - 0.137 %
   * - VDDA current with VDD_CORE absent (0.5 uA)
     - 0.0016 uA
     - 0.019 uA
     - 0.0058 uA
     - 0.0012 uA
     - 0.023 uA
   * - highest READY around VDD_CORE's rise (0.1 V)
     - 11.4 mV
     - 8.2 mV
     - 9.6 mV
     - 11.4 mV
     - 8.2 mV
   * - READY drop with A1 pulled to VDDA (1000 ns)
     - 134.0 ns
     - 87.9 ns
     - 78.7 ns
     - 114.7 ns
     - 142.1 ns

The whole macro starts, settles and raises READY at every crossing, and
core_sense holds the macro in power-down with VDD_CORE absent at each of
them. Every row that the crossings reach is met, with two exceptions. The
window rows count the offset budget as its allocations, which the offset
rows at the sign-off corners miss (review R31). And at slow_fast_passives
(3.0 V, -40 C), as at slow_cold, the vid_sweep bench settles codes 16 and 31
on a wrong zero crossing of Vid (1.1529 V for code 16 against 1.1749 V
for code 0) and refuses them, so the window rows have no figure there
(review R28). At slow_cold_3v6, the same models and temperature at 3.6 V,
the bench works. signoff sim also prints function_typical as missed at the
crossings; that row belongs to tt only, so those runs exit 1.

The run before, on commit e10e85e (before the amplifier's seventh window
attempt and reviews R24 to R26), met the same rows except the window rows,
which then took typed offsets and missed by 0.725 to 0.866 % and -0.386 to
-0.234 %.
