Design notes
============

These notes keep the failures met while the first cut of the macro was
built, each with its cause and its fix, and every recorded attempt at a limit
that is still missed. Runs named "analog bench" were made outside the
repository on the five analog cells (bgr_core, core_frame, trim_dac,
error_amp, startup) with PD and the trim levels driven by ideal sources, at
tt, code 16, 3.3 V, with a 5 pF load; they are design runs, not CI rows.

Curvature correction
--------------------

The correction current (VBE(Q3) - VBE(Q4)) / Rnl enters R1's top node. Q3
shares base and emitter with Q2, so VBE(Q3) is VBE(Q2), and Q4 is fed with
VB / R4 (near zero TC) at the density Q3 has at 27 C. Q4's emitter is held
by a flipped follower (XMF), because a plain diode-fed Q4 would put about
26 kOhm in series with Rnl.

Adding the correction moves the zero-TC base voltage down, so R1 was
shortened from 151 um to 124 um of rppd once Rnl was in. VB then sits at
0.980 V and VREF at 1.2004 V with the divider unchanged.

Sweeps of VREF over 13 temperatures from -40 to 125 C, each point a 8 us
transient settled from power-down (analog bench):

.. list-table::
   :header-rows: 1

   * - version
     - box, -40 to 110 C
     - slope
     - bow after the best straight line
   * - first order, Rnl open, R1 151 um
     - 2.13 mV
     - +3.3 uV/C
     - 2.23 mV, concave
   * - corrected, Rnl 50 um (12.9 kOhm), R1 124 um
     - 3.37 mV
     - -19.8 uV/C
     - 1.52 mV, convex

The bow shrinks from 2.23 mV to 1.52 mV and changes sign, so the correction
is somewhat too strong, and the corrected box is dominated by a slope that
R1 has not yet been retuned for. Between 110 and 125 C VREF rises by another
1.2 mV, which is not curvature and has not been traced yet. Over the whole
range the corrected box is 3.37 mV, about 17 ppm/C at 1.2 V. The same design
with Rnl open and R1 at 124 um does not start at -40 to -10 C within 8 us and
falls by 36 mV from 20 to 125 C, which shows how much of the slope the
correction carries.

Attempts at the drift rows
~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Rnl 50 um, R1 124 um: box 3.37 mV over -40 to 125 C at tt (analog bench),
   about 17 ppm/C, with a convex bow.
2. Rnl 65 um, R1 125.5 um, to weaken the correction and add slope: box
   9.8 mV (1.2108 V at -40 C, 1.2010 V at 110 C), because the weaker
   correction also removed part of the positive slope. The first version was
   kept.
3. Retune of R1, Rnl and the divider together, from the drift bench
   (``signoff sim signoff/incurveref.toml drift --corner X``, DC sweeps of
   temperature at the code trimmed at 27 C). Rnl alone moves the slope far
   more than the bow, because the correction current also carries a large
   linear term. With the divider fixed (Ra 86 um) the best of 30 pairs of
   R1 and Rnl was 10.4 ppm/C at tt (R1 134 um, Rnl 62 um), but it trimmed to
   code 3, which leaves no room for the corners. A cubic fit of each sweep
   showed the bow still convex by 1.8 to 2.4 mV in every pair, so the
   correction was too strong by about a factor of two. The bow falls to
   about 0.5 mV at R1/Rnl near 1.1, the slope this leaves is taken up by a
   lower divider gain (Ra 65.5 um, G 1.17, zero-TC VB near 1.03 V), and R1
   at 140 um brings the trim back to the centre.

.. list-table:: Drift after trim, 3.0 and 3.6 V (drift bench)
   :header-rows: 1

   * - R1, Rnl, Ra (um)
     - corner
     - code
     - ppm/C
   * - 124, 50, 86
     - tt
     - 16
     - 15.8, 16.6
   * - 134, 62, 86
     - tt
     - 3
     - 10.4, 10.9
   * - 134, 122, 73
     - tt
     - 16
     - 50.7, 51.8
   * - 140, 127.5, 65.5
     - tt
     - 16
     - 6.1, 5.5
   * - 140, 127.5, 65.5
     - slow_cold
     - 13
     - 11.8, 10.2
   * - 140, 127.5, 65.5
     - fast_hot
     - 18
     - 5.0, 6.0

The last version is the one in cells/bgr_core.cir. The first-order estimate
of R1/Rnl near 3 assumed that Q4's feed has no temperature coefficient; the
factor of two between that estimate and the sweeps has not been traced to a
single device. The rise of about 1 mV between 110 and 125 C is still there
and is most of the 6 ppm/C left at tt.

The table above was taken on the schematic core. On the extracted core with
the follower amplifier (drift bench, signoff sim on commit e10e85e) the
figures are 5.7 and 5.2 ppm/C at tt, 15.3 and 12.3 at slow_cold and 5.6 and
8.4 at fast_hot, at 3.0 and 3.6 V. With the amplifier of the seventh
window attempt (whole CI run on commit 386a968) they are 6.4 and 5.7, 13.8
and 11.5, and 6.6 and 8.6 ppm/C. The worst corner misses the aim of
12 ppm/C that would leave room for the 10 ppm/C stretch at every corner,
though every drift row is met. At slow_cold the two supplies differ by
3 ppm/C, which points at headroom at 3.0 V and -40 C rather than at the
curvature; this has not been traced, and the retune that the aim needs
would also redraw the core.

Failures met on the way
-----------------------

Self-heating at zero current
    The npn13G2 model with self-heating on stopped with "temperature limiting
    function received NaN" at zero collector current. At the currents of this
    macro the temperature rise is far below 0.1 K, so every npn instance sets
    selft=0, which the schematic carries in its own format string.

Zero-current state with the kick released at -40 C
    The release sink was a copy of the bias diode current alone, so once the
    kick had been released and the loop collapsed, the sink was zero too and
    OKN floated, leaving VREF at 0.66 V with no collector current. A fixed
    floor of about 0.2 uA (four long NMOS in series) now keeps OKN low while
    the core is dead, so the kick always comes back.

Second stable state with the kick on
    With a fixed 1.8 uA sink the Q3S copy could never win, the kick stayed on
    and held VB at 1.28 V. The sink is now 0.2 of the bias diode current
    (which includes the kick current) plus the fixed floor, and the Q3S copy
    is doubled.

Loop oscillation during the kick
    At -40 C the floor current raised the input pair transconductance and
    the loop oscillated between 1.08 and 1.41 V, so the release never came.
    The input pair got 100 kOhm of source degeneration, which caps the
    transconductance near 10 uS whatever the tail current, and the Miller
    capacitor went to 2.4 pF.

Slow climb after release
    With a 1 uA kick into VREF the core sat at VREF near 0.45 V for 1.5 us,
    where Vid is too small for the degenerated pair. The kick source was
    raised to about 6 uA, so VREF reaches the conducting range through the
    divider within the kick.

Operating point of the whole macro
    The operating point of the whole macro failed at most codes and corners,
    although the analog cells alone converged. The transistor flip-flops of
    the sequencer have no DC state, so every operating point now uses the
    sequencer in Icarus (d_cosim), starts from the node table of
    benches/op_hints_tt.txt, and reaches the corner by DC sweeps of the
    supply and then the temperature, each point starting from its
    neighbour. A point off the working state fails the bench. The loop,
    psrr, trim and drift benches all work this way, and a transient per
    corner (trim_agree) gives the same trimmed VREF to 0.1 mV.

DC temperature sweeps
    A DC sweep of temperature first gave values that alternated by several
    mV from point to point and jumped into other states. The cause was the
    rshunt option and the transistor sequencer; without either, and with
    each point starting from its neighbour, the sweeps are smooth.

Timestep too small
    Transients with the sequencer clocked stopped with "timestep too small"
    at the PD node or at an npn unit, at random times. The charge tolerance
    chgtol was lowered from 1e-14 to 1e-16 C for every run, which let the
    first 1.5 us of the failing wake case run through.

Cost of clocked transients
    The sequencer's 26 cells on the kit's transistor models need about four
    Newton iterations a timepoint at 20 MHz, and the whole macro costs about
    4 ms an iteration, so 3 us with the clock took about two minutes against
    7 s without the sequencer. The clock therefore runs only where READY is
    judged (sim and wake), and trim, drift, startup and psrr hold it low.

Extracted core in a slow supply ramp with PD low
    The trim transient ramped VDDA over 0.3 us with PD low, and with the
    extracted core it stopped with "timestep too small" at a Q1 unit near
    the end of the ramp (also with a 1 us ramp, and with the ramp's corner
    rounded). At that moment VREF had overshot to 1.74 V, VB sat at 1.14 V
    and the collectors of Q1 and Q2 at 0.4 V, so both were saturated. The
    schematic core ran through the same state, and the extracted one without
    its capacitors did too. The trim transient now ramps the supplies with
    PD high and releases PD at 1 us, as the sim bench does. The startup
    bench, which ramps with PD low, runs at 100 ns and 50 us.

Gain margin of a loop whose phase never reaches 180 degrees
    After the retune the main loop's phase turns back towards 90 degrees
    above about 1 MHz and never reaches 180 degrees up to 10 GHz, so the loop
    bench printed no gain margin. It now sweeps to 10 GHz, and where the
    sweep ends at least two decades above the last unity crossing, the loss
    at its end is printed as the gain margin, which is the least that a
    crossing beyond the sweep could have while the gain keeps falling.

Starved climb after the kick
    The amplifier's floor went off with the kick, so VREF climbed at the
    starved slew rate and wake-up took 8.55 us at fast_hot. The floor now
    fades over about 2 us through XFLN into XCFL. A soft release of the kick
    itself over 1 us was tried and dropped, because VREF overshot to 1.375 V
    and then fell to 0.75 V at tt.

Early release with the sink floor on PD_HVB
    Switching the gates of the four floor devices at PD release pushed OKN
    up and released the kick at VREF 1.07 V. The gates sit on VDDA.

