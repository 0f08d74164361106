* a and b in two subcircuits are four different nets
.subckt left VDD VSS A B
Cw0 a VDD 1f
Cw1 b VDD 1f
.ends left
.subckt right VDD VSS A B
Cw0 a VSS 1f
Cw1 b VSS 1f
.ends right
