Wake-up across mismatch
=======================

The wake bench ramps VDDA to 3.0 V in 1 us with PD high, releases PD 1 us
after the ramp and runs on until 2 us after READY rises (9 us after the
release if it never does), with 5 pF on VREF, code 16 and the sequencer in
Icarus. The wake-up time (wake_us) runs from PD release to VREF within
0.1 % of its final value with READY high. The specification's limit is
8 us on every sample, and we aim at 6.5 us. The locked wake_mismatch row
takes its 10 samples at tt only, so the slow and fast corners are run here
as a make target, outside CI.

Run
---

The cells are those of commit a89c190, after reviews R24 to R26. The run
used the commands of ``make wake-mismatch`` with three simulations at a
time, that is::

    signoff sim signoff/incurveref.toml wake --corner CORNER --samples 10 \
        --at vdd=3.0 --at ramp=1u -j 3 --out build/wake_mismatch/CORNER

for slow_cold and then fast_hot, with the seeds that signoff gives each
sample. The rows of the tables below were typed out from each sample's
post.log by ``python3 scripts/wake_mismatch_table.py
build/wake_mismatch/CORNER CORNER``.

Results
-------

The columns are the figures of benches/wake_post.tcl: READY error is the
worst VREF error while READY is high, and the kick, settle and WIN times
run from PD release to the start-up kick's release, to VREF within 0.1 %
and to WIN high for good.

.. list-table:: slow_cold, 3.0 V, 1 us ramp
   :header-rows: 1

   * - sample
     - wake-up, us
     - READY error, %
     - kick, us
     - settled, us
     - WIN, us
   * - none
     - 6.05
     - 0.0028
     - 2.66
     - 5.29
     - 4.35
   * - 1
     - failed: READY low at the end
     -
     -
     -
     -
   * - 2
     - 7.60
     - 0.0001
     - 2.74
     - 5.41
     - 5.93
   * - 3
     - 6.05
     - 0.0026
     - 2.66
     - 5.29
     - 4.40
   * - 4
     - 5.75
     - 0.0081
     - 2.58
     - 5.20
     - 4.08
   * - 5
     - 6.00
     - 0.0050
     - 2.65
     - 5.31
     - 4.32
   * - 6
     - 7.60
     - 0.0001
     - 2.66
     - 5.26
     - 5.91
   * - 7
     - 7.55
     - 0.0001
     - 2.62
     - 5.25
     - 5.89
   * - 8
     - 7.30
     - 0.0001
     - 2.29
     - 4.99
     - 5.64
   * - 9
     - 6.95
     - 0.0002
     - 2.67
     - 5.27
     - 5.25
   * - 10
     - 5.75
     - 0.0062
     - 2.58
     - 5.17
     - 4.05

.. list-table:: fast_hot, 3.0 V, 1 us ramp
   :header-rows: 1

   * - sample
     - wake-up, us
     - READY error, %
     - kick, us
     - settled, us
     - WIN, us
   * - none
     - 4.80
     - 0.0163
     - 0.99
     - 4.60
     - 3.10
   * - 1
     - 7.30
     - 0.0000
     - 0.99
     - 4.61
     - 5.63
   * - 2
     - 4.80
     - 0.0164
     - 1.00
     - 4.63
     - 3.14
   * - 3
     - 4.70
     - 0.0268
     - 0.99
     - 4.59
     - 3.03
   * - 4
     - 4.62
     - 0.1111
     - 0.99
     - 4.62
     - 2.94
   * - 5
     - 4.85
     - 0.0156
     - 0.98
     - 4.66
     - 3.18
   * - 6
     - 4.80
     - 0.0117
     - 1.00
     - 4.60
     - 3.12
   * - 7
     - 4.75
     - 0.0151
     - 0.99
     - 4.59
     - 3.06
   * - 8
     - 4.85
     - 0.0132
     - 0.99
     - 4.55
     - 3.17
   * - 9
     - 4.70
     - 0.0514
     - 0.99
     - 4.63
     - 3.03
   * - 10
     - 4.70
     - 0.0442
     - 1.01
     - 4.63
     - 3.00

Every fast_hot sample meets the 8 us limit, the worst being sample 1 at
7.30 us, and the READY error stays at or below 0.111 %. At slow_cold nine
samples meet the limit, the worst being samples 2 and 6 at 7.60 us, and on
sample 1 READY never rises: VREF settles, but the settled Vid of that sample
lies outside its window's assert edges, which is the open offset budget of
the READY window (review R31). Samples 2, 6, 7, 8 and 9 at slow_cold and
sample 1 at fast_hot are over the 6.5 us aim. In each of them the time goes
into WIN, which comes 0.9 to 2.5 us later than without mismatch, not into
the kick or the settling.

The run before, on the cells of commit e5535c7 (before the gate check of
reviews R25 and R26), gave the same picture: slow_cold sample 1 without
READY, the worst other sample 7.55 us, and fast_hot within 7.15 us.
