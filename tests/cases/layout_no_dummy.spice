* layout_no_dummy: a PMOS pair whose match line declares no dummies
.subckt layout_no_dummy A B PB VDD
* pieplace:match group=p_sources primitive=common_centroid_pair set=M10:1,M11:1 pattern=ABBABAAB dummies=- ring=VDD
XM10 A PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
XM11 B PB VDD VDD sg13_hv_pmos w=8u l=2u ng=4
.ends layout_no_dummy
