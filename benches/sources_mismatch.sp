sources_mismatch: current mismatch of the PMOS source pair at the op-amp bias

* bias
.param isource=225u
* fold nodes 0.6 V below the supply, as in the input pair's bench
.param vfold={vdd-0.6}
.param vstart=1.1
* at a loop gain of 1e7 the operating point of one ss_cold sample of the extracted pair was not found.
* At 1e6 the pair carries 2*isource within 0.2 uA.
.param rloop=1e6
.param vswing=0.6

X1 A B PB VDD pair_pmos

* supply and fold nodes
VSUP VDD 0 {vdd}
VA A 0 {vfold}
VB B 0 {vfold}

* the common gate is moved until the pair carries twice isource
BGATE PB 0 V={vdd}-{vstart}-{vswing}*tanh({rloop}/{vswing}*(2*{isource}-i(VA)-i(VB)))

.csparam vswing={vswing}
.csparam vstart={vstart}

* mismatch_pct > 0 when M10 carries more current than M11
.control
op
let mismatch_pct = 100*(i(VA)-i(VB))/(0.5*(i(VA)+i(VB)))
let gate = v(vdd)-v(pb)-vstart
if abs(gate) < vswing/2
  print mismatch_pct
else
  echo "error: the gate loop sits at its clamp"
end
.endc
