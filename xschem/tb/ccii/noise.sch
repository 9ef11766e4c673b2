v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise: input-referred noise of the CCII+ with X open} -200 -240 0 0 0.4 0.4 {}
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
C {vsource.sym} 400 100 0 0 {name=VIZ value=0}
C {lab_pin.sym} 400 70 0 1 {name=l_viz_p lab=HOLD}
C {lab_pin.sym} 400 130 0 1 {name=l_viz_m lab=Z}
C {vsource.sym} 520 100 0 0 {name=VHOLD value="\{vdd/2\}"}
C {lab_pin.sym} 520 70 0 1 {name=l_vhold lab=HOLD}
C {gnd.sym} 520 130 0 0 {name=l_vhold_0 lab=GND}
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

* A one-point noise run keeps its spectrum as a scalar and makes no integrated plot.
noise v(X) VY lin 1 1k 1k
let vn_1k = inoise_spectrum
print vn_1k

* A dec sweep stops at its last point below the stop frequency, so the band is swept
* linearly in 0.5 Hz steps to end at 150 Hz exactly; ngspice integrates a power law between
* points, so the 1/f part needs no finer steps. inoise_total is in V rms.
noise v(X) VY lin 300 0.5 150
let vn_band = inoise_total
print vn_band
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
echo $&noise1.vn_1k $&vn_band > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
if CACE\{curves=1\} > 0
  noise v(X) VY dec 5 0.1 100meg
  setplot previous
  let vn_density = inoise_spectrum
  wrdata CACE\{simpath\}/noise_density.txt vn_density
end
.endc
"}
