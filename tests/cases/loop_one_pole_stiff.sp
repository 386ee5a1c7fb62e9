* one-pole loop, broken at the stiff output of the buffer
* T(s) = a0 / (1 + s / (2 pi f1)), with the RS-RL divider inside a0
.param a0=1000 f1=1k ro=1meg r1=1meg rs=100 rl=9.9k twopi=6.283185307179586
.param rp={ro * r1 / (ro + r1)} c1={1 / (twopi * rp * f1)} gm={a0 * (rs + rl) / (rp * rl)}

* inverting transconductor into the pole node
G1 n1 0 x 0 {gm}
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
RL x 0 {rl}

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
