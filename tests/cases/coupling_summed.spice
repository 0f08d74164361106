* x to VDD summed from three capacitors in both orders, 4.75 fF, against one of y
* p, q to VSS, where q has none, and neither x nor y has a capacitor to VSS
.subckt summed VDD VSS X Y P Q
X0 x y VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 x VDD 1.5f
Cw1 VDD X 2.25f
Cw2 x
+ vdd 0.001p
Cw3 VDD y 4.75f
Cw4 x y 20f
Cw5 p VSS 3f
Cw6 p VDD 1f
Cw7 VDD q 1f
Cw8 q y 3f
.ends summed
