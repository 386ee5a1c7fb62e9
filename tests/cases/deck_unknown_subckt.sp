deck with an instance of a subcircuit that is not defined
V1 top 0 DC 3
X1 top 0 nosuch_cell
.control
set num_threads=1
op
.endc
.end
