* layout_row_two_gates: small NMOS pair in one row, ABBABAAB, with a gate net for each member
.subckt layout_row_two_gates INP INN A B TAIL VSS
* pieplace:match group=input_pair primitive=common_centroid_pair set=M1:1,M2:1 pattern=ABBABAAB dummies=MD1,MD2 ring=VSS
XM1 A INP TAIL VSS sg13_hv_nmos w=4u l=0.5u ng=4
XM2 B INN TAIL VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMD1 A VSS A VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD2 B VSS B VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends layout_row_two_gates