Second kick at slow_cold
    At slow_cold VREF dips to about 0.8 V after the kick is released, CORE_OK
    falls and the kick starts once more, which costs about 1 us (6.45 us
    against the 6 us aim). A soft release over 0.25 us, release hysteresis
    from a third Q3S copy and a release at 40 % instead of 60 % did not help.

Supply feedthrough through the Miller capacitor
    A VDDA step of 0.6 V in 1 us lifts VREF by 14 % at tt and the step back
    pulls it down by 28 %, with READY still high. The Miller capacitor ties
    the output gate to VREF, so on a supply edge the first stage must carry
    CC dVDDA/dt, which needs an input difference of about dVDDA/dt over the
    crossover in rad/s whatever the tail current. A 2.4 pF capacitor from
    the mirror node to VSS gave 10 % and 26 %, and 1.2 pF from the output
    gate to VDDA gave 15 % and 27 %. A compensation node referred to ground
    (a common-gate NMOS into the output gate) cut the peak to 4.8 % but
    oscillated at about 3 MHz after the step. The NMOS follower output
    stage of attempt 4 below closed it.

Attempts at READY during supply steps
    These runs were made with the supply_step bench (row
    supply_step_ready_safe, 6.39 % at tt with the two-stage amplifier) and
    the loop bench. Attempts 1 to 3 were made on a working copy of the
    cells at tt and are not in cells/; attempts 4 and 5 are.

    1. The ground-referenced compensation node above: peak 4.8 %, but the
       loop rang at about 3 MHz after the step.
    2. Cascode compensation through a separate common-gate buffer (CC into
       its source, a 2 uA PMOS source into A1 and a 2 uA sink). With CC at
       0.6 pF the loop kept 51 and 46 degrees into 1 and 5 pF but only 10.5
       and 8.3 dB of gain margin, the DC gain fell from 75 to 48 dB for a
       reason not traced, and the supply_step transient stopped on a
       timestep error during wake-up. With 1.2 pF it was unstable into 1 pF.
       These loop runs used the loop deck before review R19, so their
       margins include the supply excitation.
    3. A VDDA slew detector (a 4 pF capacitor from VDDA into a common-gate
       node, two current comparators at about 0.25 V/us either way) whose
       output is a fourth input of the window comparator's not_ready gate.
       The row fell from 6.39 % to 1.33 %, but VREF leaves 0.5 % only 48 ns
       into the up edge (about 29 mV of VDDA) and 40 ns into the down edge,
       while the detector trips at about 70 ns. The gates from the detector
       to the READY pin take only 4 ns; the lag is the common-gate node's
       C/gm. A threshold lowered to trip in time also tripped statically at
       3.6 V. The detector added about 20 uA of supply current and 0.2 us
       of wake-up time, and it was not run at slow_cold or fast_hot.

    4. An NMOS follower output stage (commit 1e13333). The amplifier is
       one gain stage whose output A1 drives the gate of a high-voltage
       NMOS follower from VDDA, with a 2 uA sink on OUT and 2.4 pF from A1
       to VSS as the dominant pole. A VDDA edge no longer has to move A1,
       so the row fell to 0.359 % at tt, 0.398 % at slow_cold and 0.310 %
       at fast_hot with READY high throughout. The loop kept at least 69
       degrees and 14 dB into 1 and 5 pF at every corner, with crossovers
       of 370 to 575 kHz. A1 sits at 2.26 V at 3.0 V, ss and -40 C, which
       leaves 0.74 V for the mirror. The cost is DC gain, which fell from
       about 80 dB to 50 dB. A1 holds still while XMP2's source-drain
       voltage follows VDDA, so the 1 kHz rejection is now set by the
       amplifier, at 50.7 to 52.7 dB against 52.0 to 55.9 dB before, while
       at 100 kHz it rose from 14.9 to 45 dB. Trim and drift did not move.
    5. Power-down with the follower. With A1 held at VSS the input pair
       passed 10.1 uA from X through both degeneration resistors into A1.
       NMOS switches on PD_HVB now open the tail path (commit 1798c66), and
       the power-down current is 2.1 nA at tt.

    The first stage could not slew the Miller capacitor at 0.6 V/us
    (2.4 pF needs 1.44 uA against a 1 uA tail), so the PMOS output stage
    turned every fast supply edge into a VREF error. The follower's gate
    needs no supply reference, which is what met the row. The 1 kHz
    rejection is now the row with the least margin. The lower gain also
    leaves a systematic input offset: A1 sits away from the mirror's diode
    node X (2.07 against 2.74 V at fast_hot), so XMP2 and XMP1 carry
    different currents, and the node tables of write_hints show Vid of
    0.9 mV at tt, 3.0 mV at fast_hot and -1.0 mV at slow_cold, where the
    two-stage amplifier left 0.3 mV. That adds to the READY window's offset
    budget (mismatch sample 7 at tt now also ends with READY low). A
    cascode on XMP2 does not fit the 0.74 V above A1 at 3.0 V, ss and
    -40 C. A mirror of 2u/8u (write_hints tables on a working copy) gave
    0.4 mV at tt, 2.2 mV at fast_hot and -1.4 mV at slow_cold, because X
    moves from 1.94 V to 2.57 V over the corners while A1 stays near
    2.1 to 2.3 V, so it was not kept. Attempt 7 of the READY window budget
    below (a longer input pair and source degeneration of the mirror) cut
    it to -0.04, -0.79 and +0.69 mV, raised the DC gain to about 57 dB and
    the 1 kHz rejection to 58.6 dB at worst, and moved the supply step to
    0.43, 0.48 and 0.37 % at tt, slow_cold and fast_hot.

Window sensing on the amplifier's source nodes
    Sensing the input pair's source nodes S1 and S2 instead of the load
    nodes gave no lower window edge, because once the first stage saturates
    the mirror forces both pair currents equal. The comparator stays on
    LOAD1 and LOAD2.

Vid sweeps near equilibrium
    DC sweeps of the whole macro with VREF forced stopped at every
    comparator flip and at the amplifier's high gain near equilibrium. The
    vid_sweep bench leaves the amplifier out (its gates carry no DC current,
    so the settled point is where Vid is zero) and takes the edges from a
    copy of window_comp on fixed sources at the core's settled levels.

Supply excitation in the loop deck
    The loop bench took the psrr deck's sources, so VDDA carried AC 1 while
    the loop was injected, and near crossover, where the supply rejection
    is gone, the supply's share bent the measured loop. The gain margins
    read 46 to 47 dB instead of 11.6 to 15.0 dB. The loop deck now has its
    own analysis with a DC supply (review R19).

Mismatch sample 24 at tt
    The trim search found no operating point for this sample at codes 16,
    22 and 31, so vref_trimmed had no figure there. Newton needed more than
    its default 100 steps at code 16, and every code started from the
    typical node table, which this sample sits far from. The trim search
    now allows 2000 steps, tries each point in run_tried's five ways and
    starts every code after the first from the solved table of the nearest
    code (review R20).

A Newton step limit for every deck
    Raising itl1 to 2000 in the configuration's options let mismatch
    sample 24 trim, but every failing operating-point try then ran longer,
    and the psrr deck at fast_hot, which needed its fourth try, ran past its
    15 minutes. The limit is now raised only in the trim search, and plain
    gmin stepping (noopiter), which that psrr deck needs, is tried second.

