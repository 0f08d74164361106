* layout_row_pair: small PMOS pair in one row, ABBABAAB, both gates on PB
.subckt layout_row_pair A B PB VDD
* pieplace:match group=p_sources primitive=common_centroid_pair set=M10:1,M11:1 pattern=ABBABAAB dummies=MD1,MD2 ring=VDD
XM10 A PB VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XM11 B PB VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XMD1 A VDD A VDD sg13_hv_pmos w=4u l=2u ng=1
XMD2 B VDD B VDD sg13_hv_pmos w=4u l=2u ng=1
.ends layout_row_pair
