.subckt pair_nmos INP INN A B TAIL VSS
XM1 A INP TAIL VSS sg13_hv_nmos w=240u l=1u ng=24
XM2 B INN TAIL sg13_hv_n
