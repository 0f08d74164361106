* MN1 drawn 5% wider, MN2 7% wider and M9 10% narrower than their ratios
.subckt n_bias NB PB PC TAIL VSS
XMN0 NB NB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
XMN1 PB NB VSS VSS sg13_hv_nmos w=21u l=2u ng=4
XMN2 PC NB VSS VSS sg13_hv_nmos w=10.7u l=2u ng=2
XM9 TAIL NB VSS VSS sg13_hv_nmos w=90u l=2u ng=20
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=5u l=2u ng=1
.ends n_bias
