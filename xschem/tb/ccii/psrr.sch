v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psrr: rejection from VDD and from VSS to X of the CCII+, and VDD into Z} -200 -200 0 0 0.4 0.4 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="dc \{vdd\} ac 1"}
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
C {vsource.sym} -160 500 0 0 {name=VDD2 value="\{vdd\}"}
C {lab_pin.sym} -160 470 0 0 {name=l_vdd2 lab=VDD2}
C {gnd.sym} -160 530 0 0 {name=l_vdd_02 lab=GND}
C {vsource.sym} -40 500 0 0 {name=VY2 value="\{vdd/2\}"}
C {lab_pin.sym} -40 470 0 0 {name=l_vy2 lab=Y2}
C {gnd.sym} -40 530 0 0 {name=l_vy_02 lab=GND}
C {ccii.sym} 200 500 0 0 {name=XDUT2}
C {lab_pin.sym} 200 420 0 1 {name=l_dut_vdd2 lab=VDD2}
C {lab_pin.sym} 200 580 0 1 {name=l_dut_vss2 lab=VSS2}
C {lab_pin.sym} 120 480 0 0 {name=l_dut_y2 lab=Y2}
C {lab_pin.sym} 120 520 0 0 {name=l_dut_x2 lab=X2}
C {lab_pin.sym} 280 500 0 1 {name=l_dut_z2 lab=Z2}
C {capa.sym} 60 600 0 0 {name=CX2 value=1p m=1}
C {lab_pin.sym} 60 570 0 0 {name=l_cx2 lab=X2}
C {gnd.sym} 60 630 0 0 {name=l_cx_02 lab=GND}
T {VIZ reads the current into Z} 380 660 0 0 0.2 0.2 {}
C {vsource.sym} 400 600 0 0 {name=VIZ2 value=0}
C {lab_pin.sym} 400 570 0 1 {name=l_viz_p2 lab=HOLD2}
C {lab_pin.sym} 400 630 0 1 {name=l_viz_m2 lab=Z2}
C {vsource.sym} 520 600 0 0 {name=VHOLD2 value="\{vdd/2\}"}
C {lab_pin.sym} 520 570 0 1 {name=l_vhold2 lab=HOLD2}
C {gnd.sym} 520 630 0 0 {name=l_vhold_02 lab=GND}
T {VSS2 moves the second conveyor's VSS} 620 440 0 0 0.2 0.2 {}
C {vsource.sym} 640 500 0 0 {name=VSS2 value="dc 0 ac 1"}
C {lab_pin.sym} 640 470 0 1 {name=l_vss2 lab=VSS2}
C {gnd.sym} 640 530 0 0 {name=l_vss2_0 lab=GND}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 600 930 0 0 0.2 0.2 {}
C {code_shown.sym} 600 1000 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} -200 1000 0 0 {name=control only_toplevel=true value="
* gmin stepping from the start: plain Newton takes some extractions of the conveyor to a
* false operating point
.options noopiter
.control
set num_threads=1

* 1 V of AC on VDD of the first conveyor and on VSS of the second
ac dec 20 1 1meg
let psrr = -db(v(x))
let psrr_vss = -db(v(x2))
meas ac psrr_50 find psrr at=50
meas ac psrr_1k find psrr at=1k
meas ac psrr_vss_50 find psrr_vss at=50
meas ac psrr_vss_1k find psrr_vss at=1k

* current into Z, held at mid-rail, per volt on VDD
let iz_vdd = abs(i(viz))
meas ac psrr_z_50 find iz_vdd at=50
.endc
"}
T {CACE run of the datasheet: corner, netlist and result file from CACE, left out elsewhere} 760 1490 0 0 0.2 0.2 {}
C {code_shown.sym} 760 1560 0 0 {name=cace only_toplevel=true spice_ignore="tcleval([expr ![string match /* CACE\{simpath\}]])" value="
.lib CACE\{root\}/cace/corners.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations=1\} klu
.include CACE\{DUT_path\}
.control
set wr_singlescale
set wr_vecnames
echo $&psrr_50 $&psrr_1k $&psrr_vss_50 $&psrr_vss_1k $&psrr_z_50 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
let psrr_db = psrr
let psrr_vss_db = psrr_vss
wrdata CACE\{simpath\}/psrr_ac.txt psrr_db psrr_vss_db
.endc
"}
