* M10 is named in the bottom row of p_stack and again in p_sources
.subckt two_groups A B PB VDD
* pieplace:match group=p_sources primitive=common_centroid_pair set=M10:1,M11:1 pattern=ABBA dummies=- ring=VDD
* pieplace:match group=p_stack primitive=array set=M10:1 pattern=A dummies=- ring=VDD
XM10 A PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XM11 B PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
.ends
