p_stack_ratio: current ratios of the PMOS 1:5:5 mirror at equal drain voltages

* bias
.param iref=50u
.param ratio=5
.param vmid={vdd/2}
.csparam ratio={ratio}

X1 A B C OUT PB PC VDD p_stack

* supply and diode current
VSUP VDD 0 {vdd}
IPB PBI 0 {iref}
VPB PB PBI 0

* both copies held at the diode voltage, so channel-length modulation drops out of the ratios
EA AI 0 PB 0 1
VA A AI 0
EB BI 0 PB 0 1
VB B BI 0

* cascodes off with their gates on VDD
VPC PC 0 {vdd}
VC C 0 {vmid}
VOUT OUT 0 {vmid}

* an error > 0 when the copy carries more than its ratio of the diode current
.control
op
let m10_error_pct = 100*(i(VA)/(ratio*i(VPB))-1)
let m11_error_pct = 100*(i(VB)/(ratio*i(VPB))-1)
let ratio_error_pct = m10_error_pct
if abs(m11_error_pct) > abs(m10_error_pct)
  let ratio_error_pct = m11_error_pct
end
print m10_error_pct m11_error_pct ratio_error_pct
.endc
