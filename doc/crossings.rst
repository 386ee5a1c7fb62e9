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

Every run was made by ``bash scripts/crossings.sh CORNER ...`` on commit
e10e85e (the follower amplifier), with bgr_core extracted and the other blocks from their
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
     - 13, 1.2003 V
     - 17, 1.2001 V
     - 13, 1.2003 V
     - 11, 1.2008 V
     - 19, 1.1997 V
   * - loop phase margin, 1 and 5 pF (45 degrees)
     - 80.3, 75.7
     - 77.1, 69.9
     - 80.0, 74.4
     - 77.6, 71.8
     - 79.9, 74.0
   * - loop gain margin, 1 and 5 pF (10 dB)
     - 18.4, 16.0
     - 17.3, 14.4
     - 19.3, 16.5
     - 16.7, 14.3
     - 18.7, 16.0
   * - power-down supply current (0.5 uA)
     - 0.0016 uA
     - 0.018 uA
     - 0.0054 uA
     - 0.0011 uA
     - 0.022 uA
   * - VREF at code 16 (1.1625 to 1.2375 V)
     - 1.2075 V
     - 1.1966 V
     - 1.2114 V
     - 1.2099 V
     - 1.1902 V
   * - READY after PD release (8 us)
     - 5.30 us
     - 4.50 us
     - 5.35 us
     - 5.05 us
     - 4.35 us
   * - supply current (80 uA)
     - 30.6 uA
     - 53.4 uA
     - 43.6 uA
     - 36.9 uA
     - 44.1 uA
   * - Vid gain at codes 0, 16 and 31
     - 2.23, 1.99, 1.81
     - 2.27, 2.05, 1.88
     - 2.26, 2.05, 1.88
     - 2.23, 2.07, 1.89
     - 2.28, 2.06, 1.90
   * - window_offset_safe (0.5 %)
     - 0.750 %
     - 0.861 %
     - 0.866 %
     - 0.725 %
     - 0.856 %
   * - window_offset_rises (0 %)
     - -0.380 %
     - -0.246 %
     - -0.234 %
     - -0.386 %
     - -0.251 %

The whole macro starts, settles and raises READY at every crossing, and
every row that the crossings reach is met except the two READY window rows,
which miss by about as much as at the sign-off corners and are open for the
offset budget of review R15. signoff sim also prints function_typical as
missed at the crossings; that row belongs to tt only.

The run before, on commit ba0c927 with the two-stage Miller amplifier, had
two more misses. The loop bench found no operating point at
fast_slow_passives within its 10 minutes, and at slow_cold_3v6 vid_sweep
gave Vid gains of 11.9 and 18.8 at codes 16 and 31 with the load nodes at
2.8 to 3.1 V. With the follower amplifier and the DC decks that hold the
sequencer settled, the loop converges there (74.0 degrees, 16.0 dB into
5 pF), and the same vid_sweep deck gives gains of 1.99 and 1.81 with the
load nodes at 2.81 V. The cause of the vid_sweep anomaly was not traced; the
deck leaves the amplifier out, so it did not come from the amplifier
change.
