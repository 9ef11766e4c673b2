v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: three supply ramps (1 us, 10 us, 1 ms), two starts at full supply (zero state, loop fully on), and a replica of R_B} -200 -460 0 0 0.4 0.4 {}
T {startup_slow: the 1 us and 1 ms supply ramps, a start at full supply with the loop fully on, and a replica of R_B} -200 -460 0 0 0.4 0.4 {}
T {The reference current is V(RS) over the resistance of the replica chain RB1 to RB6, which VRB drives.} -200 -420 0 0 0.25 0.25 {}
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
C {vsource.sym} 0 500 0 0 {name=VDDL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 470 0 0 {name=l68 lab=vddl}
C {gnd.sym} 0 530 0 0 {name=l69 lab=0}
C {vcvs.sym} 500 700 0 0 {name=EY5 value=0.5}
C {lab_pin.sym} 500 670 0 0 {name=l_ey5_p lab=y5}
C {gnd.sym} 500 730 0 0 {name=l_ey5_m lab=0}
C {lab_pin.sym} 460 680 0 0 {name=l_ey5_cp lab=vddl}
C {gnd.sym} 460 720 0 0 {name=l_ey5_cm lab=0}
C {vcvs.sym} 500 900 0 0 {name=EZ5 value=0.5}
C {lab_pin.sym} 500 870 0 0 {name=l_ez5_p lab=z5}
C {gnd.sym} 500 930 0 0 {name=l_ez5_m lab=0}
C {lab_pin.sym} 460 880 0 0 {name=l_ez5_cp lab=vddl}
C {gnd.sym} 460 920 0 0 {name=l_ez5_cm lab=0}
C {ccii.sym} 750 700 0 0 {name=XDUT5}
C {lab_pin.sym} 750 620 0 1 {name=l_dut5_vdd lab=vddl}
C {gnd.sym} 750 780 0 0 {name=l_dut5_vss lab=0}
C {lab_pin.sym} 670 680 0 0 {name=l_dut5_y lab=y5}
C {lab_pin.sym} 670 720 0 0 {name=l_dut5_x lab=x5}
C {lab_pin.sym} 830 700 0 1 {name=l_dut5_z lab=z5}
C {capa.sym} 620 820 0 0 {name=CX5 value=1p m=1}
C {lab_pin.sym} 620 790 0 0 {name=l_cx5 lab=x5}
C {gnd.sym} 620 850 0 0 {name=l_cx5_0 lab=0}
T {replica of R_B} 1600 600 0 0 0.3 0.3 {}
C {vsource.sym} 1600 700 0 0 {name=VRB value=0.2 savecurrent=false}
C {lab_pin.sym} 1600 670 0 0 {name=l_vrb_p lab=rb0}
C {gnd.sym} 1600 730 0 0 {name=l_vrb_m lab=0}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RB1 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 670 0 1 {name=l_rb1_p lab=rb0}
C {lab_pin.sym} 1800 730 0 1 {name=l_rb1_m lab=rb1}
C {sg13g2_pr/rppd.sym} 1800 790 0 0 {name=RB2 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 760 0 1 {name=l_rb2_p lab=rb1}
C {lab_pin.sym} 1800 820 0 1 {name=l_rb2_m lab=rb2}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=RB3 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 850 0 1 {name=l_rb3_p lab=rb2}
C {lab_pin.sym} 1800 910 0 1 {name=l_rb3_m lab=rb3}
C {sg13g2_pr/rppd.sym} 1800 970 0 0 {name=RB4 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 940 0 1 {name=l_rb4_p lab=rb3}
C {lab_pin.sym} 1800 1000 0 1 {name=l_rb4_m lab=rb4}
C {sg13g2_pr/rppd.sym} 1800 1060 0 0 {name=RB5 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 1030 0 1 {name=l_rb5_p lab=rb4}
C {lab_pin.sym} 1800 1090 0 1 {name=l_rb5_m lab=rb5}
C {sg13g2_pr/rppd.sym} 1800 1150 0 0 {name=RB6 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 1120 0 1 {name=l_rb6_p lab=rb5}
C {gnd.sym} 1800 1180 0 0 {name=l_rb6_m lab=0}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 1000 490 0 0 0.2 0.2 {}
C {code_shown.sym} 1000 560 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} 1500 -460 0 0 {name=CONTROL only_toplevel=false value="* XDUT5 starts with the loop fully on (VBN = VDD, VBP = 0), held in the op at t = 0 only
.ic v(xdut5.vbn)=\{vdd\} v(xdut5.vbp)=0
* 10 TOhm from every node to ground and Gear integration with trtol=1, as in the startup bench
.options rshunt=1e13 method=gear trtol=1
.control
set num_threads=1
save v(xdut1.xref.rs) v(xdut3.xref.rs) v(xdut5.xref.rs) v(rb0) i(VRB)
tran 0.5u 1.2m
wrdata startup_tran.txt v(xdut1.xref.rs) v(xdut3.xref.rs) v(xdut5.xref.rs) v(rb0) i(VRB)
.endc"}
