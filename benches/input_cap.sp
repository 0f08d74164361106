input_cap: capacitance into each input of the unity-gain follower at mid-supply and CL = 2 pF, at 1 MHz

.param cload=2p
.param fprobe=1meg

XDUT VDD VSS INP INN OUT IREF opamp

* supply, reference and common mode, with the AC drive on INP
VSUP VDD 0 {vdd}
VGND VSS 0 0
IREF VDD IREF 50u
VCM INP 0 DC {vdd/2} AC 1
CL OUT 0 {cload}

* the feedback runs through a 0 V source, so that the current into INN is seen apart from the load's
VFB OUT INN 0

.csparam fprobe={fprobe}

* INN follows INP within about 2% at 1 MHz, so each current is divided by its own input's voltage
.control
op
ac lin 1 $&fprobe $&fprobe
let cin_inp_ff = 1e15*imag(-i(vcm)/v(inp))/(2*pi*$&fprobe)
let cin_inn_ff = 1e15*imag(i(vfb)/v(inn))/(2*pi*$&fprobe)
print cin_inp_ff cin_inn_ff
.endc
