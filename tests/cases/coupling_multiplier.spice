* Cw1 carries a multiplier, which the check does not apply
.subckt multiplier VDD VSS A B
Cw0 a VDD 1f
Cw1 b VDD 0.5f m=2
Cw2 a VSS 1f
Cw3 b VSS 1f
.ends multiplier
