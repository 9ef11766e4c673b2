v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nullor: vz/vs of the CCII+ between 10 kOhm and 100 kOhm, with its Rx, Rz and Cz in the same terminations} -200 -260 0 0 0.4 0.4 {}
T {Three conveyors on their own nodes, so no measurement loads another. X always returns through 10 kOhm and Z through 100 kOhm to mid-rail, so all three sit at the same operating point.} -200 -210 0 0 0.25 0.25 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -160 -30 0 0 {name=l_vdd lab=VDD}
C {gnd.sym} -160 30 0 0 {name=l_vdd_0 lab=GND}
C {vsource.sym} -40 0 0 0 {name=VY value="\{vdd/2\}"}
C {lab_pin.sym} -40 -30 0 0 {name=l_vy lab=Y}
C {gnd.sym} -40 30 0 0 {name=l_vy_0 lab=GND}
C {vsource.sym} -160 140 0 0 {name=VMID value="\{vdd/2\}"}
C {lab_pin.sym} -160 110 0 0 {name=l_vmid lab=MID}
C {gnd.sym} -160 170 0 0 {name=l_vmid_0 lab=GND}
T {vs into X through Rs, RL on Z} -40 320 0 0 0.2 0.2 {}
C {ccii.sym} 200 0 0 0 {name=XDUT}
C {lab_pin.sym} 200 -80 0 1 {name=l_dut_vdd lab=VDD}
C {gnd.sym} 200 80 0 0 {name=l_dut_vss lab=GND}
C {lab_pin.sym} 120 -20 0 0 {name=l_dut_y lab=Y}
C {lab_pin.sym} 120 20 0 0 {name=l_dut_x lab=X}
C {lab_pin.sym} 280 0 0 1 {name=l_dut_z lab=Z}
C {vsource.sym} -40 240 0 0 {name=VS value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} -40 210 0 0 {name=l_vs lab=S}
C {gnd.sym} -40 270 0 0 {name=l_vs_0 lab=GND}
C {res.sym} 110 240 0 0 {name=RS value=10k m=1}
C {lab_pin.sym} 110 210 0 0 {name=l_rs_p lab=S}
C {lab_pin.sym} 110 270 0 0 {name=l_rs_m lab=X}
C {capa.sym} 260 240 0 0 {name=CX value=1p m=1}
C {lab_pin.sym} 260 210 0 0 {name=l_cx lab=X}
C {gnd.sym} 260 270 0 0 {name=l_cx_0 lab=GND}
C {res.sym} 420 240 0 0 {name=RL value=100k m=1}
C {lab_pin.sym} 420 210 0 1 {name=l_rl_p lab=Z}
C {lab_pin.sym} 420 270 0 1 {name=l_rl_m lab=MID}
T {Rx: IX2 drives X_DRIVE2 and VIX2 reads the current into X2} 600 320 0 0 0.2 0.2 {}
C {ccii.sym} 1200 0 0 0 {name=XDUT2}
C {lab_pin.sym} 1200 -80 0 1 {name=l_dut2_vdd lab=VDD}
C {gnd.sym} 1200 80 0 0 {name=l_dut2_vss lab=GND}
C {lab_pin.sym} 1120 -20 0 0 {name=l_dut2_y lab=Y}
C {lab_pin.sym} 1120 20 0 0 {name=l_dut2_x lab=X2}
C {lab_pin.sym} 1280 0 0 1 {name=l_dut2_z lab=Z2}
C {isource.sym} 600 240 2 0 {name=IX2 value="dc 0 ac 1"}
C {lab_pin.sym} 600 210 0 0 {name=l_ix2 lab=X_DRIVE2}
C {gnd.sym} 600 270 0 0 {name=l_ix2_0 lab=GND}
C {res.sym} 750 240 0 0 {name=RS2 value=10k m=1}
C {lab_pin.sym} 750 210 0 0 {name=l_rs2_p lab=X_DRIVE2}
C {lab_pin.sym} 750 270 0 0 {name=l_rs2_m lab=MID}
C {capa.sym} 900 240 0 0 {name=CX2 value=1p m=1}
C {lab_pin.sym} 900 210 0 0 {name=l_cx2 lab=X_DRIVE2}
C {gnd.sym} 900 270 0 0 {name=l_cx2_0 lab=GND}
C {vsource.sym} 1050 240 0 0 {name=VIX2 value=0}
C {lab_pin.sym} 1050 210 0 1 {name=l_vix2_p lab=X_DRIVE2}
C {lab_pin.sym} 1050 270 0 1 {name=l_vix2_m lab=X2}
C {res.sym} 1420 240 0 0 {name=RL2 value=100k m=1}
C {lab_pin.sym} 1420 210 0 1 {name=l_rl2_p lab=Z2}
C {lab_pin.sym} 1420 270 0 1 {name=l_rl2_m lab=MID}
T {Rz and Cz: IZ3 drives Z_DRIVE3 and VIZ3 reads the current into Z3} 1700 320 0 0 0.2 0.2 {}
C {ccii.sym} 2000 0 0 0 {name=XDUT3}
C {lab_pin.sym} 2000 -80 0 1 {name=l_dut3_vdd lab=VDD}
C {gnd.sym} 2000 80 0 0 {name=l_dut3_vss lab=GND}
C {lab_pin.sym} 1920 -20 0 0 {name=l_dut3_y lab=Y}
C {lab_pin.sym} 1920 20 0 0 {name=l_dut3_x lab=X3}
C {lab_pin.sym} 2080 0 0 1 {name=l_dut3_z lab=Z3}
C {res.sym} 1700 240 0 0 {name=RS3 value=10k m=1}
C {lab_pin.sym} 1700 210 0 0 {name=l_rs3_p lab=X3}
C {lab_pin.sym} 1700 270 0 0 {name=l_rs3_m lab=MID}
C {capa.sym} 1850 240 0 0 {name=CX3 value=1p m=1}
C {lab_pin.sym} 1850 210 0 0 {name=l_cx3 lab=X3}
C {gnd.sym} 1850 270 0 0 {name=l_cx3_0 lab=GND}
C {vsource.sym} 2150 240 0 0 {name=VIZ3 value=0}
C {lab_pin.sym} 2150 210 0 1 {name=l_viz3_p lab=Z_DRIVE3}
C {lab_pin.sym} 2150 270 0 1 {name=l_viz3_m lab=Z3}
C {isource.sym} 2300 240 2 0 {name=IZ3 value="dc 0 ac 1"}
C {lab_pin.sym} 2300 210 0 1 {name=l_iz3 lab=Z_DRIVE3}
C {gnd.sym} 2300 270 0 0 {name=l_iz3_0 lab=GND}
C {res.sym} 2450 240 0 0 {name=RL3 value=100k m=1}
C {lab_pin.sym} 2450 210 0 1 {name=l_rl3_p lab=Z_DRIVE3}
C {lab_pin.sym} 2450 270 0 1 {name=l_rl3_m lab=MID}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 500 330 0 0 0.2 0.2 {}
C {code_shown.sym} 500 400 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} -200 400 0 0 {name=control only_toplevel=true value="
* gmin stepping from the start: plain Newton takes some extractions of the conveyor to a
* false operating point
.options noopiter
.control
set num_threads=1
ac dec 20 100 10meg

* vs carries 1 V of AC
let vz_re = real(v(z) / v(s))
meas ac vz_vs find vz_re at=1k

let rx_re = real(v(x2) / i(VIX2))
meas ac rx_1k find rx_re at=1k

* admittance into Z3, real part as Rz and imaginary part as Cz
let yz = i(VIZ3) / v(z3)
let rz_re = 1 / real(yz)
let cz_im = imag(yz) / (2 * pi * real(frequency))
meas ac rz_1k find rz_re at=1k
meas ac cz find cz_im at=100k
.endc
"}
