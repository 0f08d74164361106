headroom: drain-source voltage above the saturation voltage of each signal-path device, follower at mid-supply

XDUT VDD VSS INP OUT OUT IREF opamp

* supply, reference and common mode
VSUP VDD 0 {vdd}
VGND VSS 0 0
IREF VDD IREF 50u
VCM INP 0 {vdd/2}

* device parameters need the schematic's names, so this bench runs with --schematic only
.control
op
let m1_mv = 1000*(@n.xdut.xpair.xm1.nsg13_hv_nmos[vds] - @n.xdut.xpair.xm1.nsg13_hv_nmos[vdss])
let m9_mv = 1000*(@n.xdut.xbias.xm9.nsg13_hv_nmos[vds] - @n.xdut.xbias.xm9.nsg13_hv_nmos[vdss])
let m3_mv = 1000*(@n.xdut.xn_stack.xm3.nsg13_hv_nmos[vds] - @n.xdut.xn_stack.xm3.nsg13_hv_nmos[vdss])
let m4_mv = 1000*(@n.xdut.xn_stack.xm4.nsg13_hv_nmos[vds] - @n.xdut.xn_stack.xm4.nsg13_hv_nmos[vdss])
let m5_mv = 1000*(@n.xdut.xn_stack.xm5.nsg13_hv_nmos[vds] - @n.xdut.xn_stack.xm5.nsg13_hv_nmos[vdss])
let m6_mv = 1000*(@n.xdut.xn_stack.xm6.nsg13_hv_nmos[vds] - @n.xdut.xn_stack.xm6.nsg13_hv_nmos[vdss])
let m7_mv = 1000*(@n.xdut.xp_stack.xm7.nsg13_hv_pmos[vds] - @n.xdut.xp_stack.xm7.nsg13_hv_pmos[vdss])
let m8_mv = 1000*(@n.xdut.xp_stack.xm8.nsg13_hv_pmos[vds] - @n.xdut.xp_stack.xm8.nsg13_hv_pmos[vdss])
let m10_mv = 1000*(@n.xdut.xp_stack.xm10.nsg13_hv_pmos[vds] - @n.xdut.xp_stack.xm10.nsg13_hv_pmos[vdss])
let m11_mv = 1000*(@n.xdut.xp_stack.xm11.nsg13_hv_pmos[vds] - @n.xdut.xp_stack.xm11.nsg13_hv_pmos[vdss])
let pc = v(xdut.pc)
let nc = v(xdut.nc)
let tail_ua = 1e6*@n.xdut.xbias.xm9.nsg13_hv_nmos[ids]
let pc_ua = 1e6*@n.xdut.xp_casc.xmp1.nsg13_hv_pmos[ids]
let nc_ua = 1e6*@n.xdut.xp_casc.xmp2.nsg13_hv_pmos[ids]
print m1_mv m9_mv m3_mv m4_mv m5_mv m6_mv m7_mv m8_mv m10_mv m11_mv pc nc tail_ua pc_ua nc_ua

* saturation voltages of the devices between OUT and the rails
let m4_vdsat_mv = 1000*@n.xdut.xn_stack.xm4.nsg13_hv_nmos[vdss]
let m6_vdsat_mv = 1000*@n.xdut.xn_stack.xm6.nsg13_hv_nmos[vdss]
let m8_vdsat_mv = 1000*@n.xdut.xp_stack.xm8.nsg13_hv_pmos[vdss]
let m11_vdsat_mv = 1000*@n.xdut.xp_stack.xm11.nsg13_hv_pmos[vdss]
print m4_vdsat_mv m6_vdsat_mv m8_vdsat_mv m11_vdsat_mv
.endc
