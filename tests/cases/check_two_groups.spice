* check_two_groups: M10 is named in the bottom row of p_stack and again in p_sources
.subckt check_two_groups A B PB VDD
* pieplace:match group=p_sources primitive=common_centroid_pair set=M10:1,M11:1 pattern=ABBA dummies=MD1,MD2 ring=VDD
* pieplace:match group=p_stack primitive=mirror set=M10:1 pattern=A dummies=MD3,MD4 ring=VDD
XM10 A PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XM11 B PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XMD1 A VDD A VDD sg13_hv_pmos w=2u l=2u ng=1
XMD2 A VDD A VDD sg13_hv_pmos w=2u l=2u ng=1
XMD3 A VDD A VDD sg13_hv_pmos w=2u l=2u ng=1
XMD4 A VDD A VDD sg13_hv_pmos w=2u l=2u ng=1
.ends check_two_groups
