v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zrange: Z output resistance and the Z range over which Iz/Ix and Rz hold} -200 -200 0 0 0.4 0.4 {}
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
T {IX steps the current into X} -60 160 0 0 0.2 0.2 {}
C {isource.sym} -60 100 2 0 {name=IX value=0}
C {lab_pin.sym} -60 70 0 0 {name=l_ix lab=X}
C {gnd.sym} -60 130 0 0 {name=l_ix_0 lab=GND}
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
* abstol=1e-15 because Rz is read from pA steps of Iz; reltol=1e-4, because at 1e-6 the op of the
* extracted conveyor fails every homotopy
.options reltol=1e-4 vntol=1e-9 abstol=1e-15
.control
set num_threads=1

op
let top = v(vdd)
set top = $&top

* Z swept from rail to rail with Ix of -1 uA, +1 uA and 0
alter IX dc = -1u
dc VHOLD 0 $top 10m
alter IX dc = 1u
dc VHOLD 0 $top 10m
alter IX dc = 0
dc VHOLD 0 $top 10m
let vmid = v(vdd)[0] / 2

let ratio = (dc2.viz#branch - dc1.viz#branch) / 2u
let conductance = deriv(i(VIZ))
meas dc gz_mid find conductance at=$&vmid
let rz_mid = 1 / gz_mid
print rz_mid

* edges where Iz/Ix leaves 0.99 to 1.01 or Rz falls below 90 MOhm, whichever comes first
let ratio_margin = 0.01 - abs(ratio - 1)
let rz_margin = 0.01 * (1 - 90e6 * conductance)
let margin = (ratio_margin + rz_margin - abs(ratio_margin - rz_margin)) / 2
meas dc z_low when margin=0 rise=last from=0 to=$&vmid
meas dc z_high when margin=0 fall=1 from=$&vmid to=$top
.endc
"}
