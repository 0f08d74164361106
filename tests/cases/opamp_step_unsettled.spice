* single pole, gm into R0 at OUT: gain 4623, and OUT 1.0500 mV short of a 10 mV step 100 ns after it as a follower at CL = 2 pF
.subckt opamp VDD VSS INP INN OUT IREF gm=46.23e-6 r0=1e8 cin=50e-15
EIN X VSS INP INN 1
GOUT VSS OUT X VSS {gm}
R0 OUT VSS {r0}
CIN INN VSS {cin}
RREF IREF VSS 10e3
.ends
