* check_mirror: 1:5:5 mirror on the diode MN0, one row with both ends on VSS
.subckt check_mirror NB O1 O2 VSS
* pieplace:match group=n_bias primitive=mirror set=MN0:1,MN1:5,MN2:5 pattern=CBCCBBCCBBAABBCCBBCCBC dummies=MD1,MD2 ring=VSS
XMN0 NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XMN1 O1 NB VSS VSS sg13_hv_nmos w=20u l=2u ng=10
XMN2 O2 NB VSS VSS sg13_hv_nmos w=20u l=2u ng=10
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends check_mirror
