* M10 drawn 10% wider than M11
.subckt p_stack A B C OUT PB PC VDD
XMP0 PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XM10 A PB VDD VDD sg13_hv_pmos w=110u l=2u ng=10
XM11 B PB VDD VDD sg13_hv_pmos w=100u l=2u ng=10
XM7 C PC A VDD sg13_hv_pmos w=40u l=0.7u ng=4
XM8 OUT PC B VDD sg13_hv_pmos w=40u l=0.7u ng=4
XMD1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMD2 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMD3 A VDD A VDD sg13_hv_pmos w=10u l=0.7u ng=1
XMD4 OUT VDD OUT VDD sg13_hv_pmos w=10u l=0.7u ng=1
.ends p_stack
