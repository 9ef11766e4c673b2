v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: three supply ramps (1 us, 10 us, 1 ms) on three conveyors, and the reference alone with its loop broken} -200 -460 0 0 0.4 0.4 {}
T {The test current IT goes into VBN; RET, the drain of MPR1, is held at VBN and VRET measures the current it returns.} -200 -420 0 0 0.25 0.25 {}
C {vsource.sym} 0 -200 0 0 {name=VDD1 value="pwl(0 0 1u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 0 -230 0 0 {name=l2 lab=vdd1}
C {gnd.sym} 0 -170 0 0 {name=l3 lab=0}
C {vcvs.sym} 0 0 0 0 {name=EY1 value=0.5}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=y1}
C {gnd.sym} 0 30 0 0 {name=l6 lab=0}
C {lab_pin.sym} -40 -20 0 0 {name=l7 lab=vdd1}
C {gnd.sym} -40 20 0 0 {name=l8 lab=0}
C {vcvs.sym} 0 200 0 0 {name=EZ1 value=0.5}
C {lab_pin.sym} 0 170 0 0 {name=l10 lab=z1}
C {gnd.sym} 0 230 0 0 {name=l11 lab=0}
C {lab_pin.sym} -40 180 0 0 {name=l12 lab=vdd1}
C {gnd.sym} -40 220 0 0 {name=l13 lab=0}
C {ccii.sym} 250 0 0 0 {name=XDUT1}
C {lab_pin.sym} 250 -80 0 1 {name=l15 lab=vdd1}
C {gnd.sym} 250 80 0 0 {name=l16 lab=0}
C {lab_pin.sym} 170 -20 0 0 {name=l17 lab=y1}
C {lab_pin.sym} 170 20 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 330 0 0 1 {name=l19 lab=z1}
C {capa.sym} 120 120 0 0 {name=CX1 value=1p m=1}
C {lab_pin.sym} 120 90 0 0 {name=l21 lab=x1}
C {gnd.sym} 120 150 0 0 {name=l22 lab=0}
C {vsource.sym} 500 -200 0 0 {name=VDD2 value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 500 -230 0 0 {name=l24 lab=vdd2}
C {gnd.sym} 500 -170 0 0 {name=l25 lab=0}
C {vcvs.sym} 500 0 0 0 {name=EY2 value=0.5}
C {lab_pin.sym} 500 -30 0 0 {name=l27 lab=y2}
C {gnd.sym} 500 30 0 0 {name=l28 lab=0}
C {lab_pin.sym} 460 -20 0 0 {name=l29 lab=vdd2}
C {gnd.sym} 460 20 0 0 {name=l30 lab=0}
C {vcvs.sym} 500 200 0 0 {name=EZ2 value=0.5}
C {lab_pin.sym} 500 170 0 0 {name=l32 lab=z2}
C {gnd.sym} 500 230 0 0 {name=l33 lab=0}
C {lab_pin.sym} 460 180 0 0 {name=l34 lab=vdd2}
C {gnd.sym} 460 220 0 0 {name=l35 lab=0}
C {ccii.sym} 750 0 0 0 {name=XDUT2}
C {lab_pin.sym} 750 -80 0 1 {name=l37 lab=vdd2}
C {gnd.sym} 750 80 0 0 {name=l38 lab=0}
C {lab_pin.sym} 670 -20 0 0 {name=l39 lab=y2}
C {lab_pin.sym} 670 20 0 0 {name=l40 lab=x2}
C {lab_pin.sym} 830 0 0 1 {name=l41 lab=z2}
C {capa.sym} 620 120 0 0 {name=CX2 value=1p m=1}
C {lab_pin.sym} 620 90 0 0 {name=l43 lab=x2}
C {gnd.sym} 620 150 0 0 {name=l44 lab=0}
C {vsource.sym} 1000 -200 0 0 {name=VDD3 value="pwl(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} 1000 -230 0 0 {name=l46 lab=vdd3}
C {gnd.sym} 1000 -170 0 0 {name=l47 lab=0}
C {vcvs.sym} 1000 0 0 0 {name=EY3 value=0.5}
C {lab_pin.sym} 1000 -30 0 0 {name=l49 lab=y3}
C {gnd.sym} 1000 30 0 0 {name=l50 lab=0}
C {lab_pin.sym} 960 -20 0 0 {name=l51 lab=vdd3}
C {gnd.sym} 960 20 0 0 {name=l52 lab=0}
C {vcvs.sym} 1000 200 0 0 {name=EZ3 value=0.5}
C {lab_pin.sym} 1000 170 0 0 {name=l54 lab=z3}
C {gnd.sym} 1000 230 0 0 {name=l55 lab=0}
C {lab_pin.sym} 960 180 0 0 {name=l56 lab=vdd3}
C {gnd.sym} 960 220 0 0 {name=l57 lab=0}
C {ccii.sym} 1250 0 0 0 {name=XDUT3}
C {lab_pin.sym} 1250 -80 0 1 {name=l59 lab=vdd3}
C {gnd.sym} 1250 80 0 0 {name=l60 lab=0}
C {lab_pin.sym} 1170 -20 0 0 {name=l61 lab=y3}
C {lab_pin.sym} 1170 20 0 0 {name=l62 lab=x3}
C {lab_pin.sym} 1330 0 0 1 {name=l63 lab=z3}
C {capa.sym} 1120 120 0 0 {name=CX3 value=1p m=1}
C {lab_pin.sym} 1120 90 0 0 {name=l65 lab=x3}
C {gnd.sym} 1120 150 0 0 {name=l66 lab=0}
C {vsource.sym} 0 500 0 0 {name=VDDL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 470 0 0 {name=l68 lab=vddl}
C {gnd.sym} 0 530 0 0 {name=l69 lab=0}
C {ccii_ref.sym} 300 500 0 0 {name=XREF}
C {lab_pin.sym} 300 420 0 1 {name=l71 lab=vddl}
C {gnd.sym} 300 580 0 0 {name=l72 lab=0}
C {lab_pin.sym} 220 500 0 0 {name=l73 lab=ret}
C {lab_pin.sym} 380 480 0 1 {name=l74 lab=vbpl}
C {lab_pin.sym} 380 520 0 1 {name=l75 lab=vbn}
C {isource.sym} 500 500 0 0 {name=IT value=0}
C {gnd.sym} 500 470 0 0 {name=l77 lab=0}
C {lab_pin.sym} 500 530 0 1 {name=l78 lab=vbn}
C {vcvs.sym} 700 500 0 0 {name=EC value=1}
C {lab_pin.sym} 700 470 0 1 {name=l80 lab=rc}
C {gnd.sym} 700 530 0 0 {name=l81 lab=0}
C {lab_pin.sym} 660 480 0 0 {name=l82 lab=vbn}
C {gnd.sym} 660 520 0 0 {name=l83 lab=0}
C {ammeter.sym} 850 500 0 0 {name=VRET savecurrent=false}
C {lab_pin.sym} 850 470 0 1 {name=l85 lab=ret}
C {lab_pin.sym} 850 530 0 1 {name=l86 lab=rc}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck)} 1000 490 0 0 0.2 0.2 {}
C {code_shown.sym} 1000 560 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([acamp_writing_deck])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} 1000 300 0 0 {name=CONTROL only_toplevel=false value="* 10 TOhm from every node to ground, 0.3 pA at VDD, lets the loop-break op converge without homotopy
.options rshunt=1e13
.control
set num_threads=1
save @n.xdut1.xref.xmnr1.nsg13_hv_nmos[ids] @n.xdut2.xref.xmnr1.nsg13_hv_nmos[ids] @n.xdut3.xref.xmnr1.nsg13_hv_nmos[ids] i(VRET)
tran 0.5u 1.2m
wrdata startup_tran.txt @n.xdut1.xref.xmnr1.nsg13_hv_nmos[ids] @n.xdut2.xref.xmnr1.nsg13_hv_nmos[ids] @n.xdut3.xref.xmnr1.nsg13_hv_nmos[ids]
dc IT 0 20u 20n
wrdata startup_loop.txt i(VRET)
.endc"}
