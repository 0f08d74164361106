* two-stage toy, extracted with wire resistance
.subckt toy IN OUT VSS
X0 a__p1 IN VSS VSS sg13_hv_nmos w=1u l=1u
X1 OUT a__p2 VSS VSS sg13_hv_nmos w=1u l=1u
X2 a a VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 a a__p1 10
Rw1 a__p1 a__p2 twenty
Rw2 OUT OUT__p1 1k
Cw0 a__p1 VSS 1f
Cw1 a a__p2 0.5f
Cw2 OUT__p1 a__p2 2f
.ends toy
