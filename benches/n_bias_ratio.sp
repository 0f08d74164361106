n_bias_ratio: current ratios of the NMOS bias mirror at equal drain voltages

* bias
.param iref=50u
.param ratio1=1
.param ratio2=0.5
.param ratio9=5
.csparam ratio1={ratio1}
.csparam ratio2={ratio2}
.csparam ratio9={ratio9}

X1 NB PB PC TAIL VSS n_bias

* supply and reference
VSUP VDD 0 {vdd}
VGND VSS 0 0
IREF VDD NBI {iref}
VNB NBI NB 0

* every copy held at the diode voltage, so channel-length modulation drops out of the ratios
EPB PBI 0 NB 0 1
VPB PBI PB 0
EPC PCI 0 NB 0 1
VPC PCI PC 0
ETAIL TAILI 0 NB 0 1
VTAIL TAILI TAIL 0

* an error > 0 when the copy carries more than its ratio of the diode current
.control
op
let mn1_error_pct = 100*(i(VPB)/(ratio1*i(VNB))-1)
let mn2_error_pct = 100*(i(VPC)/(ratio2*i(VNB))-1)
let m9_error_pct = 100*(i(VTAIL)/(ratio9*i(VNB))-1)
let ratio_error_pct = mn1_error_pct
if abs(mn2_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = mn2_error_pct
end
if abs(m9_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = m9_error_pct
end
print mn1_error_pct mn2_error_pct m9_error_pct ratio_error_pct
.endc
