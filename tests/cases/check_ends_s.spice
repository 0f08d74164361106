* check_ends_s: pair with a shared source S and both row ends on S
.subckt check_ends_s INP INN A B S VSS
* pieplace:match group=input_pair primitive=common_centroid_pair set=M1:1,M2:1 pattern=BAAB dummies=MD1,MD2 ring=VSS
XM1 A INP S VSS sg13_hv_nmos w=4u l=0.5u ng=2
XM2 B INN S VSS sg13_hv_nmos w=4u l=0.5u ng=2
XMD1 S VSS S VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMD2 S VSS S VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends check_ends_s
