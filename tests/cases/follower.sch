v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unity-gain follower at CL = 2 pF, Middlebrook's double injection between OUT and INN, and a 10 mV input step} -520 -280 0 0 0.3 0.3 {}
N -80 -20 -120 -20 {lab=INP}
N -80 20 -120 20 {lab=IREF}
N -80 0 -180 0 {lab=INN}
N -180 0 -260 0 {lab=INN}
N -180 60 -180 160 {lab=OUT}
N -180 160 160 160 {lab=OUT}
N 160 160 160 0 {lab=OUT}
N 80 0 160 0 {lab=OUT}
N 160 0 240 0 {lab=OUT}
C {opamp.sym} 0 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 70 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} -120 20 0 0 {name=l4 lab=IREF}
C {devices/lab_pin.sym} -80 0 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l6 lab=OUT}
C {devices/vsource.sym} -180 30 0 0 {name=VPROBE value="DC 0 AC 1"}
C {devices/isource.sym} -260 30 2 0 {name=IPROBE value="DC 0 AC 0"}
C {devices/gnd.sym} -260 60 0 0 {name=l7 lab=0}
C {devices/capa.sym} 240 30 0 0 {name=CL value=\{cload\}}
C {devices/gnd.sym} 240 60 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -520 -160 0 0 {name=VSUP value=\{vdd\}}
C {devices/lab_pin.sym} -520 -190 0 0 {name=l9 lab=VDD}
C {devices/gnd.sym} -520 -130 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -440 -160 0 0 {name=VGND value=0}
C {devices/lab_pin.sym} -440 -190 0 0 {name=l11 lab=VSS}
C {devices/gnd.sym} -440 -130 0 0 {name=l12 lab=0}
C {devices/isource.sym} -360 -160 0 0 {name=IREF value=50u}
C {devices/lab_pin.sym} -360 -190 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l14 lab=IREF}
C {devices/vsource.sym} -280 -160 0 0 {name=VIN value="DC \{vdd/2\} AC 0 PULSE(\{vdd/2\} \{vdd/2 + vstep\} \{tdelay\} 100p 100p 1 2)"}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l15 lab=INP}
C {devices/gnd.sym} -280 -130 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} -520 240 0 0 {name=control only_toplevel=false value="
.param cload=2p
.param fstart=1
.param fstop=10g
.param vstep=10m
.param tdelay=20n
.param tsettle=100n
.csparam fstart=\{fstart\}
.csparam fstop=\{fstop\}
.csparam tdelay=\{tdelay\}
.csparam tread=\{tdelay + tsettle\}
.csparam tstop=\{tdelay + tsettle + 30n\}
.control
op
ac dec 50 $&fstart $&fstop
let tv = -v(out)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 $&fstart $&fstop
let iout = -i(vprobe)
let ti = -iout/(iout + 1)
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac gain_at_start find loop_db at=$&fstart
meas ac phase_at_start find loop_deg at=$&fstart
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1
let gain_db = gain_at_start
let ugf_mhz = f_unity/1e6
let pm_deg = 180 + phase_unity
let phase_low_deg = phase_at_start
* one figure a print, so that a loop with no unity crossing still prints its phase
print gain_db
print phase_low_deg
print ugf_mhz
print pm_deg
tran 50p $&tstop
meas tran in_before find v(inp) at=$&tdelay
meas tran out_before find v(out) at=$&tdelay
meas tran in_after find v(inp) at=$&tread
meas tran out_after find v(out) at=$&tread
let step_error_mv = 1e3*((out_after - out_before) - (in_after - in_before))
print step_error_mv
.endc
"}
