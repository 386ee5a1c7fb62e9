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

Every run was made by ``bash scripts/crossings.sh CORNER`` on commit
ba0c927, with bgr_core extracted and the other blocks from their
schematics. The script runs, for each corner::

    signoff sim signoff/core_crossings.toml dvbe --corner CORNER
    signoff sim signoff/crossings.toml trim --corner CORNER --samples 0
    signoff sim signoff/crossings.toml loop --corner CORNER
    signoff sim signoff/crossings.toml powerdown --corner CORNER
    signoff sim signoff/crossings.toml sim --corner CORNER
    signoff sim signoff/crossings.toml vid_sweep --corner CORNER

dvbe covers bgr_core alone; trim covers the core with the trim DAC (the
production trim is at 27 C and 3.3 V, so it sees only the models of the
crossing); loop covers the error amplifier and core_frame; powerdown and
sim cover the start-up, the window comparator, the level shifters and the
sequencer in the whole macro; vid_sweep gives the READY window edges.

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
     - 13, 1.2001 V
     - 17, 1.1995 V
     - 13, 1.2001 V
     - 11, 1.2008 V
     - 19, 1.1989 V
   * - loop phase margin, 1 and 5 pF (45 degrees)
     - 77.9, 67.2
     - 69.9, 54.9
     - 75.0, 62.2
     - 73.1, 60.3
     - no operating point
   * - loop gain margin, 1 and 5 pF (10 dB)
     - 17.1, 14.8
     - 14.0, 11.9
     - 16.3, 14.1
     - 14.8, 12.6
     - no operating point
   * - power-down supply current (0.5 uA)
     - 0.0017 uA
     - 0.018 uA
     - 0.0057 uA
     - 0.0012 uA
     - 0.022 uA
   * - VREF at code 16 (1.1625 to 1.2375 V)
     - 1.2065 V
     - 1.1967 V
     - 1.2119 V
     - 1.2107 V
     - 1.1887 V
   * - READY after PD release (8 us)
     - 5.25 us
     - 5.00 us
     - 5.85 us
     - 5.60 us
     - 4.80 us
   * - supply current (80 uA)
     - 30.5 uA
     - 53.4 uA
     - 43.7 uA
     - 37.0 uA
     - 44.0 uA
   * - window_offset_safe (0.5 %)
     - 0.640 %
     - 0.861 %
     - 0.866 %
     - 0.725 %
     - 0.856 %
   * - window_offset_rises (0 %)
     - -0.321 %
     - -0.246 %
     - -0.234 %
     - -0.386 %
     - -0.251 %

The whole macro starts, settles and raises READY at every crossing, and
every row that the crossings reach is met except the three below. signoff
sim also prints function_typical as missed at the crossings; that row
belongs to tt only.

* The READY window rows miss at every crossing by about as much as at the
  sign-off corners. They are open for the offset budget of review R15.
* At fast_slow_passives the loop bench found no operating point within its
  10 minutes, so the loop has no margin figure there. The whole macro at
  the same corner settles to 1.1887 V, so the point exists; the DC sweeps
  from the typical table did not reach it.
* At slow_cold_3v6 the vid_sweep bench gives Vid gains of 11.9 and 18.8 at
  codes 16 and 31 (2.25 at code 0, and 1.9 to 2.3 at every other crossing)
  with the load nodes at 2.8 to 3.1 V. That bench forces VB with the
  amplifier left out, and this looks like its forced point leaving the
  working state rather than the macro, which settles normally there; it
  has not been traced.

The last two are listed in signoff/pending under crossings_outside_ci.
The wake bench was run once before at ss, 125 C and 3.0 V (5.85 us, on the
cells of commit 0001a44).
