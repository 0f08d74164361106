* layout_pair: small NMOS pair in two rows, ABBABAAB over BAABABBA
.subckt layout_pair INP INN A B TAIL VSS
* pieplace:match group=input_pair primitive=common_centroid_pair set=M1:1,M2:1 pattern=ABBABAAB/BAABABBA dummies=MD1,MD2,MD3,MD4 ring=VSS
XM1 A INP TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=8
XM2 B INN TAIL VSS sg13_hv_nmos w=8u l=0.5u ng=8
XMD1 A VSS A VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD2 B VSS B VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD3 B VSS B VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD4 A VSS A VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends layout_pair
