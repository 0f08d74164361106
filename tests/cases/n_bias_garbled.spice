.subckt n_bias NB PB PC TAIL VSS
XMN0 NB NB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
XMN1 PB NB VSS sg13_hv_n
