* rc load for the include tests
.subckt rcload in out
r1 in out 1k
c1 out 0 1p
.ends
