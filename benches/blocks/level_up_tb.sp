* level_up at tt, slow_cold (VDDA 3.0 V and 3.6 V) and fast_hot, 200 fF on OUT and OUTB

* We write one small deck per corner into the run folder and source it,
* because ngspice reads a .lib section only once, when the deck is loaded.

.control
set num_threads=1
set cases = ( tt slow_cold_3v6 slow_cold fast_hot )
set mos = ( tt ss ss ff )
set temps = ( 27 -40 -40 125 )
set vdda_values = ( 3.3 3.6 3.0 3.6 )
set vcore_values = ( 1.2 1.08 1.08 1.32 )
set failed = ( )
set cell = $inputdir/../../cells/level_up.cir

let index = 1
while index <= 4
  set i = "$&index"
  set case = $cases[$i]
  set vdda = $vdda_values[$i]
  set vcore = $vcore_values[$i]

  * corner deck: VDDA ramps with IN low, then one IN pulse
  set deck = level_up_{$case}.sp
  echo "* level_up at $case" > $deck
  echo .lib cornerMOShv.lib mos_$mos[$i] >> $deck
  echo .temp $temps[$i] >> $deck
  echo .options method=gear reltol=1e-4 >> $deck
  echo .include $cell >> $deck
  echo vdda VDDA 0 pwl(0 0 1u $vdda) >> $deck
  echo vcore VDD_CORE 0 $vcore >> $deck
  echo vss VSS 0 0 >> $deck
  echo vin in_source 0 pwl(0 0 2u 0 2.001u $vcore 2.3u $vcore 2.301u 0) >> $deck
  echo rin in_source IN 1k >> $deck
  echo cout OUT 0 200f >> $deck
  echo coutb OUTB 0 200f >> $deck
  echo xdut IN OUT OUTB VSS VDD_CORE VDDA VSS level_up >> $deck
  echo .end >> $deck
  source $deck
  tran 0.05n 2.6u

  * thresholds
  let in_half = $vcore / 2
  let out_half = $vdda / 2
  let out_low = 0.1 * $vdda
  let out_high = 0.9 * $vdda
  set in_half = "$&in_half"
  set out_half = "$&out_half"
  set out_low = "$&out_low"
  set out_high = "$&out_high"

  * IN low through the VDDA ramp
  meas tran out_ramp_max max v(OUT) from=0 to=1.99u
  meas tran outb_before find v(OUTB) at=1.99u

  * delays
  meas tran in_rise when v(IN)=$in_half rise=1
  meas tran out_rise when v(OUT)=$out_half rise=1
  meas tran outb_fall when v(OUTB)=$out_half fall=1
  meas tran in_fall when v(IN)=$in_half fall=1
  meas tran out_fall when v(OUT)=$out_half fall=1
  meas tran outb_rise when v(OUTB)=$out_half rise=2
  meas tran out_10 when v(OUT)=$out_low rise=1
  meas tran out_90 when v(OUT)=$out_high rise=1
  meas tran out_90f when v(OUT)=$out_high fall=1
  meas tran out_10f when v(OUT)=$out_low fall=1
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  let outb_fall_ns = (outb_fall - in_rise) * 1e9
  let outb_rise_ns = (outb_rise - in_fall) * 1e9
  let edge_rise_ns = (out_90 - out_10) * 1e9
  let edge_fall_ns = (out_10f - out_90f) * 1e9

  * static current and levels, IN high then IN low
  meas tran ivdda_high avg i(vdda) from=2.2u to=2.29u
  meas tran ivcore_high avg i(vcore) from=2.2u to=2.29u
  meas tran ivdda_low avg i(vdda) from=2.5u to=2.59u
  meas tran ivcore_low avg i(vcore) from=2.5u to=2.59u
  meas tran out_at_high find v(OUT) at=2.29u
  meas tran outb_at_high find v(OUTB) at=2.29u
  meas tran out_at_low find v(OUT) at=2.59u
  meas tran outb_at_low find v(OUTB) at=2.59u
  let ivdda_na = max(abs(ivdda_high), abs(ivdda_low)) * 1e9
  let ivcore_na = max(abs(ivcore_high), abs(ivcore_low)) * 1e9

  echo "RESULT $case VDDA $vdda V VDD_CORE $vcore V"
  echo "RESULT $case delay IN to OUT rise $&rise_ns ns, fall $&fall_ns ns"
  echo "RESULT $case delay IN to OUTB fall $&outb_fall_ns ns, rise $&outb_rise_ns ns"
  echo "RESULT $case OUT 10-90 rise $&edge_rise_ns ns, 90-10 fall $&edge_fall_ns ns"
  echo "RESULT $case OUT max during VDDA ramp $&out_ramp_max V, OUTB before IN $&outb_before V"
  echo "RESULT $case IN high OUT $&out_at_high V OUTB $&outb_at_high V, IN low OUT $&out_at_low V OUTB $&outb_at_low V"
  echo "RESULT $case settled current, worse of IN high and low, VDDA $&ivdda_na nA, VDD_CORE $&ivcore_na nA"

  * checks
  if rise_ns > 50 or fall_ns > 50 or outb_fall_ns > 50 or outb_rise_ns > 50
    set failed = ( $failed $case:delay )
  end
  if out_ramp_max > out_low or out_at_low > out_low or outb_at_high > out_low
    set failed = ( $failed $case:low_level )
  end
  if out_at_high < out_high or outb_at_low < out_high or outb_before < out_high
    set failed = ( $failed $case:high_level )
  end
  * leakage only, so 10 nA is a wide bound even at fast_hot
  if ivdda_na > 10 or ivcore_na > 10
    set failed = ( $failed $case:static_current )
  end

  wrdata level_up_{$case}.txt v(IN) v(OUT) v(OUTB) v(VDDA)
  let index = index + 1
end

echo "level_up_tb failed checks: $#failed ($failed)"
quit 0
.endc

.end
