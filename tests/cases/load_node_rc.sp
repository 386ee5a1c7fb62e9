* two load nodes with known capacitance, probed as benches/loop.sp probes LOAD1 and LOAD2
* n1: 4 uS and 220 fF, n2: 4 uS and 95 fF, n1 also drives n2 through 20 uS
VBIAS bias 0 DC 1
RB bias n1 1meg
R1 n1 0 250k
C1 n1 0 220f
R2 n2 0 250k
C2 n2 0 95f
G12 0 n2 n1 0 20u

ILOAD1 0 n1 DC 0 AC 0
ILOAD2 0 n2 DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
alter iload1 acmag=1
ac dec 10 1meg 100meg
wrdata n1_node.dat v(n1) v(n2)
setplot previous
set first_run = $curplot
alter iload1 acmag=0
alter iload2 acmag=1
ac dec 10 1meg 100meg
wrdata n2_node.dat v(n2) v(n1)
setplot previous
set second_run = $curplot
setplot new
let run = vector(2)
let n1_op = vector(2)
let n2_op = vector(2)
let n1_op[0] = {$first_run}.v(n1)
let n1_op[1] = {$second_run}.v(n1)
let n2_op[0] = {$first_run}.v(n2)
let n2_op[1] = {$second_run}.v(n2)
wrdata load_op.dat run n1_op n2_op
.endc
.end
