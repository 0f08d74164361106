* check_cascodes: cascodes M5 and M6 share no net, so no diffusion may join them
.subckt check_cascodes C OUT X3 X4 VB VSS
* pieplace:match group=cascodes primitive=mirror set=M5:1,M6:1 pattern=AB dummies=MD1,MD2 ring=VSS
XM5 C VB X3 VSS sg13_hv_nmos w=2u l=0.5u ng=1
XM6 OUT VB X4 VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMD1 X3 VSS X3 VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMD2 X4 VSS X4 VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends check_cascodes
