divider with a known operating point
V1 top 0 DC 3
R1 top mid 2k
R2 mid 0 1k
.control
set num_threads=1
op
let mid_v = v(mid)
print mid_v
tran 1u 10u
wrdata divider.dat v(top) v(mid)
.endc
.end
