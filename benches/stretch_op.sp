stretch_op: operating point of the unity-gain follower at mid-supply, for the hand figures of slew rate and noise

.param cload=2p

XDUT VDD VSS INP OUT OUT IREF opamp

* supply, reference and common mode
VSUP VDD 0 {vdd}
VGND VSS 0 0
IREF VDD IREF 50u
VCM INP 0 {vdd/2}
CL OUT 0 {cload}

.csparam cload={cload}

.control
op
let cl = $&cload
let tk = @n.xdut.xpair.xm1.nsg13_hv_nmos[tk]

* transconductances of the input pair, the mirror and the sources
let gm1 = @n.xdut.xpair.xm1.nsg13_hv_nmos[gm]
let gm3 = @n.xdut.xn_stack.xm3.nsg13_hv_nmos[gm]
let gm10 = @n.xdut.xp_stack.xm10.nsg13_hv_pmos[gm]

* tail and source currents
let id9 = @n.xdut.xbias.xm9.nsg13_hv_nmos[ids]
let id10 = @n.xdut.xp_stack.xm10.nsg13_hv_pmos[ids]
let id11 = @n.xdut.xp_stack.xm11.nsg13_hv_pmos[ids]
print cl tk gm1 gm3 gm10 id9 id10 id11
.endc
