* M11 drawn 20% narrower than M10
.subckt pair_pmos A B PB VDD
XM10 A PB VDD VDD sg13_hv_pmos w=120u l=2u ng=12
XM11 B PB VDD VDD sg13_hv_pmos w=96u l=2u ng=12
XMD1 A VDD A VDD sg13_hv_pmos w=10u l=2u ng=1
XMD2 A VDD A VDD sg13_hv_pmos w=10u l=2u ng=1
.ends pair_pmos
