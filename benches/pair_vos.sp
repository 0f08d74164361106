pair_vos: input pair gate-source offset at the op-amp bias

* bias
.param vcm={vdd/2}
.param itail=250u
* fold nodes 0.6 V below the supply, room for the saturation voltage of M10 and M11 at L = 2 um
.param vfold={vdd-0.6}
.param rloop=1e7
.param vswing=0.3

X1 INP INN A B TAIL VSS pair_nmos

* supplies and tail
VGND VSS 0 0
VCM INP 0 {vcm}
VA A 0 {vfold}
VB B 0 {vfold}
ITAIL TAIL VSS {itail}

* equal-current loop
* the tanh holds INN within vswing of the common mode. Without it the loop can settle at the cold corners with INN at thousands of volts.
BLOOP INN 0 V={vcm}+{vswing}*tanh({rloop}/{vswing}*(i(VB)-i(VA)))

* a loop held at its clamp has not balanced the currents, so the run prints no figure and fails
.csparam vswing={vswing}

* vos_mv > 0 when M2 needs the higher gate voltage to carry the same current
.control
op
let vos_mv = 1000*(v(inn)-v(inp))
if abs(v(inn)-v(inp)) < vswing/2
  print vos_mv
else
  echo "error: the equal-current loop sits at its clamp, INN - INP = $&vos_mv mV"
end
.endc
