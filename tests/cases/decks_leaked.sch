v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test input: a corner block without spice_ignore, which netlist.tcl -deck must refuse} -200 -120 0 0 0.3 0.3 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -160 -30 0 0 {name=l_vdd lab=VDD}
C {gnd.sym} -160 30 0 0 {name=l_vdd_0 lab=GND}
C {res.sym} -40 0 0 0 {name=RL value=1k m=1}
C {lab_pin.sym} -40 -30 0 0 {name=l_rl lab=VDD}
C {gnd.sym} -40 30 0 0 {name=l_rl_0 lab=GND}
C {code_shown.sym} -200 120 0 0 {name=corner only_toplevel=true value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
