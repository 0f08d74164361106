p_stack_mismatch: current mismatch of the PMOS sources M10 and M11 at the op-amp bias

* bias
.param iref=50u
* fold nodes 0.6 V below the supply, as in the input pair's bench
.param vfold={vdd-0.6}
.param vmid={vdd/2}

X1 A B C OUT PB PC VDD p_stack

* supply and diode current
VSUP VDD 0 {vdd}
IPB PB 0 {iref}

* fold nodes held by sources
VA A 0 {vfold}
VB B 0 {vfold}

* cascodes off with their gates on VDD, so all of the current of M10 and M11 reaches VA and VB
VPC PC 0 {vdd}
VC C 0 {vmid}
VOUT OUT 0 {vmid}

* mismatch_pct > 0 when M10 carries more current than M11
.control
op
let mismatch_pct = 100*(i(VA)-i(VB))/(0.5*(i(VA)+i(VB)))
print mismatch_pct
.endc
