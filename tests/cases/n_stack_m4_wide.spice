* M4 drawn 10% wider than M3
.subckt n_stack C OUT NC VSS
XM3 X3 C VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XM4 X4 C VSS VSS sg13_hv_nmos w=44u l=2u ng=4
XM5 C NC X3 VSS sg13_hv_nmos w=20u l=0.7u ng=4
XM6 OUT NC X4 VSS sg13_hv_nmos w=20u l=0.7u ng=4
XMD1 X3 VSS X3 VSS sg13_hv_nmos w=10u l=2u ng=1
XMD2 X4 VSS X4 VSS sg13_hv_nmos w=10u l=2u ng=1
XMD3 X3 VSS X3 VSS sg13_hv_nmos w=5u l=0.7u ng=1
XMD4 OUT VSS OUT VSS sg13_hv_nmos w=5u l=0.7u ng=1
.ends n_stack
