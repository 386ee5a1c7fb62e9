Wake-up across mismatch
=======================

The wake bench ramps VDDA to 3.0 V in 1 us with PD high, releases PD 1 us
after the ramp and runs on for 9 us, with 5 pF on VREF, code 16 and the
sequencer in Icarus. The wake-up time (wake_us) runs from PD release to
VREF within 0.1 % of its final value with READY high. The specification's
limit is 8 us on every sample, and we aim at 6.5 us. The locked
wake_mismatch row takes its 10 samples at tt only, so the slow and fast
corners are run here as a make target, outside CI.

Run
---

The cells are those of commit e5535c7 (branch h-window, whose later
commits change documents and the pending list only). ``make wake-mismatch`` ran on that commit,
that is ``signoff sim signoff/incurveref.toml wake --corner CORNER
--samples 10 --at vdd=3.0 --at ramp=1u`` for slow_cold and then fast_hot,
with the seeds that signoff gives each sample. It ran one simulation at a
time and took 3270 CPU-s in 55 minutes. The target exits 2, because a
slow_cold sample failed.

The fast_hot run empties the bench's folder, so the figures of slow_cold
samples 8 to 10 were lost with it. The slow_cold corner was therefore run
again alone with the same command and ``--out
build/signoff/wake_mismatch_slow_cold``. It took 2406 CPU-s in 40
minutes, and every figure it shares with the first run (the nominal run
and samples 1 to 7) came out the same to the printed digit.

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
     - 5.75
     - 0.0102
     - 2.65
     - 5.28
     - 4.06
   * - 1
     - failed: READY low at the end
     -
     -
     -
     -
   * - 2
     - 5.95
     - 0.0070
     - 2.73
     - 5.39
     - 4.29
   * - 3
     - 6.80
     - 0.0003
     - 2.66
     - 5.28
     - 5.14
   * - 4
     - 5.50
     - 0.0270
     - 2.58
     - 5.19
     - 3.84
   * - 5
     - 5.75
     - 0.0138
     - 2.64
     - 5.31
     - 4.09
   * - 6
     - 5.80
     - 0.0087
     - 2.66
     - 5.26
     - 4.12
   * - 7
     - 7.55
     - 0.0001
     - 2.61
     - 5.24
     - 5.88
   * - 8
     - 7.25
     - 0.0001
     - 2.28
     - 4.93
     - 5.56
   * - 9
     - 6.90
     - 0.0002
     - 2.66
     - 5.26
     - 5.25
   * - 10
     - 5.65
     - 0.0095
     - 2.57
     - 5.17
     - 3.98

.. list-table:: fast_hot, 3.0 V, 1 us ramp
   :header-rows: 1

   * - sample
     - wake-up, us
     - READY error, %
     - kick, us
     - settled, us
     - WIN, us
   * - none
     - 4.60
     - 0.0939
     - 0.99
     - 4.60
     - 2.94
   * - 1
     - 7.15
     - 0.0000
     - 0.99
     - 4.61
     - 5.49
   * - 2
     - 4.65
     - 0.0777
     - 1.00
     - 4.63
     - 2.97
   * - 3
     - 4.59
     - 0.1350
     - 0.99
     - 4.59
     - 2.87
   * - 4
     - 4.61
     - 0.2720
     - 0.98
     - 4.61
     - 2.79
   * - 5
     - 4.66
     - 0.1039
     - 0.98
     - 4.66
     - 3.00
   * - 6
     - 4.60
     - 0.0920
     - 1.00
     - 4.59
     - 2.95
   * - 7
     - 4.60
     - 0.0837
     - 0.99
     - 4.58
     - 2.90
   * - 8
     - 4.70
     - 0.0151
     - 0.99
     - 4.55
     - 3.00
   * - 9
     - 4.63
     - 0.1689
     - 0.99
     - 4.63
     - 2.86
   * - 10
     - 4.62
     - 0.2259
     - 1.01
     - 4.62
     - 2.84

Every fast_hot sample meets the 8 us limit, the worst being sample 1 at
7.15 us, and the READY error stays at or below 0.27 %. Five fast_hot
samples (3, 4, 5, 9 and 10) have WIN before VREF is within 0.1 %, so their
wake-up equals their settling time and they show the largest READY errors
(0.10 to 0.27 %).

At slow_cold nine samples meet the limit, the worst being sample 7 at
7.55 us. Samples 3, 7, 8 and 9 at slow_cold and sample 1 at fast_hot are
over the 6.5 us aim. In each of them the time goes into WIN, which comes
1.1 to 2.6 us later than without mismatch, not into the kick or the
settling.

Slow_cold sample 1 fails. VREF settles at 1.2074 V (1.2060 V without
mismatch), but WIN never comes after PD release, so READY stays low to the
end of the run, 9 us after the release. The window rejects this sample's
own settled point, which is the offset budget of the READY window
(design notes, attempts at the READY window budget) showing on a
single sample.

In every run WIN rises for about 0.1 us early in the supply ramp (from
0.16 to 0.28 us at slow_cold and from 0.09 to 0.17 us at fast_hot), while
VDDA is still below 0.9 V. PD is high then and holds the sequencer in
reset, so READY stays low.
