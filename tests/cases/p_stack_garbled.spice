.subckt p_stack A B C OUT PB PC VDD
XMP0 PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XM10 A PB VDD sg13_hv_p
