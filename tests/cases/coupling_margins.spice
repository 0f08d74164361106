* partners a, b at 2.1% to VDD and c, d at 1.9%, all equal to VSS
.subckt margins VDD VSS A B C D
Cw0 a VDD 1.021e-14
Cw1 VDD b 10f
Cw2 a VSS 2f
Cw3 b VSS 0.002p
Cw4 c VDD 5.095F
Cw5 VDD d 5f
Cw6 VSS c 1f
Cw7 d VSS 1f
Cw8 a b 3f
.ends margins
