* M2 with its gate on VSS, which no gate voltage on INN can balance
.subckt pair_nmos INP INN A B TAIL VSS
XM1 A INP TAIL VSS sg13_hv_nmos w=240u l=1u ng=24
XM2 B VSS TAIL VSS sg13_hv_nmos w=240u l=1u ng=24
XMD1 A VSS A VSS sg13_hv_nmos w=10u l=1u ng=1
XMD2 A VSS A VSS sg13_hv_nmos w=10u l=1u ng=1
XMD3 B VSS B VSS sg13_hv_nmos w=10u l=1u ng=1
XMD4 B VSS B VSS sg13_hv_nmos w=10u l=1u ng=1
.ends
