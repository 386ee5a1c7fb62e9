divider whose control block asks for a missing vector
V1 top 0 DC 3
R1 top mid 2k
R2 mid 0 1k
.control
set num_threads=1
op
let mid_v = v(nosuch)
print mid_v
.endc
.end
