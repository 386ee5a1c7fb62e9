* cells of a bench that holds no incurveref
.subckt buffer_stub A Y VSS
R1 A Y 1k
.ends buffer_stub
