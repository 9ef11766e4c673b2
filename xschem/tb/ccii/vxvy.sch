v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vxvy: Vx/Vy gain, offset and bandwidth of the CCII+} -200 -200 0 0 0.4 0.4 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -160 -30 0 0 {name=l_vdd lab=VDD}
C {gnd.sym} -160 30 0 0 {name=l_vdd_0 lab=GND}
C {vsource.sym} -40 0 0 0 {name=VY value="dc \{vdd/2\} ac 1"}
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
op
let offset = v(x) - v(y)
let offset_abs = abs(offset)
print offset offset_abs

ac dec 50 1 10g
let gain = v(x) / v(y)
let gain_re = real(gain)
let gain_mag = abs(gain)
let target = gain_mag[0] / sqrt(2)
meas ac gain_1k find gain_re at=1k
meas ac bw when gain_mag=$&target fall=1
.endc
"}
T {CACE run of the datasheet: corner, netlist and result file from CACE, left out elsewhere} 760 730 0 0 0.2 0.2 {}
C {code_shown.sym} 760 800 0 0 {name=cace only_toplevel=true spice_ignore="tcleval([expr ![string match /* CACE\{simpath\}]])" value="
.lib CACE\{root\}/cace/corners.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations=1\} klu
.include CACE\{DUT_path\}
.control
set wr_singlescale
set wr_vecnames
let vmid = op1.v(vdd) / 2
let low = vmid - 10m
let high = vmid + 10m
dc VY $&low $&high 5m
let gain_dc = (v(x)[4] - v(x)[0]) / 20m
echo $&op1.offset $&op1.offset_abs $&ac1.gain_1k $&ac1.bw $&gain_dc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
if CACE\{curves=1\} > 0
  setplot ac1
  let gain_db = db(v(x) / v(y))
  let phase_deg = cph(v(x) / v(y)) * 180 / pi
  wrdata CACE\{simpath\}/vxvy_ac.txt gain_db phase_deg
  dc VY 0.6 2.7 25m
  let vx = v(x)
  wrdata CACE\{simpath\}/vxvy_sweep.txt vx
end
.endc
"}
