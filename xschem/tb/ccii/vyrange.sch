v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vyrange: Vy range over which the incremental Vx/Vy of the CCII+ holds} -200 -200 0 0 0.4 0.4 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -160 -30 0 0 {name=l_vdd lab=VDD}
C {gnd.sym} -160 30 0 0 {name=l_vdd_0 lab=GND}
C {vsource.sym} -40 0 0 0 {name=VY value="\{vdd/2\}"}
C {lab_pin.sym} -40 -30 0 0 {name=l_vy lab=Y}
C {gnd.sym} -40 30 0 0 {name=l_vy_0 lab=GND}
C {ccii.sym} 200 0 0 0 {name=XDUT}
C {lab_pin.sym} 200 -80 0 1 {name=l_dut_vdd lab=VDD}
C {gnd.sym} 200 80 0 0 {name=l_dut_vss lab=GND}
C {lab_pin.sym} 120 -20 0 0 {name=l_dut_y lab=Y}
C {lab_pin.sym} 120 20 0 0 {name=l_dut_x lab=X}
C {lab_pin.sym} 280 0 0 1 {name=l_dut_z lab=Z}
C {capa.sym} 60 100 0 0 {name=CX value=1p m=1}
C {lab_pin.sym} 60 70 0 0 {name=l_cx lab=X}
C {gnd.sym} 60 130 0 0 {name=l_cx_0 lab=GND}
T {VIZ reads the current into Z} 380 160 0 0 0.2 0.2 {}
C {vsource.sym} 400 100 0 0 {name=VIZ value=0}
C {lab_pin.sym} 400 70 0 1 {name=l_viz_p lab=HOLD}
C {lab_pin.sym} 400 130 0 1 {name=l_viz_m lab=Z}
C {vsource.sym} 520 100 0 0 {name=VHOLD value="\{vdd/2\}"}
C {lab_pin.sym} 520 70 0 1 {name=l_vhold lab=HOLD}
C {gnd.sym} 520 130 0 0 {name=l_vhold_0 lab=GND}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 760 170 0 0 0.2 0.2 {}
C {code_shown.sym} 760 240 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} -200 240 0 0 {name=control only_toplevel=true value="
* gmin stepping from the start: plain Newton takes some extractions of the conveyor to a
* false operating point
.options noopiter
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1

dc VY 0.6 2.7 5m
let vmid = v(vdd)[0] / 2
let gain = deriv(v(x))
meas dc gain_mid find gain at=$&vmid

* edges where the incremental gain leaves 1 % of its mid-rail value
let outside = abs(gain / gain_mid - 1) - 0.01
meas dc low when outside=0 fall=last from=0.6 to=$&vmid
meas dc high when outside=0 rise=1 from=$&vmid to=2.7
meas dc span trig outside val=0 fall=last from=0.6 to=$&vmid targ outside val=0 rise=1 from=$&vmid to=2.7
.endc
"}
