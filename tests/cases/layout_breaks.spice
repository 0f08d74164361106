* layout_breaks: two NMOS with sources of their own, AABB, so that A and B never share a diffusion
.subckt layout_breaks X Y G S1 S2 VSS
* pieplace:match group=mirror primitive=mirror set=M5:1,M6:1 pattern=AABB dummies=MD1,MD2 ring=VSS
XM5 X G S1 VSS sg13_hv_nmos w=4u l=0.5u ng=4
XM6 Y G S2 VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMD1 S1 VSS S1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD2 S2 VSS S2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends layout_breaks
