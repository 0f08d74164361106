* a match line with a set member that has no ratio
.subckt garbled A B VSS
* pieplace:match group=input_pair primitive=common_centroid_pair set=M1,M2:1 pattern=AB dummies=- ring=VSS
XM1 A VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XM2 B VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
