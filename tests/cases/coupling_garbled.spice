* the value of Cw2 can't be read
.subckt garbled VDD VSS A B
Cw0 a VDD 1f
Cw1 b VDD 1f
Cw2 a VSS 1.2x
Cw3 b VSS 1f
.ends garbled
