.subckt n_stack C OUT NC VSS
XM3 X3 C VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XM4 X4 C VSS sg13_hv_n
