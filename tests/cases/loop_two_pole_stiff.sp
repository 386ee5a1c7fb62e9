* two-pole loop with a third pole, broken at the stiff output of the buffer
* T(s) = a0 / ((1 + s / w1) (1 + s / w2) (1 + s / w3)), wi = 2 pi fi. a0 is
* chosen so that |T| is exactly 1 at fu.
.param f1=1k f2=1meg f3=3meg fu=500k twopi=6.283185307179586
.param a0={sqrt((1 + (fu / f1)**2) * (1 + (fu / f2)**2) * (1 + (fu / f3)**2))}
.param ro=1meg r1=1meg rs=100 r2=9.9k r3=10k
.param rp={ro * r1 / (ro + r1)} gm={a0 / rp}
.param c1={1 / (twopi * rp * f1)} c2={1 / (twopi * (rs + r2) * f2)} c3={1 / (twopi * r3 * f3)}

* inverting transconductor into the dominant pole
G1 n1 0 n3 0 {gm}
RO n1 0 {ro}
R1 n1 0 {r1}
C1 n1 0 {c1}

* buffer with a small output resistance
E1 e1 0 n1 0 1
RS e1 y {rs}

* break
VINJ y inj DC 0 AC 1
VSENSE inj x DC 0
IINJ 0 inj DC 0 AC 0

* second pole behind the break, third pole behind a second buffer
R2 x n2 {r2}
C2 n2 0 {c2}
E2 e2 0 n2 0 1
R3 e2 n3 {r3}
C3 n3 0 {c3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 50 1 100meg
wrdata loop_voltage.dat v(y) v(inj)
setplot previous
set voltage_run = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 100meg
wrdata loop_current.dat i(vinj) i(vsense)
setplot previous
set current_run = $curplot
setplot new
let run = vector(2)
let y_op = vector(2)
let x_op = vector(2)
let y_op[0] = {$voltage_run}.v(y)
let y_op[1] = {$current_run}.v(y)
let x_op[0] = {$voltage_run}.v(inj)
let x_op[1] = {$current_run}.v(inj)
wrdata loop_op.dat run y_op x_op
.endc
.end