Local loops at fast_hot
    With the five loops broken for AC in one deck, tt and slow_cold take
    25 to 30 CPU-s for both loads, but at fast_hot the broken deck's
    operating point did not converge by any DC method from the swept node
    table, while the unbroken macro converges from the same sweeps by
    dynamic gmin stepping. Every ac analysis solves its operating point
    again from scratch, so a DC sweep in the same deck does not carry over.

    Cause: the local_loops bench, unlike the loop bench, added the drawn
    core's own nets to the node table. With those nodesets the deck of
    fast_hot into 5 pF failed dynamic gmin, gmin and source stepping, and
    only ngspice's transient fallback (which the log check rejects) reached
    the point after about 60 s; without them true gmin stepping converged
    in 12 s. Nodesets at the exact solution of every net, floating nets
    included, did not help either, so it is the core's nodesets themselves
    and not their values.

    Fix: the table leaves the core's nets out, as the other benches do. At
    fast_hot every loop now has its figures (worst 78.8 degrees and
    11.5 dB, the window comparator's cross-coupled pairs), in about 150 s
    a run against the bench's 6 minutes, and tt and slow_cold are
    unchanged (signoff sim local_loops at each corner on commit 29f4f06
    with this change).

Hang in a loop deck
    In one whole CI run (commit db66f21) the loop deck at slow_cold into
    5 pF did not finish within the bench's 10 minutes. It had written both
    loop-gain tables, so it stopped in the load-node AC runs, and the same
    deck finished in 3 s when run again by hand.

    Cause: the deck ran five analyses with the sequencer co-simulated in
    Icarus. After the first one the co-simulation reports "This VVP
    simulation has already run and can not be reused" and then "mismatched
    XSPICE/co-simulator input counts: 3/0", and under load its hand-over
    can stall. The deck of that bench, run 160 times in 16 parallel loops of
    ten on the 8 cores (each run with a 60 s time-out), hung 7 times, each
    time after such a message; alone it never hung in 100 runs.

    Fix: operating points and AC runs take build/netlist/incurveref_static.spice,
    in which the sequencer is held settled (READY high through the same
    VDD_CORE buffer; nothing in the analog macro reads READY), and only
    transients co-simulate it (trim::netlist_lines, tests/benches.test
    netlist-4 to netlist-6). The same 160 runs on the new deck all finished,
    in at most 8 s, and the loop, psrr, trim, trim_agree, drift and
    local_loops figures at tt and the loop figures at slow_cold are the same
    to the printed digit as before.

Dead core with the follower amplifier
    The first whole CI run with the follower amplifier (commit 72ad2ee)
    lost the dead_core row at fast_hot and slow_cold. The bench held the
    PTAT mirror gate at VDDA, so no collector current could flow, but the
    amplifier, its inputs both at VDDA, now drives VREF up through the
    follower instead of letting it fall, to 1.27 V at tt and 1.48 V at
    fast_hot. VB followed through the divider and the npns saturated
    against their dead collectors, and ngspice stopped on a timestep too
    small at a Q1 unit (fast_hot) or ran past the bench's 10 minutes
    (slow_cold). reltol 1e-3, rshunt or trapezoidal integration did not
    help. A core that is really dead draws no npn current, so the bench now
    holds the npn bases at VSS as well; the runs take 24 s (fast_hot) and
    87 s (slow_cold), and READY stays at 0 V. In a zero-current state that
    is not forced, the follower lifting VB is what starts the core.

VDDA up without VDD_CORE
    With VDDA at 3.3 V and VDD_CORE absent, so that PD and TRIM read low,
    the landed macro drew 1.19 mA from VDDA at tt and 1.32 mA at fast_hot,
    and VREF sat at 1.267 V and 0.18 V. At slow_cold the transient stopped
    on a timestep too small as VDD_CORE and the clock came up. Without
    VDD_CORE neither input NMOS of a level_up conducts, so nothing sets its
    latch. LATCH_A floated near 1.6 V with LATCH_B at VDDA, both output
    inverters conducted in all six shifters, and PD_HV (0.39 V) and PD_HVB
    (0 V) asked for run and power-down at once. The trim latches were left
    to mismatch, and WIN could already be high when VDD_CORE arrived, in
    which case the sequencer's flip-flops would never see a clear.

    Fix: a leaf cell of its own, core_sense, drives NO_CORE high on VDDA
    while VDD_CORE is absent, and a small NMOS in every level_up (XM11)
    pulls LATCH_A low on NO_CORE. Each shifter then reads as if its input
    were high, which gives PD_HV high, PD_HVB low and trim code 31 (the
    DAC is off in power-down anyway). In core_sense, XMsense has its gate
    on VDD_CORE and pulls SENSE down against a long keeper whose gate is
    the output of a skewed inverter. A cap_cmim from SENSE to VDDA and one
    from KEEP to VSS set the state while VDDA ramps alone, so the cell
    holds no standing current in either state. With VDD_CORE present it
    draws leakage only (1.6 nA at ff and 125 C on the cell alone).

    The first sizing (XMsense 1u/1u against a keeper of 0.5u/10u) let go
    of NO_CORE only at VDD_CORE 0.95 V at ss, -40 C and 3.6 V, too close to
    the 1.08 V minimum. With XMsense at 2u/0.5u and the keeper at 0.5u/40u
    it lets go at 0.76 V there, 0.65 V at tt and 0.51 to 0.53 V at ff and
    125 C. These come from a slow VDD_CORE ramp on the cell alone, in a
    scratch deck that is not kept in the project. The same deck showed
    NO_CORE within 0.51 V of VDDA once VDDA passes 1.2 V, for VDDA ramps
    of 0.1 and 50 us with VDD_CORE at 0 V, at ss and -40 C and at ff and
    125 C. The level shifter's own delays moved by at most 0.04 ns in its
    block bench (ngspice run of benches/blocks/level_up_tb.sp, four cases,
    no failed check).

    The core_late deck ramps VDDA in 1 us, holds PD low from the core
    domain, and brings VDD_CORE up in 0.2 us from 6 us with the clock, the
    sequencer being its gate netlist on the kit's transistors. It stops
    0.5 us after VDD_CORE is up. The core_late_wake deck repeats the same
    supplies with the sequencer in Icarus and runs on until READY. Both
    were run with ``signoff sim signoff/incurveref.toml BENCH --corner
    CORNER``:

    .. list-table::
       :header-rows: 1

       * - figure
         - tt
         - slow_cold
         - fast_hot
       * - VDDA current with VDD_CORE absent (absent_ivdda_ua)
         - 0.0023 uA
         - 0.0012 uA
         - 0.0231 uA
       * - highest VREF with VDD_CORE absent (absent_vref_max_v)
         - 2.5 mV
         - 2.7 mV
         - 2.2 mV
       * - highest READY up to 0.5 us after VDD_CORE (early_ready_max_v)
         - 9.7 mV
         - 11.4 mV
         - 8.2 mV
       * - PD_HV falls after VDD_CORE's half level (pd_release_ns)
         - 57 ns
         - 83 ns
         - 35 ns
       * - highest flip-flop output before the clear (powerup_q_max_v)
         - 0.32 V
         - 0.43 V
         - 0.16 V
       * - highest clear level once VDD_CORE is up (clear_max_v)
         - 2.0 mV
         - 1.8 mV
         - 1.9 mV
       * - highest flip-flop output 0.5 us after (cleared_q_max_v)
         - 0.2 uV
         - 0.04 uV
         - 18 uV
       * - wake-up from VDD_CORE's half level (core_late_wake.wake_us)
         - 4.85 us
         - 5.80 us
         - 4.30 us
       * - WIN high from VDD_CORE's half level (core_late_wake.win_us)
         - 3.17 us
         - 4.13 us
         - 2.61 us
       * - CPU time of core_late, core_late_wake
         - 67 s, 62 s
         - 144 s, 341 s
         - 82 s, 65 s

    The flip-flops come up part of the way with VDD_CORE (0.43 V at
    slow_cold) and are cleared near 0.62 V of VDD_CORE, because WIN reads
    low and so the clear is asserted from the start. The trim latches
    leave code 31 as VDD_CORE comes: core_late_wake ends at VREF 1.2011 V
    at tt and 1.1965 V at fast_hot, the sim bench's values at code 16. At
    slow_cold the cost of core_late_wake is the analog wake-up, not the
    logic.

    The same core_late deck on the landed level_up and top netlist (commit
    4f93f25, with the NO_CORE probe taken out of the deck) gave 1182 uA
    from VDDA and VREF at 1.269 V with VDD_CORE absent at tt, and PD_HV at
    0.415 V. PD_HV never crossed half of VDDA, so the run gave no figures
    and every core_late row failed (76 CPU-s).

    Not covered: when VDD_CORE is taken away while VDDA stays up, only the
    leakage of XMbleed, an off NMOS with ten times the W/L of XMsense,
    lifts SENSE again. On the cell alone at ff and 125 C SENSE had reached
    0.28 V 137 us after VDD_CORE fell, and it is far slower when cooler.
    Until the inverter trips every shifter keeps its last state, so no
    crowbar current flows, but a running macro keeps running. No bench
    covers that order.

READY during a supply ramp with PD low
    No bench had the macro enabled with the clock running while VDDA came
    up: the wake bench releases PD after the ramp and the startup bench
    holds CLK low. With PD low, the clock running and VDDA ramping from 0 to
    3.0 V over 50 us, READY rose at VDDA 2.24 V at fast_hot with VREF 3.5 %
    from its final value (2.63 and 2.66 V at tt and slow_cold, 0.09 and
    0.07 %). DC sweeps of VDDA with PD low on the static top level (design
    runs, not in the repository) show two ways in which the loop runs out
    of supply. At tt and slow_cold the amplifier gate A1 comes within about
    0.25 V of VDDA near 2.46 V, the loop loses its gain and the window
    catches the error. At fast_hot the load drop is 1.38 V, so the
    collector cascodes leave saturation near 2.5 V while A1 still has
    0.44 V, and Vid stays inside the window down to 2.10 V, where VREF is
    6.7 % low. Down to about 2.5 V VREF stays within 0.1 % of its
    3.0 V value at every corner.

    The window comparator now also requires A1 to sit below a level I R
    under VDDA, with I a PTAT copy from nbias and R 500 kOhm of rppd
    (review R26 has the other reason). In the DC sweeps the level is 0.45,
    0.55 and 0.71 V at slow_cold, tt and fast_hot, the check trips at VDDA
    2.71, 2.73 and 2.78 V, and at 3.0 V A1 sits 0.29, 0.27 and 0.22 V clear
    of it. The PTAT current makes the level grow with temperature, which
    covers the cascodes at fast_hot as well. The check draws about 1.25 uA
    (iq_active 40.74 uA against 39.5 uA). The ramp bench gives, each corner
    from ``signoff sim signoff/incurveref.toml ramp --corner CORNER``:

    .. list-table::
       :header-rows: 1

       * - corner
         - ramp
         - ready_error_pct
         - ready_vdda_v
         - CPU s
       * - tt
         - 100 ns, 1 us, 50 us
         - 0.0004, 0.0005, 0.0494
         - 3.0, 3.0, 2.844
         - 59, 68, 173
       * - slow_cold
         - 100 ns, 1 us, 50 us
         - 0.0001, 0.0001, 0.0475
         - 3.0, 3.0, 2.826
         - 160, 176, 542
       * - fast_hot
         - 100 ns, 1 us, 50 us
         - 0.1097, 0.2570, 0.0543
         - 3.0, 3.0, 2.904
         - 75, 75, 165

    These runs have the 1u/1u sense pair of the note on the supply step.
    With the first 4u/2u pair every figure was within 0.002 % and 0.01 V of
    these.

    The first version sank the level's 1 uA through a 2u/40u device on
    nbias, which took the gate area on nbias from about 200 to 320 um2.
    nbias then came up so late at slow_cold that the check held WIN low
    until 4.5 us into the 1 us ramp, and READY rose only at 8.4 us, after
    the end of that deck's 8.3 us run (same command, slow_cold). The sink
    is now 0.5u/10u and the deck runs 10 us past the start of short ramps.
    With the shorter sink and the 1u/1u pair the wake bench at slow_cold
    and 3.0 V gives 5.80, 5.80 and 5.40 us for the three ramps (5.75 us at
    worst in the whole run on commit 199f557), and its ready_safe error
    0.0088, 0.0088 and 0.0633 % (0.023 % at worst before).

    Two events after the kick remain. At fast_hot VREF dips by about 5 mV
    about 4 us after a 1 us ramp, and READY rose during that dip, which
    gives the 0.26 % above. At slow_cold the lower comparator dropped WIN
    for 0.7 us at 6.0 us of the first 1 us run with VREF steady to 0.1 mV.
    Both fall near the time at which FLOOR releases the amplifier's mirror
    degeneration, which we expect to be the cause. This was not traced,
    and we did not check whether either event happens without the gate
    check.

High-side check on the amplifier gate
    The gate_high bench lets the macro wake, and 7 us after PD release it
    drives 20 uA into A1, which fades out in the last 0.1 V below VDDA. A
    plain 20 uA source pushed A1 to 4.2 V, above VDDA, and a first deck
    that held A1 up through 20 kOhm from the start stopped on a timestep
    too small at a Q1 unit 0.13 us after PD release at tt, the trouble of
    the dead-core bench: VB rose with VREF and the npns saturated. With
    ``signoff sim signoff/incurveref.toml gate_high --corner CORNER`` READY
    falls 126, 136 and 122 ns after the current starts at tt, slow_cold and
    fast_hot (69, 234 and 82 CPU s). The Vid window trips first there
    (limits_ok low after 123 to 136 ns), because VREF climbs with A1, and
    amp_gate_ok follows after 222 to 247 ns. The window_comp block bench
    at tt shows the check alone: with Vid and VREF in range, WIN falls at
    A1 2.772 V, 0.528 V below VDDA 3.3 V.

Supply step through the gate check
    With a 4u/2u sense pair the supply step at slow_cold grew from 0.48 %
    (whole run on commit 199f557) to 0.498 % against the 0.5 % row
    (``signoff sim signoff/incurveref.toml supply_step --corner
    slow_cold``). In service the sense device is off, but its drain
    (gate_mirror) and source (gate_tail) both follow VDDA, and its overlap
    capacitance couples a 0.6 V step into the 2.4 pF on A1. A 1u/1u pair
    gives 0.486 % with the same trip points. At fast_hot the step gives
    0.382 % with the 4u/2u pair and 0.371 % with the 1u/1u pair (0.37 %
    before).

Node tables after the gate check
    scripts/write_hints.tcl at tt found its working state by ngspice's
    transient fallback from nothing, and with the gate check in window_comp
    that run stopped on a timestep too small at a Q1 unit. Whether it ran
    on the cells before this change was not checked. write_hints now solves
    the tt point from the committed table first, which converged at once,
    and the corner tables follow from it as before. The loop bench writes
    every node of the table, so it failed on the old name of A1 until the
    tables were written again.

Drift sweep at 3.6 V through the gate check
    The whole CI run on commit 85d44f5 found no operating point for the
    drift bench's temperature sweep at tt and 3.6 V without ngspice's
    transient fallback, which the bench refuses. The same bench on the
    cells without the gate check converged (6.389 and 5.654 ppm/C). At
    3.6 V A1 sits far below the gate level, the sense device is off, and
    the PMOS diode gate_mirror carries no current at all, so its node is
    held only by leakage. XMgate_bleed now draws about 0.05 uA from it
    through a 0.3u/100u NMOS on nbias, which keeps the diode on and moves
    the trip point by a few tens of mV of A1. The drift bench at tt and
    3.6 V then gives 5.654 ppm/C again (``signoff sim
    signoff/incurveref.toml drift --corner tt --at vdd=3.6``). It cost
    wake-up time: the sim bench, whose deck did not change, gave READY
    after 6.05 us at slow_cold in the whole run on commit a89c190 against
    5.80 us on 85d44f5. We expect that the
    bleed, on a longer device than the sink it works against, holds the
    check at "not ok" for longer while nbias comes up, but this was not
    traced.

Wrong zero crossing in vid_sweep at 3.0 V and -40 C
    In the whole CI run on commit 85d44f5 the vid_sweep bench at slow_cold
    settled codes 16 and 31 at VREF 1.105 and 1.108 V with a load drop of
    0.34 to 0.38 V, and the run stopped on a measure outside the sweep. With
    the last zero crossing of the sweep taken, code 16 still settles at
    1.124 V (load drop 0.73 V, VB/VREF 0.888 against 0.854 at code 0),
    below code 0's 1.170 V, while the sim bench settles at 1.206 V there.
    Nodesets from the tt node table moved code 16 to 1.130 V and made the
    deck much slower once the gate check had its bleed. The same happens at
    slow_fast_passives and not at slow_cold_3v6, so it comes with 3.0 V at
    -40 C. The cause is not traced. The post script now refuses settled
    points whose VREF does not rise with the code, so the bench fails at
    slow_cold instead of printing a wrong window.

Mismatch sample 1 at tt
    After the instances of reviews R24 to R26 were added, every mismatch
    sample got new draws, and in the whole CI runs on 85d44f5 and a89c190
    sample 1 at tt never raised READY. The debug run (``signoff sim
    signoff/incurveref.toml wake --corner tt --samples 2 --at vdd=3.0 --at
    ramp=1u`` with the comparator's internal nodes saved) shows VREF settled
    at 1.2026 V, A1 at 2.183 V with the gate check satisfied, and Vid
    settling at -3.75 mV once the mirror degeneration is switched in near
    5.9 us, where the lower comparator of that sample holds its fault.
    This is the open window budget (review R31); there is no fix in the
    cells yet.

Wake-up after a settled power-down
    The wake bench releases PD 1 us after the supply ramp, and no bench
    released it from the power-down operating point, which a part reaches
    within one frame at 125 C and within minutes at 27 C. In power-down
    PBIAS sits at VDDA, so the tails of the two comparator pairs, which
    also carry the n-wells of the 200 um2 pairs, were left floating. They
    leak down towards VSS (0.34 V in the operating point at tt), and at
    release the tail sources lift them back to VDDA within about 1 us. The
    pairs' gate capacitance couples that step into shift1, shift2, window1
    and window2, which rose to 5.5 V at tt, and the 1 uA sinks took about
    4 us to bring them down to 1.3 V. The comparators held their faults
    until then. From the operating point with PD high (the wake_settled
    bench, PD and TRIM through sg13g2_buf_1, READY into sg13g2_inv_1, the
    clock through 1 kOhm, the production code of each process) wake-up took 6.60 us at tt, 8.10 us
    at ss, 3.0 V and 27 C, 8.90 us at slow_cold and 4.55 us at fast_hot
    (``signoff sim signoff/incurveref.toml wake_settled --corner CORNER
    --at code=CODE`` on commit 9fe6cc7's cells, with the Sparse solver of
    that time). At slow_cold the operating point only came from ngspice's
    transient fallback. With the clock through a sg13g2_buf_1 as well the
    tt run gave the same wake-up but took 440 CPU-s in place of 76.

    Attempt 1 held both tails, shift1 and shift2 at VDDA in power-down
    through minimum PMOS switches on pd_n, so the pairs stay off and the
    wake-up starts from one state. It met 8 us everywhere: 3.83, 4.85, 6.35
    and 4.03 us. But the comparators now read inside the window as soon as
    their second stages were biased, while the pair gates were still near
    VDDA and the pairs carried no current. WIN rose 1.63 to 2.24 us after
    release at tt, fast_hot and 27 C at ss, with VREF still 7 % low at
    27 C, and READY rose with VREF 0.26, 0.24 and 0.38 % from its final
    value there. That met the 0.5 % row only because VREF was close by the
    time the count ended.

    Attempt 2 keeps the switches and adds a check that both pairs carry
    their tails: two 4u/1u PMOS in series, gated by the tails, against a
    0.25 uA sink on nbias, which enters the NOR of the comparator faults.
    Each tail sits 1.1 to 1.9 V below VDDA in service and at VDDA while its
    pair is off. From the power-down operating point wake-up is now 4.60,
    5.30, 5.65 and 4.03 us with READY errors of 0.0006, 0.008, 0.020 and
    0.120 %. After the 1 us ramp the wake bench gives 4.60, 5.60 and
    4.02 us at tt, slow_cold and fast_hot, so the wake-up no longer depends
    on how long the macro sat in power-down. The remaining 0.12 % at
    fast_hot is a dip of VREF that comes when the wake-up floor has decayed
    and the error amplifier's mirror degeneration is switched back in, 1.5
    to 3 us after CORE_OK at every corner. READY now rises about 1.7 us
    after the comparators are valid, which can fall on that dip, and the
    window holds WIN through it by design. In the whole run the worst case
    is the wake bench at fast_hot, 3.0 V and the 50 us ramp, where the READY
    error rose from 0.016 % to 0.350 % (limit 0.5 %). The figures of this
    paragraph come from signoff sim on the working copy with Sparse; the
    whole run on commit 33eed64, with KLU and rshunt, gives the same to
    within one clock cycle (4.65 us at tt).

Solver time after the power-down holds
    With the holds and the pair check in window_comp, the whole sign-off
    run on the working copy stopped the ramp bench at slow_cold with the
    50 us ramp after its 20-minute limit, and the wake bench at slow_cold
    with the 1 us ramp took 343 CPU-s. The first 4 us of that ramp run
    took 226 CPU-s against 70 on the cells before, with the same 5,500
    Newton iterations, because ngspice's default solver, Sparse 1.3, spent
    183 s factoring the matrix against 41 s. The holds alone gave 107 s
    and the check alone 75 s. With KLU the same stretch took 22 s (26 s on
    the cells before) and the wake run 81 s, with the same figures to the
    fourth digit, so the configuration now selects KLU for every deck.

    With KLU, most decks at slow_cold found their first operating point
    only through ngspice's transient fallback, because at -40 C the
    matrix was singular at FLOOR, a node that only gates touch while the
    supplies are at zero, and dead_core stopped on a timestep too small
    at 2 us. rshunt = 1e13, 1e13 Ohm from every node to VSS, removes both:
    at 3.6 V it adds under 0.4 pA a node, and the sim bench at slow_cold
    gives the same VREF (1.2060 V) and READY time (5.654 us) as before.
    The leakage rows (iq_powerdown, core_late_absent_current) include it.
    No deck runs .noise, which KLU does not support.

    Two decks still differ under KLU. dead_core, where every npn saturates
    against its held collector, stopped on a timestep too small at PD
    release at tt and fast_hot, so that deck selects Sparse 1.3 again and
    passes at every corner. vid_sweep at slow_cold, which gave no figure
    before (a wrong zero crossing, review R28), now stops on a timestep
    too small at VREF 1.101 V in its forced-VREF sweep; it is still on the
    pending list.

Convergence of the window_offset sweeps
    The first whole run with the new cells, still on Sparse, lost two of
    the 30 window_offset samples at slow_cold, each on a step of a DC
    sweep far outside the window ("trouble with node pbias"). The cell's
    edges were unchanged on every sample that converged. With KLU and
    rshunt every sample of the three corners gives its edges, the same as
    in the run on commit a89c190. Ten fast_hot samples reach one point of
    a sweep only through ngspice's transient fallback, as some did with
    Sparse.

npn collector-emitter voltage in start-up
    The specification has sg13_hv cascodes keep every collector-emitter
    voltage below 1.2 V, and no bench recorded an npn's VCE in a
    transient. The wake and ramp decks now write each group's collector
    and emitter, and rows npn_vce_wake_* and npn_vce_ramp_* judge the
    highest VCE of Q1, Q2, Q3, Q3S and Q4 over the whole run at 1.2 V.

    On the cells of commit 42e85ab the wake bench at slow_cold with the
    100 ns ramp gave 0.893, 0.931, 1.298, 1.457 and 2.915 V for Q1, Q2, Q3,
    Q3S and Q4, and the ramp bench at tt with the 50 us ramp, PD low,
    0.719, 0.774, 1.228, 1.371 and 2.129 V (``signoff sim
    signoff/incurveref.toml wake --corner slow_cold --at ramp=100n`` and
    ``ramp --corner tt --at vdd=3.0 --at ramp=50u``). Q4 had no collector
    cascode: its collector C4 was the gate of XMF, fed 1 uA by XMP4. While
    VB was too low for Q4 to take that current, C4 rose to VDDA, XMF
    pulled N4 to VSS, and through Rnl it pulled E down as well. In the
    wake run this happened after the kick let go, when VREF fell back to
    0.76 V and the kick started again. Q3 and Q3S followed C4 for another
    reason: the extracted core couples C4 to C3 by 26 fF and to C3S by
    31 fF, and with their npns starved those collectors are high-impedance
    nodes. In the old run C3 rose from 0.96 to 1.33 V between 2.9 and
    3.2 us, while C4 rose to 2.9 V and VCAS stayed between 1.64 and
    1.79 V.

    Attempt 1 gave Q4 a cascode XM4C on VCAS and fed the cascode replica
    XMR from a copy of the Q3S current instead of PB, so that the kick's
    pull on PB would no longer lift VCAS. At slow_cold READY never rose:
    VCAS stayed at 5 mV, no cascode conducted, no Q3S current reached
    SENSE and XMPR stayed off, the second zero-current state of review R2.

    Attempt 2 kept XM4C and the PB feed of XMR. C4 now sits at VCAS less
    a VGS, and the wide swing moved to G4, XMF's gate inside core_frame,
    away from the core's wiring. The highest VCE of the 18 wake and ramp
    runs (three corners, three ramps, the wake runs at the corner's supply
    and at 3.0 V) was 0.980 V, Q3S in the wake bench at slow_cold. But
    G4 sat at XMF's VGS, 1.18 to 1.24 V at 27 C, only 0.05 to 0.07 V above
    C4, so XM4C was in triode in service.

    Attempt 3 lengthens XMF from 4 to 12 um. Its VGS at 4 uA is now 1.66
    to 2.12 V from -40 to 125 C at the three corners (the drift bench's
    temperature sweeps with G4 and C4 written), which leaves XM4C 0.48 to
    0.90 V, and Q4's VCE in service is 0.67 to 0.89 V. In the same 18 runs
    the highest VCE is 0.9805 V (Q3S, wake, slow_cold), and Q4's 0.976 V.
    The Q4 loop's phase margin is 73.6 to 77.7 degrees and its gain margin
    16.5 to 18.1 dB (local_loops at 1 and 5 pF), drift 14.2 ppm/C at
    slow_cold and 3.0 V, wake-up 4.55, 5.80 and 4.03 us, and ready_safe at
    fast_hot and 3.0 V 0.354 % (``signoff sim`` on the working copy,
    without mismatch samples). The drawn core is unchanged; XM4C is in
    core_frame.

    The whole CI run on commit bc52c0b met every npn_vce row and found two
    more things. The wake_settled run at fast_hot lost its power-down
    operating point: gmin and source stepping failed and ngspice fell back
    to the transient start, which the post script refuses. On the cells
    before, that operating point already needed source stepping, so it was
    close to failing. A power-down clamp on C4, which XM4C leaves floating,
    made it fail outright and was dropped. The deck now allows 500 Newton
    iterations for each DC solution (itl1, 100 by default), and all four
    runs converge in the first gmin stepping, with wake-up 4.60, 5.85 at
    -40 C, 5.25 at 27 C and 4.04 us. The planted cascode_clamp fault, which
    shorts VCAS to VSS, no longer misses the startup row: its macro ends
    the 100 ns ramp at tt at VREF 1.1642 V, inside 1.1625 to 1.2375 V,
    where it ended at 1.2522 V before. That entry stays as a listed miss,
    and a second entry, cascode_clamp_ready, catches the same patch in the
    sim bench at tt, where READY never rises.

    XM4C also gives every mismatch sample new draws. In the whole run on
    commit a0da38d all ten samples at tt raise READY, sample 1 in 4.70 us
    and the slowest, sample 9, in 7.55 us, with READY errors of 0.0038 %
    at most, so wake_mismatch and ready_safe_mismatch left the pending
    list. Nothing was done for the window's offset budget, whose rows stay
    missed (review R31), and sample 9 is 0.45 us inside the limit.

Cost of the ramp bench
    The clock runs through the whole ramp, so the 50 us ramp is the longest
    run: 173, 542 and 165 CPU s at tt, slow_cold and fast_hot, and the nine
    runs take about 1490 CPU s (table above). The short ramps stop 10 us
    after VDDA starts, 2.4 us after the latest READY (7.9 us at slow_cold,
    1 us ramp), and the 50 us ramps 3 us after VDDA arrives.

Attempts at the READY window budget
    These runs were made at tt on working copies of the cells with the
    changes below, with the amp_offset and window_offset benches over 30
    mismatch samples and the loop bench. Attempts 1 to 6 are not in cells/,
    because none met every row; attempt 7 is. The loop figures of
    attempts 1 to 3 come from the loop deck before review R19, whose supply
    carried AC, so they read high.

    1. Amplifier mirror MP1/MP2 from 2u/4u to 4u/16u: amplifier offset
       2.87 mV to 2.32 mV sigma, loop at tt 77 degrees into 5 pF.
    2. Input pair MN1/MN2 from 10u/2u to 20u/4u as well: 1.23 mV sigma,
       load nodes 210 fF, loop at fast_hot 64 degrees into 5 pF. With
       20u/8u the offset fell to 0.96 mV but the load nodes reached 1.97 pF
       together with larger followers.
    3. Comparator: followers from 10u/5u to 20u/20u cut its offset from
       2.03 mV to 1.30 mV an edge, but the load nodes reached 760 fF and the
       loop at fast_hot kept only 32 degrees into 5 pF. A 400 um2 preamp
       pair, 3u/60u preamp loads and 1280 um2 sinks gave 1.9 mV with the
       original followers and 1.5 mV with 14u/7u followers; with the latter
       the loop bench's operating point at fast_hot did not converge within
       10 minutes.

    4. MN1/MN2 20u/4u, MP1/MP2 4u/16u, followers 14u/7u and the window
       resistors at 3.7 kOhm, with the full set of benches. At tt the
       amplifier offset is 1.23 mV and the comparator's 1.68 mV sigma an
       edge (2.08 mV in all), and the wake bench's 10 mismatch samples all
       raise READY (ready_safe_mismatch 0.0175 %, wake_mismatch 7.05 us).
       The vid_sweep edges with these sigmas reach 0.661 % (fast_hot) and
       -0.152 % (slow_cold). But the load nodes grew from 150 to 275 fF, and
       with the loop deck of review R19 the loop at fast_hot kept only 36.9
       degrees and 9.0 dB into 5 pF, and READY at slow_cold took 7.20 us
       (5.70 us before). A Miller capacitor of 3.2 pF gave 47.4 degrees and
       12.2 dB, and 4.1 pF gave 55.8 degrees and 15.4 dB but 8.60 us at
       slow_cold. A nulling resistor of twice the length gave 44.0 degrees,
       and three and four times the length gave no operating point at
       fast_hot within the bench's 10 minutes. The mirror back at 2u/4u
       gave 6.80 us at slow_cold and 55.7 degrees at tt, but no operating
       point at fast_hot from the node tables. None of these is in cells/.

    The window edges in Vid grew from about 3.8 mV at slow_cold to 7.0 mV
    at fast_hot, because the 1 uA through the window resistors followed the
    PTAT bias, while 0.5 % of VREF stays near 10 mV of Vid. With that spread
    a window holding 3 sigma on both sides at every corner needs about
    1.0 mV sigma in all. At 3.0 V and 125 C the load nodes sit at 1.62 V
    and the collector cascodes are at the edge of saturation (0.43 V across
    XM1C at ss), so RL can't grow either.

    5. A window current set by VREF across six 0.5u/192u rppd segments
       (about 600 kOhm), held by a small NMOS-input amplifier and mirrored
       as 2 uA into nbias, with window resistors 0.5 um wide to match. The
       drop edges in Vid then lie between 4.8 and 5.5 mV at every corner
       and code. With the comparator's preamp and second stage at twice the
       area, MN1/MN2 at 14u/3u and MP1/MP2 at 4u/16u, the offsets at tt are
       1.34 mV (comparator) and 1.64 mV (amplifier), 2.12 mV in all, and the
       window rows give 0.598 % and -0.101 % at tt, 0.592 % and -0.098 % at
       fast_hot, 0.575 % and -0.101 % at slow_cold, against 1.39 mV in all
       that these edges need. The window-current loop itself kept 79.9
       degrees and 43.7 dB (local_loops, broken at the drive's source). On
       the two-stage amplifier the loop at fast_hot had no operating point
       from the node tables. Branch h-window5, not in cells/.
    6. The same on the follower amplifier, with the amplifier pair and the
       comparator followers enlarged (amp_offset and window_offset, 30
       samples, and the loop bench into 5 pF, each at tt):

       .. list-table::
          :header-rows: 1

          * - MN1/MN2, MP1/MP2, followers
            - amplifier sigma
            - loop
            - load nodes
          * - 14u/3u, 2u/4u, 10u/5u
            - 2.35 mV
            - 71.5 deg, 14.8 dB
            - 179 fF
          * - 14u/3u, 2u/16u, 10u/5u
            - 1.64 mV
            - 66.1 deg, 14.4 dB
            - 179 fF
          * - 20u/4u, 2u/16u, 10u/5u
            - 1.24 mV
            - 63.8 deg, 13.9 dB
            - 219 fF
          * - 28u/4u, 2u/16u, 10u/5u
            - 1.08 mV
            - 61.6 deg, 13.5 dB
            - 251 fF
          * - 28u/4u, 2u/24u, 14u/7u
            - 1.02 mV
            - 56.7 deg, 13.7 dB
            - 323 fF

       The last gives 1.50 mV in all (comparator 1.01 and 1.10 mV on its
       two edges), the closest to 1.39 mV, and keeps the loop at every
       corner (51.1 degrees and 12.4 dB at fast_hot), but the macro no
       longer starts: VREF stops at 0.82 V at tt. The stall follows the long
       narrow mirror (it stays with MP1/MP2 at 2u/16u and the rest back),
       whose larger gate-source voltage we expect takes MN1 out of
       saturation during start-up; this was not traced. With MP1/MP2 at
       3u/16u (about 1.54 mV in all) the macro starts at tt (READY 7.60 us)
       but not at slow_cold. A wide long mirror (4u/16u) instead puts the
       pole of node X near crossover (49.0 degrees at tt). Branch h-window6,
       not in cells/.

    7. Source degeneration of the amplifier mirror and a longer input
       pair, with MP1/MP2 kept at 2u/4u. An operating point of the
       amplifier alone at tt showed that the pair, not the mirror, sets the
       gain that turns the gap between A1 and X into Vid: MN2 had 49 nS of
       drain conductance and MP2 only 1.9 nS, while MP2's gm was 3.5 uS at
       0.51 uA, so gm R stays near 1. With 200 kOhm under each mirror
       device and the pair at 10u/2u the node tables gave a systematic Vid
       of +0.24, -1.50 and +1.99 mV at tt, slow_cold and fast_hot; with the
       pair at 20u/4u, +0.12, -0.74 and +0.96 mV. The amp_offset bench
       (30 samples, tt) gave:

       .. list-table::
          :header-rows: 1

          * - mirror degeneration, MN1/MN2
            - amplifier sigma
          * - 200 kOhm, 20u/4u
            - 1.46 mV
          * - 200 kOhm, 28u/4u
            - 1.30 mV
          * - 300 kOhm, 20u/4u
            - 1.36 mV
          * - 300 kOhm, 28u/4u
            - 1.20 mV

       With 300 kOhm and 28u/4u the systematic Vid is -0.04, -0.79 and
       +0.69 mV, A1 stays 0.74 V below VDDA at slow_cold, and the loop
       keeps 66.2, 69.5 and 61.7 degrees and 13.9, 15.0 and 12.6 dB into
       5 pF with about 245 fF on the load nodes. The macro first stalled at
       VREF 0.82 V at tt, as with the long narrow mirror: with FLOOR at
       VDDA the floor drew 2.1 uA through each mirror side, and 0.63 V
       across each resistor put X level with MN1's source, so MN1 sat in
       triode. A skewed inverter on FLOOR now drives a PMOS across each
       resistor, which shorts the degeneration until FLOOR has fallen to
       0.50 to 0.72 V. This version is in the cells (commits 1792e8e to
       7318ada).

    8. Comparator followers from 10u/5u to 20u/10u on the cells of attempt
       7 (200 um2 each, the same W/L). window_offset over 30 samples at tt
       gave 1.43 mV sigma an edge against 2.03 mV, and the loop bench at
       fast_hot gave 55.5 degrees and 10.7 dB into 5 pF (61.7 degrees and
       12.6 dB before) with 443 fF on each load node. The window centre
       still moves with 1.28 mV sigma, so the followers are not the only
       common part. Not in cells/, because the gain margin is left with
       0.7 dB and the budget below needs far more.
    9. The followers at the same 200 um2 but 5u/40u, to bias them in
       strong inversion, where we expected less gate-to-bulk capacitance
       and more of the gate capacitance bootstrapped by the source. It did
       the opposite: 1.67 mV sigma an edge (window_offset, 30 samples, tt),
       490 fF on each load node, and 47.8 degrees and 10.5 dB at fast_hot
       into 5 pF. The followers' sources carry about 1 pF of preamp gates,
       so they stop following at the loop's non-dominant poles and their
       whole gate capacitance stays on the load nodes. Not in cells/.

    With the budget split into measured rows (review R27), the window can
    hold both of its rows only if the amplifier's and the comparator's
    offsets together stay within about 4 mV of Vid at 3 sigma, mean
    included: at the lowest gain 0.5 % of VREF is about 9.1 mV of Vid, the
    hysteresis takes 0.7 mV, and the assert edge must sit above the offset
    while the drop edge plus the offset stays below 9.1 mV. The runs of the
    split (signoff sim, 30 samples at each corner) give 3.5 to 4.7 mV for
    the amplifier and about 6.1 mV for each comparator, so about 7.7 mV in
    all. Closing it needs about half of every offset on the load nodes, and
    attempts 2 to 9 show that area on LOAD1 and LOAD2 costs the loop more
    than it gains. The next step is a window that does not sense the load
    nodes through its own devices. One candidate is to let the amplifier's
    input pair do the sensing: with both pair currents into degenerated
    PMOS diodes (a symmetrical amplifier), degenerated copies of the two
    diode currents can be compared with a window current. The pair's own
    offset then drops out of the budget, because it moves the settled
    point and the window together, and only the mirrors' and copies'
    mismatch is left, which degeneration divides. It changes the loop (two
    more nodes) and the start-up, and has not been built.

    With attempt 7 in the cells, the whole CI run of commit 386a968 met
    ready_safe_mismatch and wake_mismatch on all 10 samples (worst
    6.70 us), every other locked row at every corner, the supply step
    (0.48 % at slow_cold) and the loop (61.7 degrees and 12.6 dB at
    fast_hot). The two window rows stay missed at 0.68 % and -0.21 %: with
    the amplifier at 1.20 mV sigma they need about 1.15 mV in all at
    fast_hot, and the comparator alone is 2.03 mV. Its followers carry
    about 1.1 mV of that and cost about 0.85 fF per um2 on the load nodes
    whatever their shape, and the comparator keeps 0.73 mV with ideal
    followers. The next step is a comparator whose input devices do not
    hang on LOAD1 and LOAD2, for example one that samples a buffered copy
    of the load nodes, now that the loop has margin for about 100 fF more.

    10. The window on the amplifier's own pair currents, the candidate
        above, on the cell alone. Both pair currents go into PMOS diodes
        (MP1 and MP2, 4u/8u over 600 kOhm of rppd each). A copy of I1 (MP3)
        feeds A1 and a copy of I2, turned by an NMOS mirror (MN3 and MN4,
        2u/8u over 1 MOhm), drains it, so the first stage is a symmetrical
        amplifier. Three more copies (MP5 to MP7, with MN6, MN7 and MN9)
        meet at two nodes, UP (I2 in, I1 and a window current out) and LO
        (I1 in, I2 and the window current out), and an inverter pair on
        each gives the upper and the lower fault. The window current is
        about 25 nA from a reference mirror, and a switched part of it
        (0.3u/100u beside 0.3u/20u) is taken away once a node flags, which
        gives 0.6 mV of hysteresis. window_comp keeps only its VREF range
        check and its logic, so nothing of the comparator hangs on LOAD1 and
        LOAD2 any more. The bench (sym_window) is amp_offset with the
        window edges added, so that the settled Vid and the edges come from
        the same sample. Its tail is a fixed 1 uA and its window current is
        VB across an rppd like R4, so its corner spread is not the
        macro's.

        With all mirrors at 2u/4u and 1u/4u the settled Vid had 1.35 mV
        sigma, and the edges measured from each sample's own settled point
        had 0.68 mV (lower) and 1.07 mV (upper). With the sizes above
        (``signoff sim signoff/incurveref.toml sym_window --corner tt
        --samples 30``):

        .. list-table::
           :header-rows: 1

           * - figure, mV
             - mean
             - sigma
           * - settled Vid
             - -0.35
             - 1.20
           * - lower assert edge from the settled point
             - -3.63
             - 0.35
           * - upper assert edge from the settled point
             - 4.08
             - 0.55
           * - lower drop edge, absolute
             - -4.60
             - 1.24
           * - upper drop edge, absolute
             - 4.36
             - 1.15

        The pair's own offset now moves the settled point and the window
        together, so the READY-rises condition sees only the copies (3 sigma
        keeps 2.6 and 2.4 mV of margin), while the READY-safe condition
        still sees the whole offset through the absolute drop edges (8.3 mV
        at 3 sigma against 9.1 mV). The systematic settled Vid is -0.19,
        -0.40 and -0.22 mV at tt, slow_cold and fast_hot, against the
        cells' amp_offset means of -0.11, -1.2 and +1.0 mV.

    11. The same amplifier in the macro, on a working copy of the cells
        with the window current taken from PB for now (a PTAT copy, so the
        window widens with temperature) and the node tables written again
        by scripts/write_hints.tcl. Each step below was run with ``signoff
        sim signoff/incurveref.toml BENCH --corner CORNER``, loop figures
        into 5 pF:

        .. list-table::
           :header-rows: 1

           * - change
             - result
           * - first version
             - loop at tt 32.9 degrees and 10.1 dB, DC gain 74.9 dB, 172 fF on
               each load node (about 245 fF in the cells)
           * - 1.3 pF across the degeneration of MP1 to MP4, MN3 and MN4, so
               that the diodes keep their gm above about 200 kHz
             - loop 57.5, 60.8 and 53.1 degrees and 13.6, 14.6 and 12.5 dB at
               tt, slow_cold and fast_hot; sim at tt gave no READY in 12 us
           * - the same capacitors on the window copies, and clamps on UP
               and LO so that the copies stay saturated
             - the lower fault clears 1.63 us after a Vid step from -20 mV
               to 0 (3.74 us before), cell alone (sym_step)
           * - A1 pulled up by a PTAT copy while FLOOR is high
             - READY 8.70 us at tt, and VREF overshoots to 1.36 V when the
               pull-up lets go
           * - A1 pulled up by a 0.3u/10u PMOS while CORE_OK is low
             - READY 7.65 us at tt
           * - capacitors of 0.6 pF, NMOS degeneration 500 kOhm
             - READY 6.50 us at tt, loop 49.9 degrees at tt
           * - the floor's bypass on every copy, not only on the diodes
             - READY 5.05 us at tt and 5.40 us at slow_cold, loop 44.9
               degrees and 12.5 dB at fast_hot
           * - CA from 2.4 to 2.9 pF
             - see the next table

        The start-up needed the pull-up because the cells' amplifier starts
        by accident. At PD release its mirror node X falls by about 1.7 V
        and drags LOAD2 down through the pair's gate-drain capacitance, so
        Vid jumps to about +500 mV and A1 slews up at once. The symmetrical
        stage moves both diode nodes together, Vid stays near 1 mV and A1
        stayed below 0.3 V until the kick had let go, so CORE_OK toggled
        several times before the loop caught. The pull-up stands in for that jump.

        With the last version (30 samples each, ``signoff sim
        signoff/incurveref.toml sym_window --corner CORNER --samples 30``;
        the 500 kOhm NMOS degeneration costs some of the matching of
        attempt 10):

        .. list-table::
           :header-rows: 1

           * - figure, mV, mean and sigma
             - tt
             - slow_cold
             - fast_hot
           * - settled Vid
             - -0.20, 1.11
             - -0.20, 1.10
             - -0.24, 1.11
           * - lower assert edge from the settled point
             - -3.61, 0.65
             - -2.93, 0.63
             - -4.81, 0.67
           * - upper assert edge from the settled point
             - 3.95, 0.95
             - 3.28, 0.92
             - 5.24, 0.98
           * - lower drop edge, absolute
             - -4.40, 1.08
             - -3.66, 1.08
             - -5.61, 1.09
           * - upper drop edge, absolute
             - 4.35, 1.07
             - 3.60, 1.06
             - 5.55, 1.09

        At 3 sigma the lower and upper assert edges keep 1.7 and 1.1 mV of
        margin from the settled point at tt, 1.1 and 0.5 mV at slow_cold
        (where this bench's window is narrowest) and 2.8 and 2.3 mV at
        fast_hot, and the drop edges reach 7.6, 6.9 and 8.9 mV against the
        9.1 mV of a 0.5 % error.

        The last version against the other rows, each run once on a working
        copy of the cells with ``signoff sim signoff/incurveref.toml BENCH
        --corner CORNER``:

        .. list-table::
           :header-rows: 1

           * - bench, corner
             - result
             - CPU time
           * - loop, every corner, 1 and 5 pF
             - worst 54.2, 57.7 and 49.6 degrees and 15.9, 17.0 and 14.6 dB
               at tt, slow_cold and fast_hot, DC gain 71 to 72 dB
             - 10, 15 and 80 s
           * - psrr, tt
             - 81.3 dB at 1 kHz (worst code), 47.0 dB at 100 kHz
             - 7 s
           * - sim, tt
             - VREF 1.2009 V, READY 5.10 us, 35.2 uA
             - 111 s
           * - sim, slow_cold
             - VREF 1.2062 V, READY 5.90 us
             - 224 s
           * - sim, fast_hot
             - VREF 1.1959 V, READY 5.50 us
             - 81 s
           * - wake, slow_cold, 100 ns, 1 us and 50 us ramps
             - 5.90 us on each, READY error 0.018 %
             - 1368 s for six runs
           * - supply_step, tt
             - 0.29 %
             - 129 s
           * - startup, tt
             - VREF 1.2009 V after the 100 ns and the 50 us ramp
             - 277 s

        None of the five window rows can be judged on this structure yet.
        The amp_offset, window_offset and vid_sweep benches expect the
        comparator on LOAD1 and LOAD2, and their rows would have to be split
        the other way: an absolute allocation (settled Vid plus drop edge)
        for READY-safe and a relative one (assert edge from the settled
        point) for READY-rises. Taken as they are, amp_offset_budget would
        still be missed, because the settled Vid alone has 1.1 mV sigma.
        Also not done are a zero-TC window current (a PMOS copy of PZ in
        core_frame would follow rppd as the pair's 1/Gm does), and the
        mismatch wake and ready_safe runs on this structure. The working
        copy is not in the project, and cells/ are unchanged.

READY missing on one slow_cold sample
    ``make wake-mismatch`` on commit e5535c7 (10 samples at slow_cold and
    at fast_hot, 3.0 V, 1 us ramp) met 8 us on 19 samples, worst 7.55 us,
    but slow_cold sample 1 never raised READY. Its VREF settled at
    1.2074 V and WIN did not come within the 9 us after PD release.
    Cause: the settled Vid of that sample lies outside the window's assert
    edges, which is the open offset budget of the READY window (review
    R31). There is no fix in the cells yet. Every sample's figures are in
    the document on wake-up across mismatch.

CI time
-------

The last whole CI run spent 144.4 CPU-minutes and 32 minutes on 8 cores,
with no model, logic or flow bench yet. Its bench_cpu summary put 3371
CPU-s on the wake bench (28 runs), 1009 on startup, 610 on pd_pulse, 579
on supply_step and 406 on sim, and the rerun of the cascode_clamp fault
took 528 s of wall time. Two clocked benches are still to come (the ramp
bench and a late VDD_CORE bench), and the whole run must end within 100
CPU-minutes and 25 minutes on 8 cores with them, so we aimed at about 70
CPU-minutes for the benches that exist.

Where the time goes
~~~~~~~~~~~~~~~~~~~

Each of these benches was run at the three corners with

.. code-block:: sh

   signoff sim signoff/incurveref.toml BENCH --corner tt,slow_cold,fast_hot -j 2 --out build/cpu/base_BENCH
   tclsh scripts/bench_cpu.tcl watch build/cpu build/cpu/base.cpu build/cpu/base.stop

(wake with ``--samples 0``), and the fault alone with ``signoff run
signoff/incurveref.toml --only faults -j 2`` under ``/usr/bin/time``. The
machine was shared with other runs, so CPU seconds vary by about 20 % from
one run to the next; the time points do not. Time points are the data rows
of each run's log. Newton iterations come from ``rusage all``, added at the end of the
control section of a copy of the tt run's deck and run with ``ngspice -b``
outside signoff.

.. list-table:: Before the changes (CPU-s a run here; points and iterations of the tt run)
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU-s in CI
     - CPU-s a run, tt / slow_cold / fast_hot
     - time points at tt
     - Newton iterations at tt
   * - wake, 100 ns ramp
     - 28 (all ramps)
     - 3371
     - 62 / 192 / 85
     - 7777
     - 25667
   * - wake, 50 us ramp
     -
     -
     - 88 / 214 / 135
     - 12368
     -
   * - startup, 100 ns ramp
     - 6
     - 1009
     - 101 / 225 / 147
     - 2 x 2646
     - 11439 (first transient)
   * - pd_pulse
     - 3
     - 610
     - 111 / 333 / 184
     - 12867
     -
   * - supply_step
     - 3
     - 579
     - 99 / 279 / 135
     - 14157
     -
   * - sim
     - 3
     - 406
     - 69 / 191 / 103
     - 8222
     -
   * - cascode_clamp fault
     - 1
     - 528 s wall
     - 931 in all, 479 s wall
     -
     -

Four things set these costs.

The clock
    Every edge of the clock's PULSE source is a breakpoint, and after a
    breakpoint ngspice restarts with a tenth of the gap to the next one
    and at most doubles its step. A quiet clocked stretch therefore costs
    about 24 time points a period (480 a microsecond), while an unclocked
    quiet one costs 100 a microsecond at a 10 ns step. In the wake run at
    tt with the 100 ns ramp, 1367 of 7777 points come before the clock
    starts (1230 of them during the ramp itself), 4400 from the clock's
    start to READY and 2010 after READY, where the run only waits for its
    stop time.

The Icarus sequencer
    Every deck with the co-simulated sequencer logs "Reducing trtol to 1
    for xspice 'A' devices", so its analog steps are held to a seventh of
    the usual truncation error. The startup bench on the Icarus sequencer
    took 72 CPU-s at tt and the 100 ns ramp, against 27 for the settled
    one in the same hour.

The startup deck
    Its ``.meas`` lines made ngspice in batch mode run the whole transient
    a second time after the control section's ``run``, so every startup
    run simulated its ramp twice, and on the sequencer's transistors.

The fault
    On the patched copy the loop bench's first operating point try ran
    for about 8 minutes before it gave up, and the second reached the dead
    state (VREF 1.2522 V, no load drop). The clean copy's two loop runs
    come on top.

What was changed
~~~~~~~~~~~~~~~~

startup
    The deck takes build/netlist/incurveref_static.spice, in which the
    sequencer is held settled, and measures VREF in its control section,
    so each run is one transient. READY is no longer printed, since with
    the clock stopped it could only show the reset level, and READY during
    the ramps with the clock running is row ready_safe_enabled.

cascode_clamp fault
    The fault runs ``signoff sim signoff/incurveref.toml startup --corner
    tt --at ramp=100n`` and looks for "row startup, missed". The patched
    core settles at VREF 1.2522 V, 14.7 mV above the row's bound, the same
    dead state that the loop bench found, while the clean copy gives
    1.2011 V.

wake
    The run ends 2 us after READY first rises, or 9 us after PD release
    if it never does. ngspice's ``stop when`` pauses the transient at
    READY's rise and again at the new end, and the time points up to there
    are the same as before, so only the final VREF that the figures are
    taken against moves, by well under a microvolt. We chose the 2 us by
    cutting the tables of all 18 nominal runs after READY's rise: from
    2 us on, wake_us and ready_error_pct come out the same in every run,
    and 1 us moved ready_error_pct by 0.0001 % in some.

pd_pulse
    The run ends 1 us after READY is back from the pulse, or 9 us after
    the pulse if it never is. As in wake, the time points up to there are
    the same as before.

supply_step
    The steps come 2 us earlier (9 and 13 us), since READY is up by
    6.75 us at every corner and VREF averaged over the 0.5 us before the
    step moves by less than 0.1 uV (slow_cold, the slowest to settle).
    The 5 ns step is kept, because the error peak is taken from it.

sim
    The clock starts at 0.8 us, 0.2 us before PD release and with the
    same phase, instead of at 0.

Every bench was run again at the three corners after its change, with the
same commands, and every printed figure was compared with the run before.
The rows' figures are the same to the last printed digit at every corner.
In the wake bench only settle_us, loop_us and comparator_us, which are
printed for diagnosis and belong to no row, moved by 0.1 ns in five of the
18 runs, because they are taken against the final VREF.

The ten mismatch samples of the wake bench were run after the change only
(``signoff sim signoff/incurveref.toml wake --corner tt --samples 10 -j 2``).
They gave wake_mismatch 6.7027 us (sample 9) and ready_safe_mismatch
0.0004 % (sample 4), as in the last whole CI run (6.70 us and 0.0004 %).
Their runs end 0.3 to 1.95 us earlier than before, because READY rises
later in them.

.. list-table:: Row figures, the same before and after (tt / slow_cold / fast_hot)
   :header-rows: 1

   * - figure
     - values
   * - startup.vref, both ramps
     - 1.201093 / 1.205985 / 1.196489 V
   * - wake.wake_us, worst of the ramps and supplies
     - 5.0027 / 5.7527 / 4.6526 us
   * - wake.ready_error_pct, worst at 3.0 V
     - 0.0017 / 0.0230 / 0.0970 %
   * - pd_pulse.pulse_drop_ns, pulse_rewake_us
     - 2.363, 4.3867 / 2.959, 5.6367 / 1.772, 4.1372
   * - supply_step.step_error_pct
     - 0.4287 / 0.4820 / 0.3655 %
   * - sim.vref, ready_us, iq_ua
     - 1.201093, 4.8537, 39.468 / 1.205985, 5.7537, 30.309 / 1.196489,
       4.3037, 53.606

.. list-table:: Before and after, three corners (wake without samples)
   :header-rows: 1

   * - bench
     - CPU-s before
     - CPU-s after
     - time points before
     - time points after
   * - startup (6 runs)
     - 1115
     - 319
     - 41756
     - 18992
   * - wake (18 runs)
     - 2169
     - 2266
     - 168966
     - 152510
   * - pd_pulse (3 runs)
     - 628
     - 506
     - 39818
     - 35233
   * - supply_step (3 runs)
     - 513
     - 525
     - 41131
     - 38004
   * - sim (3 runs)
     - 364
     - 332
     - 25522
     - 24804
   * - cascode_clamp fault
     - 931 (479 s wall)
     - 60 (61 s wall)
     -
     -

The after runs of wake and supply_step came while the machine carried more
load than during the before runs, so their CPU seconds did not fall with
their time points. Run side by side on copies of the tt decks (100 ns
ramp), the wake run took 63.5 CPU-s and 25667 Newton iterations before and
56.2 CPU-s and 23094 iterations after (7777 and 6758 accepted points, 3735
equations), and the startup run took 50.2 CPU-s for its two transients before (11439
iterations and 2646 accepted points in the first, 5024 equations with the
sequencer's transistors) and 20.8 CPU-s after (9812 iterations, 2301
points, 3729 equations).

Two cuts were tried and dropped, because they moved a printed figure:

- A pd_pulse whose pulse came 2 us after the clock starts (0.36 us after
  the first READY) gave pulse_drop_ns 2.280 ns against 2.363 ns at tt. The
  adc_bridge sees PD only at the analog time points, so the drop moves
  with the step history before the pulse.
- A sim run that ended 2 us after READY, with its averages over the last
  1 us, moved iq_ua from 30.309 to 30.310 uA at slow_cold and from 53.606
  to 53.607 uA at fast_hot, and VREF by 1 uV at slow_cold, because the
  supply current is still settling by about 1 nA there.

Projection
~~~~~~~~~~

We scaled each bench's CPU time in the last CI run by its own ratio here:
CPU seconds for startup and the fault, whose cost a point changed, and
time points for the others, whose CPU seconds the machine's load hid. For
wake the 18 nominal runs lost 9.7 % of their points, and we counted about
480 points a microsecond for the part the samples lost, 8.4 % in all.

.. list-table:: Projected CPU time in CI
   :header-rows: 1

   * - bench
     - CPU-s in CI
     - projected
   * - startup
     - 1009
     - 289
   * - cascode_clamp fault
     - about 930 (528 s wall)
     - 60
   * - wake
     - 3371
     - 3088
   * - pd_pulse
     - 610
     - 540
   * - supply_step
     - 579
     - 535
   * - sim
     - 406
     - 395
   * - these six
     - 6905
     - 4907

That takes the existing CI from 144.4 to about 111 CPU-minutes, not the 70
we aimed at, and the ramp bench alone (nine clocked runs much like wake's,
about 1100 CPU-s by wake's cost) would take the whole run past its 100
CPU-minutes. The other benches and the drawn core's sign-off (about 2160
CPU-s together) were not measured here.

Left for the next cut:

- ``.options xtrtol=7`` gives the Icarus decks the usual truncation error
  back. On a copy of the new wake deck at tt with the 100 ns ramp it cut
  the accepted points from 6758 to 5043 and the Newton iterations from
  23094 to 17002. wake_us and ready_error_pct stayed at 4.8027 us and
  0.0006 %, but kick_us, settle_us, win_us, count_us and comparator_us
  moved by 0.1 to 0.4 ns, so it was not applied. It was tried on that one
  run only.
- At slow_cold the wake rows run every ramp twice, once for row wake at
  the corner's own 3.0 V and once for ready_safe at vdd 3.0, with the same
  deck. These three runs cost about 570 CPU-s here. The rows are locked,
  so this is for signoff or for the limits.
- .ci/run calls ``make sim`` at slow_cold, 3.0 V and -40 C, which repeats
  the sim bench's slow_cold run (191 CPU-s here).
- The wake bench keeps its clock running from 0.2 us before PD release,
  and the clocked settling up to READY is 57 % of its tt points.


After the merge
~~~~~~~~~~~~~~~

``.options xtrtol=7`` is now in the configuration's options, so it reaches
every deck. The ramp bench at fast_hot and the wake bench at slow_cold gave
the same row figures with it as without (signoff sim on the merged cells).
The wake, startup, pd_pulse, core_late and core_late_wake decks take a
largest step of 100 ns, which only matters where the macro is quiet and
unclocked (the 50 us ramp with PD high, the microseconds before VDD_CORE
comes). The offset rows got their 30 samples at every corner, and
gate_high runs at tt only.

Two whole runs of .ci/run on clean clones followed:

.. list-table::
   :header-rows: 1

   * - commit
     - CPU-minutes
     - wall
     - wake, CPU-s
     - ramp, CPU-s
     - supply_step, CPU-s
     - pd_pulse, CPU-s
   * - 85d44f5
     - 149.0
     - 25 min
     - 2802
     - 1485
     - 506
     - 492
   * - a89c190
     - 201.6
     - 35 min
     - 3597
     - 1921
     - 1042
     - 974

supply_step and sim did not change between the two, yet took 2.1 and 1.7
times the CPU time in the second run, and supply_step at tt alone took
79 CPU-s right after it. CPU time under a full machine moves by a third
from one run to the next here, so a budget of 150 CPU-minutes needs a
run that is well below it, and the present one is not. The next cuts are
the ones listed above that remain (the wake rows that run twice at
slow_cold, make sim repeating the slow_cold sim run), and a clocked stretch
that ends sooner after READY in every clocked deck.

With the KLU solver and the wake_settled bench, the whole .ci/run on a
clean clone of commit 33eed64 took 129.5 CPU-minutes and 20 minutes on
8 cores. wake took 1869 CPU-s against 3597, ramp 1323 against 1921, and
supply_step 392 against 1042 on a89c190.

With Q4's cascode and the npn VCE rows, which add no runs, the whole
.ci/run on a clean clone of commit a0da38d took 122.7 CPU-minutes and
20 minutes on 8 cores.
