v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise_half: input-referred noise of the CCII+ in the amplifier half circuit} -200 -240 0 0 0.4 0.4 {}
T {XDUT2 sits as in the amplifier: X to mid-rail through R1/2, Z loaded by R2. Both resistors are noiseless.} -200 -200 0 0 0.25 0.25 {}
T {CR2 blocks DC, so the systematic offset drives no current into X2 and Z2 stays near mid-rail.
In the amplifier both conveyors have the same offset and R1 carries none of it.} -200 -170 0 0 0.25 0.25 {}
C {vsource.sym} -160 0 0 0 {name=VDD value="\{vdd\}"}
C {lab_pin.sym} -160 -30 0 0 {name=l_vdd lab=VDD}
C {gnd.sym} -160 30 0 0 {name=l_vdd_0 lab=GND}
C {vsource.sym} 720 0 0 0 {name=VY2 value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} 720 -30 0 0 {name=l_vy2 lab=Y2}
C {gnd.sym} 720 30 0 0 {name=l_vy2_0 lab=GND}
C {ccii.sym} 960 0 0 0 {name=XDUT2}
C {lab_pin.sym} 960 -80 0 1 {name=l_dut2_vdd lab=VDD}
C {gnd.sym} 960 80 0 0 {name=l_dut2_vss lab=GND}
C {lab_pin.sym} 880 -20 0 0 {name=l_dut2_y lab=Y2}
C {lab_pin.sym} 880 20 0 0 {name=l_dut2_x lab=X2}
C {lab_pin.sym} 1040 0 0 1 {name=l_dut2_z lab=Z2}
C {res.sym} 820 100 0 0 {name=RX2 value="7.5k noisy=0" m=1}
C {lab_pin.sym} 820 70 0 0 {name=l_rx2_p lab=X2}
C {lab_pin.sym} 820 130 0 0 {name=l_rx2_m lab=XR}
C {capa.sym} 820 220 0 0 {name=CR2 value=1 m=1}
C {lab_pin.sym} 820 190 0 0 {name=l_cr2_p lab=XR}
C {lab_pin.sym} 820 250 0 0 {name=l_cr2_m lab=MID}
C {res.sym} 1120 100 0 0 {name=RZ2 value="0.9meg noisy=0" m=1}
C {lab_pin.sym} 1120 70 0 1 {name=l_rz2_p lab=Z2}
C {lab_pin.sym} 1120 130 0 1 {name=l_rz2_m lab=MID}
C {vsource.sym} 1240 100 0 0 {name=VMID value="\{vdd/2\}"}
C {lab_pin.sym} 1240 70 0 1 {name=l_vmid lab=MID}
C {gnd.sym} 1240 130 0 0 {name=l_vmid_0 lab=GND}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 800 250 0 0 0.2 0.2 {}
C {code_shown.sym} 800 320 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} -200 320 0 0 {name=control only_toplevel=true value="
* gmin stepping from the start: plain Newton takes some extractions of the conveyor to a
* false operating point
.options noopiter
* 1 TOhm from every node to ground lets Sparse factor the extracted conveyor, whose floating
* wires hang on 1e15 Ohm only
.options rshunt=1e12
.control
set num_threads=1

* KLU, which sign-off sets for every bench, has no noise analysis
option sparse

* swept linearly in 0.5 Hz steps to end at 150 Hz exactly; inoise_total is in V rms
noise v(Z2) VY2 lin 300 0.05 150
let vn_half = inoise_total
print vn_half
.endc
"}
T {CACE run of the datasheet: corner, netlist and result file from CACE, left out elsewhere} 760 810 0 0 0.2 0.2 {}
C {code_shown.sym} 760 880 0 0 {name=cace only_toplevel=true spice_ignore="tcleval([expr ![string match /* CACE\{simpath\}]])" value="
.lib CACE\{root\}/cace/corners.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations=1\} klu
.include CACE\{DUT_path\}
.control
set wr_singlescale
set wr_vecnames
echo $&vn_half > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
