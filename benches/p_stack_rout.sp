p_stack_rout: small-signal output resistance of the PMOS sources and fold cascodes at OUT

* bias
.param iref=50u
.param ipair=125u
* 1.1 V shares the 1.65 V below VDD about evenly between M11 and M8, each at least 0.35 V above vdsat at every corner
.param vpc=1.1
.param vout={vdd/2}
.param fprobe=10

X1 A B C OUT PB PC VDD p_stack

* supply, reference and cascode gate
VSUP VDD 0 {vdd}
IPB PB 0 {iref}
VPC PC 0 {vpc}

* the input pair's share drawn from each fold node
IA A 0 {ipair}
IB B 0 {ipair}

* both cascode drains at mid-supply, with the AC probe on OUT
VC C 0 {vout}
VOUT OUT 0 DC {vout} AC 1

.csparam fprobe={fprobe}

.control
op
ac lin 1 $&fprobe $&fprobe
let rout_mohm = 1e-6/abs(i(VOUT))
print rout_mohm
.endc
